* Wealdo sequencer in d_cosim with Icarus, smoke test
* ----------------------------------------------------------------------------
* cosim_smoke.sp    Sequencer in d_cosim, smoke test
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------

vclk   clk_src   0  pulse(0 1.2 0.5u 20n 20n 480n 1u)
vrst   rst_src   0  pwl(0 0  2u 0  2.02u 1.2)
vtest  test_src  0  pwl(0 0  5.3u 0  5.32u 1.2)
vflag  flag_low  0  0

rclk   clk_src   clk      1k
rrst   rst_src   rst_n    1k
rtest  test_src  test_en  1k
cclk   clk       0        20f
crst   rst_n     0        20f
ctest  test_en   0        20f

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

ain   [clk rst_n test_en flag_low flag_low] [clk_d rst_d test_d uv_d ov_d] core_in
aseq  [clk_d rst_d test_d uv_d ov_d] [window_d mux_d load_d done_d pass_d] seq_model
aout  [window_d mux_d load_d done_d pass_d] [window_en mux_en load_en done pass] core_out

* One threshold with no band between in_low and in_high. A band gives every
* rising edge an X step, and Verilog counts both 0 to X and X to 1 as posedge,
* so the sequencer would count each clock twice.
.model core_in   adc_bridge  in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n
.model core_out  dac_bridge  out_low=0 out_high=1.2 out_undef=0.6 t_rise=20n t_fall=20n

* ngspice lower-cases model parameters, so the path stays relative and the
* run changes to the project root first
.model seq_model d_cosim simulation="ivlng" sim_args=["build/wealdo_seq.vvp"] delay=1n

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
cd $ROOT
tran 20n 80u

let last      = length(time) - 1
let done_end  = v(done)[last]
let pass_end  = v(pass)[last]

* First time above mid-rail of each output
let window_on = v(window_en) gt 0.6
let load_on   = v(load_en) gt 0.6
let done_on   = v(done) gt 0.6
let t_window  = vecmin(time + 1 - window_on)
let t_load    = vecmin(time + 1 - load_on)
let t_done    = vecmin(time + 1 - done_on)
let load_off  = (time gt t_load) * (1 - load_on)
let t_release = vecmin(time + 1 - load_off)

let settle_us  = (t_load - t_window) * 1e6
let load_us    = (t_release - t_load) * 1e6
let release_us = (t_done - t_release) * 1e6

echo "done_v = $&done_end"
echo "pass_v = $&pass_end"
echo "settle_us = $&settle_us"
echo "load_us = $&load_us"
echo "release_us = $&release_us"
.endc

.end
