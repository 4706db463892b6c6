// ----------------------------------------------------------------------------
// wealdo_seq.sv    Self-test sequencer, core domain
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module wealdo_seq #(
    // The default is the fastest tester clock, so a slower clock only
    // lengthens the waits. Benches that run at 1 MHz override it.
    parameter int CLOCK_MHZ  = 50,
    parameter int SETTLE_US  = 20,
    parameter int LOAD_US    = 20,
    parameter int RELEASE_US = 20
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic uv,
    input  logic ov,
    output logic window_en,
    output logic mux_en,
    output logic load_en,
    output logic done,
    output logic pass
);

    // ------------------------------------------------------------------------
    // Wait lengths
    // ------------------------------------------------------------------------

    localparam int SETTLE_CYCLES  = SETTLE_US  * CLOCK_MHZ;
    localparam int LOAD_CYCLES    = LOAD_US    * CLOCK_MHZ;
    localparam int RELEASE_CYCLES = RELEASE_US * CLOCK_MHZ;

    localparam int LONGEST = (SETTLE_CYCLES > LOAD_CYCLES)
                           ? ((SETTLE_CYCLES > RELEASE_CYCLES) ? SETTLE_CYCLES : RELEASE_CYCLES)
                           : ((LOAD_CYCLES > RELEASE_CYCLES) ? LOAD_CYCLES : RELEASE_CYCLES);
    localparam int COUNT_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;

    typedef logic [COUNT_BITS-1:0] count_t;

    localparam count_t SETTLE_LAST  = count_t'(SETTLE_CYCLES  - 1);
    localparam count_t LOAD_LAST    = count_t'(LOAD_CYCLES    - 1);
    localparam count_t RELEASE_LAST = count_t'(RELEASE_CYCLES - 1);

    // ------------------------------------------------------------------------
    // Run and window flag synchronisers
    // ------------------------------------------------------------------------

    // A fall of test_en clears run_sync, and with it the sequence below, at
    // once; the release takes two edges, so even a drop shorter than a clock
    // period restarts the sequence, and the sequence flops leave their clear
    // while running is still low and their next state equals the cleared one.
    logic       clear_n;
    logic [1:0] run_sync;
    logic       running;

    assign clear_n = rst_n && test_en;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) run_sync <= '0;
        else          run_sync <= {run_sync[0], 1'b1};
    end

    assign running = run_sync[1];

    logic [1:0] uv_sync;
    logic [1:0] ov_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            uv_sync <= '0;
            ov_sync <= '0;
        end else begin
            uv_sync <= {uv_sync[0], uv};
            ov_sync <= {ov_sync[0], ov};
        end
    end

    logic in_window;
    assign in_window = !(uv_sync[1] || ov_sync[1]);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        LOAD,
        RELEASE,
        FINISHED
    } state_t;

    state_t state;
    count_t count;
    logic   all_in_window;
    logic   window_q;
    logic   load_q;
    logic   done_q;
    logic   pass_q;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            state         <= IDLE;
            count         <= '0;
            all_in_window <= 1'b0;
            window_q      <= 1'b0;
            load_q        <= 1'b0;
            done_q        <= 1'b0;
            pass_q        <= 1'b0;
        end else if (running) begin
            case (state)
                IDLE: begin
                    state         <= SETTLE;
                    count         <= SETTLE_LAST;
                    all_in_window <= 1'b1;
                    window_q      <= 1'b1;
                end

                SETTLE: begin
                    if (count == '0) begin
                        state         <= LOAD;
                        count         <= LOAD_LAST;
                        all_in_window <= all_in_window && in_window;
                        load_q        <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                LOAD: begin
                    if (count == '0) begin
                        state         <= RELEASE;
                        count         <= RELEASE_LAST;
                        all_in_window <= all_in_window && in_window;
                        load_q        <= 1'b0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                RELEASE: begin
                    if (count == '0) begin
                        state  <= FINISHED;
                        done_q <= 1'b1;
                        pass_q <= all_in_window && in_window;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign window_en = window_q;
    assign mux_en    = window_q;
    assign load_en   = load_q;
    assign done      = done_q;
    assign pass      = pass_q;

endmodule
