// Gumtik start-up calibration

`timescale 1ns / 1ps

module gumtik_cal #(
    parameter int SETTLE = 2,
    parameter int VOTES = 31
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        recal,
    input  logic [15:1] therm,
    output logic        cal,
    output logic [59:0] trim,
    output logic        done
);

    localparam int COUNT_BITS = $clog2(VOTES + 1);
    localparam int MAJORITY = (VOTES + 1) / 2;
    localparam int LAST_STEP = SETTLE + VOTES - 1;
    localparam int STEP_BITS = $clog2(LAST_STEP + 1);

    typedef enum logic [1:0] {
        START,
        SEARCH,
        TAIL,
        IDLE
    } state_t;

    logic [1:0]            reset_sync;
    logic                  reset_n;
    logic [15:1]           decision;
    state_t                state;
    logic [1:0]            bit_index;
    logic [STEP_BITS-1:0]  step;
    logic [COUNT_BITS-1:0] votes [1:15];

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Sample decisions on the falling edge, while the SR latches hold them
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) decision <= '0;
        else          decision <= therm;
    end

    // Step through the search
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= START;
            bit_index <= 2'd3;
            step      <= '0;
            cal       <= 1'b0;
            done      <= 1'b0;
            trim      <= '0;
            for (int k = 1; k <= 15; k++) votes[k] <= '0;
        end else if (recal || state == START) begin
            state     <= SEARCH;
            bit_index <= 2'd3;
            step      <= '0;
            cal       <= 1'b1;
            done      <= 1'b0;
            for (int k = 1; k <= 15; k++) begin
                trim[4*(k-1) +: 4] <= 4'b1000;
                votes[k] <= '0;
            end
        end else begin
            case (state)
                SEARCH: begin
                    if (step == STEP_BITS'(LAST_STEP)) begin
                        // Keep or clear the trial bit, then try the next one
                        for (int k = 1; k <= 15; k++) begin
                            trim[4*(k-1) + bit_index] <=
                                (votes[k] + decision[k]) >= MAJORITY;
                            if (bit_index != 2'd0)
                                trim[4*(k-1) + bit_index - 1] <= 1'b1;
                            votes[k] <= '0;
                        end
                        step <= '0;
                        if (bit_index == 2'd0) begin
                            state <= TAIL;
                            cal   <= 1'b0;
                        end else begin
                            bit_index <= bit_index - 2'd1;
                        end
                    end else begin
                        // Count votes once the trim has settled
                        if (step >= STEP_BITS'(SETTLE)) begin
                            for (int k = 1; k <= 15; k++)
                                votes[k] <= votes[k] + COUNT_BITS'(decision[k]);
                        end
                        step <= step + 1'b1;
                    end
                end

                // Hold done low for two cycles after cal falls, because the
                // first conversions still see the tap and the half-step trim.
                TAIL: begin
                    if (step == STEP_BITS'(1)) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end
                    step <= step + 1'b1;
                end

                default: ;
            endcase
        end
    end

endmodule
