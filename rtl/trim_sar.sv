// Zero-level trim search

`timescale 1ns / 1ps

module trim_sar #(
    parameter int WAIT_CYCLES = 16,
    parameter int STEP_CYCLES = 4,
    parameter int BITS = 5,
    parameter logic [BITS-1:0] NOMINAL_CODE = 5'd14
) (
    input  logic            clk,
    input  logic            en,
    input  logic            vddh_ok,
    input  logic            cmp,
    output logic [BITS-1:0] trim,
    output logic            half,
    output logic            cmp_pd,
    output logic            ready,
    output logic            limit
);

    typedef enum logic [1:0] {WAIT, SEARCH, DONE} state_t;

    localparam int COUNT_WIDTH = $clog2(WAIT_CYCLES + 1);
    localparam int PHASE_WIDTH = $clog2(STEP_CYCLES);
    localparam int BIT_WIDTH = $clog2(BITS);

    logic [1:0]             reset_sync;
    logic [1:0]             vddh_sync;
    logic                   rst_n;
    logic                   vddh_good;
    logic                   cmp_sample;
    state_t                 state;
    logic [COUNT_WIDTH-1:0] wait_count;
    logic [PHASE_WIDTH-1:0] phase;
    logic [BIT_WIDTH-1:0]   bit_index;
    logic [BITS-1:0]        code;

    // Release reset through two flops
    always_ff @(posedge clk or negedge en) begin
        if (!en) reset_sync <= '0;
        else     reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_n = reset_sync[1];

    // Synchronise the high-voltage supply flag
    always_ff @(posedge clk or negedge en) begin
        if (!en) vddh_sync <= '0;
        else     vddh_sync <= {vddh_sync[0], vddh_ok};
    end
    assign vddh_good = vddh_sync[1];

    // Sample the comparator one cycle before the decision
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_sample <= 1'b0;
        else if (state == SEARCH && phase == PHASE_WIDTH'(STEP_CYCLES - 2))
            cmp_sample <= cmp;
    end

    // Search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT;
            wait_count <= '0;
            phase      <= '0;
            bit_index  <= BIT_WIDTH'(BITS - 1);
            code       <= '0;
        end else if (!vddh_good) begin
            // Restart whenever the high-voltage supply is lost
            state      <= WAIT;
            wait_count <= '0;
            phase      <= '0;
            bit_index  <= BIT_WIDTH'(BITS - 1);
            code       <= '0;
        end else begin
            case (state)
                WAIT: begin
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == COUNT_WIDTH'(WAIT_CYCLES - 1))
                        state <= SEARCH;
                end

                SEARCH: begin
                    phase <= phase + 1'b1;
                    if (phase == PHASE_WIDTH'(STEP_CYCLES - 1)) begin
                        phase <= '0;
                        if (!cmp_sample)
                            code[bit_index] <= 1'b1;
                        if (bit_index == '0)
                            state <= DONE;
                        else
                            bit_index <= bit_index - 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // Drive the trial code
    always_comb begin
        case (state)
            WAIT:    trim = NOMINAL_CODE;
            SEARCH:  trim = code | (BITS'(1) << bit_index);
            default: trim = code;
        endcase
    end

    assign half   = (state == WAIT) || (state == DONE);
    assign ready  = (state == DONE);
    assign cmp_pd = (state == DONE);
    assign limit  = (state == DONE) && ((code == '0) || (code == '1));

endmodule
