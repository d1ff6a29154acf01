// SAR wrapper for d_cosim
// One input vector and one output vector, so that the pin order on the
// XSPICE instance does not depend on how the co-simulator lists ports.

`timescale 1ns / 1ps

module iref_sar_cosim (
    input  logic [2:0] inputs,
    output logic [8:0] outputs
);

    logic [5:0] code;
    logic       ramp_rst;
    logic       cal_en;
    logic       done;

    iref_sar sar (
        .clk      (inputs[2]),
        .rst_n    (inputs[1]),
        .cmp      (inputs[0]),
        .code     (code),
        .ramp_rst (ramp_rst),
        .cal_en   (cal_en),
        .done     (done)
    );

    assign outputs = {code, ramp_rst, cal_en, done};

endmodule
