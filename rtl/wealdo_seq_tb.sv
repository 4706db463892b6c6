// ----------------------------------------------------------------------------
// wealdo_seq_tb.sv    Self-checking testbench of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// One sequencer at one tester clock
// ----------------------------------------------------------------------------

module wealdo_seq_check #(
    parameter int CLOCK_MHZ = 1
);

    localparam real PERIOD_NS  = 1000.0 / CLOCK_MHZ;
    localparam real SETTLE_NS  = 20000.0;
    localparam real LOAD_NS    = 20000.0;
    localparam real RELEASE_NS = 20000.0;
    localparam int  RUN_CYCLES = 60 * CLOCK_MHZ + 20;

    localparam int QUIET        = 0;
    localparam int UV_SETTLE    = 1;
    localparam int UV_LOAD      = 2;
    localparam int OV_RELEASE   = 3;
    localparam int UV_EARLY     = 4;
    localparam int UV_LATE      = 5;

    logic clk     = 1'b0;
    logic rst_n   = 1'b0;
    logic test_en = 1'b0;
    logic uv      = 1'b0;
    logic ov      = 1'b0;
    logic window_en, mux_en, load_en, done, pass;

    int  failures = 0;
    bit  finished = 1'b0;
    int  disturbance = QUIET;

    wealdo_seq #(.CLOCK_MHZ(CLOCK_MHZ)) dut (.*);

    always #(PERIOD_NS / 2.0) clk = !clk;

    // ------------------------------------------------------------------------
    // Edge monitors
    // ------------------------------------------------------------------------

    realtime test_rise, window_rise, load_rise, load_fall, done_rise;
    int      load_pulses;

    always @(posedge window_en) window_rise = $realtime;
    always @(negedge load_en)   load_fall   = $realtime;
    always @(posedge done)      done_rise   = $realtime;

    always @(posedge load_en) begin
        load_rise   = $realtime;
        load_pulses = load_pulses + 1;
    end

    always @(negedge clk)
        if (mux_en !== window_en)
            report_failure("mux_en differs from window_en");

    // ------------------------------------------------------------------------
    // Window flag stimulus
    // ------------------------------------------------------------------------

    always @(posedge window_en)
        if (disturbance == UV_SETTLE) uv = 1'b1;
        else if (disturbance == UV_EARLY) begin
            #2000.0 uv = 1'b1;
            #5000.0 uv = 1'b0;
        end
        else if (disturbance == UV_LATE)
            #(SETTLE_NS - 1.5 * PERIOD_NS) uv = 1'b1;

    always @(posedge load_en) begin
        if (disturbance == UV_SETTLE || disturbance == UV_LATE) uv = 1'b0;
        if (disturbance == UV_LOAD) uv = 1'b1;
    end

    always @(negedge load_en) begin
        if (disturbance == UV_LOAD)    uv = 1'b0;
        if (disturbance == OV_RELEASE) ov = 1'b1;
    end

    always @(posedge done) ov = 1'b0;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic report_failure(input string what);
        failures = failures + 1;
        $display("FAIL at %0d MHz, %0t: %s", CLOCK_MHZ, $realtime, what);
    endtask

    task automatic check_span(input string what, input realtime from, input realtime till,
                              input real expected_ns);
        real span_ns;
        span_ns = till - from;
        if (span_ns < expected_ns - 0.001 || span_ns > expected_ns + PERIOD_NS + 0.001)
            report_failure($sformatf("%s lasted %0.3f us, expected %0.3f us",
                                     what, span_ns / 1000.0, expected_ns / 1000.0));
    endtask

    task automatic check_all_low(input string when);
        if ({window_en, mux_en, load_en, done, pass} !== 5'b0)
            report_failure($sformatf("outputs %b %s, expected all low",
                                     {window_en, mux_en, load_en, done, pass}, when));
    endtask

    task automatic start_sequence(input int kind);
        @(negedge clk);
        disturbance = kind;
        load_pulses = 0;
        window_rise = 0.0;
        load_rise   = 0.0;
        load_fall   = 0.0;
        done_rise   = 0.0;
        test_en     = 1'b1;
        test_rise   = $realtime;
    endtask

    task automatic stop_sequence;
        @(negedge clk);
        test_en = 1'b0;
        #1.0 check_all_low("just after test_en fell");
        uv = 1'b0;
        ov = 1'b0;
        disturbance = QUIET;
        repeat (3) @(negedge clk);
        check_all_low("with test_en low");
    endtask

    task automatic run_sequence(input int kind, input bit expect_pass, input string name);
        int cycles;

        start_sequence(kind);
        cycles = 0;
        while (done !== 1'b1 && cycles < RUN_CYCLES) begin
            @(posedge clk);
            cycles = cycles + 1;
        end
        #1.0;

        if (done !== 1'b1) begin
            report_failure({name, ": done never rose"});
        end else begin
            check_span({name, ": start"}, test_rise, window_rise, 2.0 * PERIOD_NS);
            check_span({name, ": settle wait"}, window_rise, load_rise, SETTLE_NS);
            check_span({name, ": load wait"}, load_rise, load_fall, LOAD_NS);
            check_span({name, ": release wait"}, load_fall, done_rise, RELEASE_NS);
            if (load_pulses != 1)
                report_failure($sformatf("%s: %0d load pulses", name, load_pulses));
            if (pass !== expect_pass)
                report_failure($sformatf("%s: pass is %b, expected %b", name, pass, expect_pass));
        end

        // Results hold until test_en falls
        repeat (5) @(negedge clk);
        if ({window_en, mux_en, load_en, done, pass} !== {1'b1, 1'b1, 1'b0, 1'b1, expect_pass})
            report_failure($sformatf("%s: outputs %b after done", name,
                                     {window_en, mux_en, load_en, done, pass}));

        stop_sequence();
    endtask

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------

    initial begin
        repeat (3) @(negedge clk);
        check_all_low("in reset");
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_all_low("idle after reset");

        run_sequence(QUIET,      1'b1, "in window");
        run_sequence(UV_SETTLE,  1'b0, "uv at settle sample");
        run_sequence(UV_LOAD,    1'b0, "uv at load sample");
        run_sequence(OV_RELEASE, 1'b0, "ov at release sample");
        run_sequence(UV_EARLY,   1'b1, "uv only before settle sample");

        // A flag that rises one cycle before the sample is still in the
        // second synchroniser flop, so it must not be seen
        run_sequence(UV_LATE,    1'b1, "uv one cycle before settle sample");

        // Drop test_en while the load is on
        start_sequence(QUIET);
        wait (load_en === 1'b1);
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 4.0) test_en = 1'b0;
        #1.0 check_all_low("just after test_en fell with the load on");
        repeat (3) @(negedge clk);
        check_all_low("after test_en fell with the load on");
        run_sequence(QUIET, 1'b1, "rerun after drop with load on");

        // Drop test_en during the settle wait
        start_sequence(QUIET);
        repeat (5 * CLOCK_MHZ) @(posedge clk);
        #(PERIOD_NS / 4.0) test_en = 1'b0;
        #1.0 check_all_low("just after test_en fell while settling");
        run_sequence(QUIET, 1'b1, "rerun after drop while settling");

        // Reset between clock edges with the load on
        start_sequence(QUIET);
        wait (load_en === 1'b1);
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4.0) rst_n = 1'b0;
        #1.0 check_all_low("just after reset with the load on");
        @(negedge clk) test_en = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        run_sequence(QUIET, 1'b1, "rerun after reset");

        finished = 1'b1;
    end

endmodule

// ----------------------------------------------------------------------------
// Top
// ----------------------------------------------------------------------------

module wealdo_seq_tb;

    localparam real WATCHDOG_NS = 2.0e6;

    wealdo_seq_check #(.CLOCK_MHZ(1))  check_1mhz ();
    wealdo_seq_check #(.CLOCK_MHZ(50)) check_50mhz ();

    initial begin
        fork
            wait (check_1mhz.finished && check_50mhz.finished);
            #WATCHDOG_NS;
        join_any

        if (!check_1mhz.finished || !check_50mhz.finished)
            $display("FAIL watchdog expired before every scenario finished");
        $display("failures = %0d", check_1mhz.failures + check_50mhz.failures
                 + !check_1mhz.finished + !check_50mhz.finished);
        $finish(0);
    end

endmodule
