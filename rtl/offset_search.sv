// Offset search

`timescale 1ns / 1ps

module offset_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       cal,
    output logic       done,
    output logic       clipped
);

    localparam int SETTLE_CYCLES = 8;
    localparam int TRIAL_CYCLES = 4;
    localparam int SYNC_STAGES = 2;
    localparam logic [5:0] MID_CODE = 6'd32;

    typedef enum logic [1:0] {IDLE, SETTLE, TRIAL, CHECK} state_t;

    logic       en_meta;
    logic       en_sync;
    state_t     state;
    logic [2:0] cycle;
    logic [2:0] bit_index;
    logic [5:0] result;
    logic       below_range;
    logic       clock_enable;
    logic       gated_clk;

    // synchronise EN
    // Both stages clear in reset, and the search clock stays gated until EN has passed them.
    // A release of rst_n close to an edge can then upset only the first stage, so rst_n needs
    // no reset synchroniser of its own.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // Clock the search while EN is high until the code is stored, and for the one edge that
    // returns a search cut short by EN low to idle. In sleep only the synchroniser is clocked.
    assign clock_enable = !done && (en_sync || state != IDLE);

    clock_gate search_clock_gate (
        .clk      (clk),
        .enable   (clock_enable),
        .gated_clk(gated_clk)
    );

    // search sequence
    // No edge reaches these flops once DONE is high, so the stored code is never restarted.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            cycle       <= '0;
            bit_index   <= 3'd5;
            result      <= MID_CODE;
            below_range <= 1'b0;
            cal         <= 1'b0;
            done        <= 1'b0;
            clipped     <= 1'b0;
        end else if (!en_sync) begin
            state       <= IDLE;
            cycle       <= '0;
            bit_index   <= 3'd5;
            result      <= MID_CODE;
            below_range <= 1'b0;
            cal         <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    cal   <= 1'b1;
                    state <= SETTLE;
                end
                SETTLE: begin
                    cycle <= cycle + 3'd1;
                    if (cycle == 3'(SETTLE_CYCLES - 1)) begin
                        cycle <= '0;
                        state <= TRIAL;
                    end
                end
                TRIAL: begin
                    cycle <= cycle + 3'd1;
                    if (cycle == 3'(TRIAL_CYCLES - 1)) begin
                        cycle <= '0;
                        result[bit_index] <= cmp;
                        if (bit_index == 3'd0) begin
                            state <= CHECK;
                        end else begin
                            result[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end
                CHECK: begin
                    cycle <= cycle + 3'd1;
                    // At code 0 the last trial tells a trim of 0 from one beyond the range.
                    if (cycle == 3'(TRIAL_CYCLES - 1)) below_range <= (result == 6'd0) && !cmp;
                    // Store the code two edges after the last trial, once the synchroniser shows
                    // that EN stayed high through it. EN low turns the comparator off, so a trial
                    // read after EN fell would be wrong.
                    if (cycle == 3'(TRIAL_CYCLES + SYNC_STAGES - 1)) begin
                        cal     <= 1'b0;
                        done    <= 1'b1;
                        clipped <= (result == 6'd63) || below_range;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    assign code = result;

endmodule
