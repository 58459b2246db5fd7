// Reset test of the calibration logic

`timescale 1ns / 1ps

module gumtik_cal_reset;

    localparam int HOLD_CYCLES = 6;
    localparam int RUN_CYCLES = 8;
    localparam int OUTPUTS = 62;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        recal = 1'b0;
    logic [15:1] therm = 15'h2ad5;
    logic        cal;
    logic [59:0] trim;
    logic        done;
    bit [OUTPUTS-1:0] unknown;

    gumtik_cal calibration (
        .clk, .rst_n, .recal, .therm, .cal, .trim, .done
    );

    always #5 clk = ~clk;

    // Record every output bit at X or Z
    task automatic look(input string when);
        logic [OUTPUTS-1:0] outputs;
        outputs = {done, trim, cal};
        for (int i = 0; i < OUTPUTS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i]) begin
                    if (i == 0)
                        $display("reset test: cal at %b %s, %0d ns", outputs[i], when, $time);
                    else if (i == OUTPUTS - 1)
                        $display("reset test: done at %b %s, %0d ns", outputs[i], when, $time);
                    else
                        $display("reset test: trim[%0d] at %b %s, %0d ns", i - 1, outputs[i], when, $time);
                end
                unknown[i] = 1'b1;
            end
        end
    endtask

    // Hold reset with the clock running, then release it
    initial begin
        $display("reset test: rst_n held low for %0d cycles, recal low, therm %h", HOLD_CYCLES, therm);
        repeat (HOLD_CYCLES) @(negedge clk);
        look("with reset held");
        rst_n = 1'b1;
        #1 look("at reset release");
        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            @(negedge clk);
            look($sformatf("%0d cycles after release", cycle));
        end
        $display("reset test: checked %0d output bits, %0d unknown", OUTPUTS, $countones(unknown));
        $finish;
    end

endmodule
