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
    localparam logic [5:0] MID_CODE = 6'd32;

    typedef enum logic [1:0] {IDLE, SETTLE, TRIAL, CHECK} state_t;

    state_t     state;
    logic [2:0] cycle;
    logic [2:0] bit_index;
    logic [5:0] result;
    logic       clock_enable;
    logic       gated_clk;
    logic       search_rst_n;

    // Stop the clock once the code is stored or while the front end sleeps,
    // so that the sleep current carries no clock power.
    assign clock_enable = en && !done;

    clock_gate search_clock_gate (
        .clk      (clk),
        .enable   (clock_enable),
        .gated_clk(gated_clk)
    );

    // A search cut short by EN low starts again from the middle code.
    assign search_rst_n = rst_n && (en || done);

    // search sequence
    always_ff @(posedge gated_clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            state     <= IDLE;
            cycle     <= '0;
            bit_index <= 3'd5;
            result    <= MID_CODE;
            cal       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    cal   <= 1'b1;
                    cycle <= '0;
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
                    if (cycle == 3'(TRIAL_CYCLES - 1)) begin
                        cal   <= 1'b0;
                        state <= IDLE;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // stored code and flags
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            done    <= 1'b0;
            clipped <= 1'b0;
        end else if (state == CHECK && cycle == 3'(TRIAL_CYCLES - 1)) begin
            done    <= 1'b1;
            // At code 0 the last trial tells a trim of 0 from one beyond the range.
            clipped <= (result == 6'd63) || (result == 6'd0 && !cmp);
        end
    end

    assign code = result;

endmodule
