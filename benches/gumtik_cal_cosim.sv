// Calibration logic for the calibrate bench

`timescale 1ns / 1ps

module gumtik_cal_cosim #(
    parameter int SETTLE = 2,
    parameter int VOTES = 31
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        recal,
    input  logic [15:1] therm,
    output logic        cal,
    output logic [3:0]  trim1,
    output logic        done
);

    logic [59:0] trim;

    // Bring out comparator 1 only, because the co-simulation bridge hangs on vectors wider than 32 bits
    gumtik_cal #(.SETTLE(SETTLE), .VOTES(VOTES)) calibration (
        .clk, .rst_n, .recal, .therm, .cal, .trim, .done
    );

    assign trim1 = trim[3:0];

endmodule
