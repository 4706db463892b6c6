// ----------------------------------------------------------------------------
// wealdo_seq_reset_tb.sv    Reset test of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module wealdo_seq_reset_tb;

    logic clk     = 1'b0;
    logic rst_n   = 1'bx;
    logic test_en = 1'b1;
    logic uv      = 1'bx;
    logic ov      = 1'bx;
    logic window_en, mux_en, load_en, done, pass;

    logic [4:0] unknown = '0;

    wealdo_seq #(.CLOCK_MHZ(1)) dut (.*);

    task automatic sample_outputs;
        logic [4:0] outputs;
        outputs = {window_en, mux_en, load_en, done, pass};
        for (int i = 0; i < 5; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    initial begin
        // Start with unknown inputs and a still clock, so that only the
        // asynchronous reset can make the outputs known
        #100 rst_n = 1'b0;
        #100 sample_outputs();

        test_en = 1'bx;
        #100 sample_outputs();

        // Whole sequence after release
        uv = 1'b0;
        ov = 1'b0;
        #100 test_en = 1'b1;
        #100 rst_n = 1'b1;
        repeat (45) begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
            sample_outputs();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
