// Zero-level trim search

`timescale 1ns / 1ps

module trim_sar #(
    parameter int WAIT_CYCLES = 16,
    parameter int STEP_CYCLES = 4,
    parameter int FILTER_CYCLES = 4,
    parameter int BITS = 5,
    parameter logic [BITS-1:0] NOMINAL_CODE = 5'd14
) (
    input  logic            clk,
    input  logic            en,
    input  logic            vddh_ok,
    input  logic            out_ok,
    input  logic            cmp,
    output logic [BITS-1:0] trim,
    output logic            half,
    output logic            cmp_pd,
    output logic            ready,
    output logic            limit
);

    typedef enum logic [1:0] {WAIT, SEARCH, CONFIRM, DONE} state_t;

    localparam int COUNT_MAX = (WAIT_CYCLES > FILTER_CYCLES + 2) ? WAIT_CYCLES : FILTER_CYCLES + 2;
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);
    localparam int PHASE_WIDTH = $clog2(STEP_CYCLES);
    localparam int BIT_WIDTH = $clog2(BITS);

    logic [1:0]             reset_sync;
    logic                   rst_n;
    logic                   vddh_sampled;
    logic                   vddh_good;
    logic                   out_sampled;
    logic                   out_good;
    logic                   headroom;
    logic                   dropped;
    logic                   cmp_sample;
    state_t                 state;
    logic [COUNT_WIDTH-1:0] wait_count;
    logic [PHASE_WIDTH-1:0] phase;
    logic [BIT_WIDTH-1:0]   bit_index;
    logic [BITS-1:0]        code;
    logic [BITS-1:0]        final_code;
    logic                   at_limit;
    logic                   last_decision;
    logic                   flags_held;
    logic                   restart;

    // Release reset through two flops
    always_ff @(posedge clk or negedge en) begin
        if (!en) reset_sync <= '0;
        else     reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_n = reset_sync[1];

    // Filter both headroom flags from EN on
    headroom_filter #(.CYCLES(FILTER_CYCLES)) vddh_filter (
        .clk(clk), .en(en), .flag(vddh_ok), .sampled(vddh_sampled), .filtered(vddh_good)
    );
    headroom_filter #(.CYCLES(FILTER_CYCLES)) out_filter (
        .clk(clk), .en(en), .flag(out_ok), .sampled(out_sampled), .filtered(out_good)
    );
    assign headroom = vddh_good && out_good;

    // Sample the comparator one cycle before the decision
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_sample <= 1'b0;
        else if (state == SEARCH && phase == PHASE_WIDTH'(STEP_CYCLES - 2))
            cmp_sample <= cmp;
    end

    // Code after the last decision
    assign final_code = code | {{(BITS - 1){1'b0}}, !cmp_sample};
    assign at_limit = (final_code == '0) || (final_code == '1);
    assign last_decision = (state == SEARCH) && (phase == PHASE_WIDTH'(STEP_CYCLES - 1)) && (bit_index == '0);
    assign flags_held = vddh_sampled && out_sampled;

    // Restart while the zero cell lacks headroom
    // A search counts only if neither flag fell before its last comparator sample, because the
    // filter passes a fall too late to stop the last decisions, which a compressed zero cell turns
    // to ones. The synchroniser shows a fall before that sample one cycle after the last decision,
    // so every search confirms for a cycle. One that ends at either end also waits out the
    // filter's time, since a zero cell losing headroom drives the code to an end.
    assign restart = (state != DONE && !headroom)
                  || (last_decision && (dropped || !flags_held))
                  || (state == CONFIRM && !flags_held);

    // Search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT;
            wait_count <= '0;
            phase      <= '0;
            bit_index  <= BIT_WIDTH'(BITS - 1);
            code       <= '0;
            dropped    <= 1'b0;
        end else if (restart) begin
            state      <= WAIT;
            wait_count <= '0;
            phase      <= '0;
            bit_index  <= BIT_WIDTH'(BITS - 1);
            code       <= '0;
            dropped    <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == COUNT_WIDTH'(WAIT_CYCLES - 1)) begin
                        state      <= SEARCH;
                        wait_count <= '0;
                    end
                end

                SEARCH: begin
                    if (!flags_held)
                        dropped <= 1'b1;
                    phase <= phase + 1'b1;
                    if (phase == PHASE_WIDTH'(STEP_CYCLES - 1)) begin
                        phase <= '0;
                        if (!cmp_sample)
                            code[bit_index] <= 1'b1;
                        if (bit_index != '0)
                            bit_index <= bit_index - 1'b1;
                        else
                            state <= CONFIRM;
                    end
                end

                CONFIRM: begin
                    wait_count <= wait_count + 1'b1;
                    if (!at_limit || wait_count == COUNT_WIDTH'(FILTER_CYCLES + 1))
                        state <= DONE;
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

    // Outputs
    // After a completed search the code is held whatever the supplies do, because IREF may be
    // gone, and only READY follows the filtered VDDH flag. The flag's hysteresis exceeds the
    // rail step that the LED's own load makes, so READY falls once and does not chatter.
    assign half   = (state != SEARCH);
    assign ready  = (state == DONE) && vddh_good;
    assign cmp_pd = (state == DONE);
    assign limit  = (state == DONE) && ((code == '0) || (code == '1));

endmodule

// Synchronise a flag and pass a change only after it has held for CYCLES samples
module headroom_filter #(
    parameter int CYCLES = 4
) (
    input  logic clk,
    input  logic en,
    input  logic flag,
    output logic sampled,
    output logic filtered
);

    localparam int COUNT_WIDTH = $clog2(CYCLES + 1);

    logic [1:0]             sync;
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync     <= '0;
            count    <= '0;
            filtered <= 1'b0;
        end else begin
            sync <= {sync[0], flag};
            if (sync[1] == filtered) begin
                count <= '0;
            end else if (count == COUNT_WIDTH'(CYCLES - 1)) begin
                count    <= '0;
                filtered <= sync[1];
            end else begin
                count <= count + 1'b1;
            end
        end
    end
    assign sampled = sync[1];

endmodule
