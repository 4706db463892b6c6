* ----------------------------------------------------------------------------
* tester.inc    Tester clock, reset and the sequencer in d_cosim
* ----------------------------------------------------------------------------
* The including deck drives ten_src and ties up vout, uv, ov and the three
* enables of the regulator.

* clock and reset, 20 ns edges through 1 kohm
vclk   clk_src  0 pulse(0 1.2 0.5u 20n 20n 480n 1u)
vrst   rst_src  0 pwl(0 0 30u 0 30.02u 1.2)
rclk   clk_src  clk     1k
rrst   rst_src  rst_n   1k
rten   ten_src  test_en 1k
cclk   clk      0 20f
crst   rst_n    0 20f
cten   test_en  0 20f

* sequencer
ain    [clk rst_n test_en uv ov] [clk_d rst_d ten_d uv_d ov_d] core_in
aseq   [clk_d rst_d ten_d uv_d ov_d] [win_d mux_d load_d done_d pass_d] seq_model
aout   [win_d mux_d load_d done_d pass_d] [win_o mux_o load_o done pass] core_out
rwin   win_o  window_en 1k
rmux   mux_o  mux_en    1k
rload  load_o load_en   1k
cdone  done   0 20f
cpass  pass   0 20f

* A single threshold, because a band between in_low and in_high gives every
* edge an X step that Verilog counts as a second posedge.
.model core_in   adc_bridge in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n
.model core_out  dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=20n t_fall=20n

* ngspice lower-cases model strings, so the path is relative to the root
.model seq_model d_cosim simulation="ivlng" sim_args=["build/wealdo_seq.vvp"] delay=1n
