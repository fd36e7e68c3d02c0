// d_cosim wrapper of cal_logic with one input and one output vector.
// The generated shim maps d_cosim's first pin to each vector's MSB, so the
// instance lists its inputs as early pg rst_n clk and its outputs as
// done code3 code2 code1 code0.

module cal_cosim (
    input  logic [3:0] inputs,
    output logic [4:0] outputs
);

    cal_logic logic_core (
        .clk   (inputs[0]),
        .rst_n (inputs[1]),
        .pg    (inputs[2]),
        .early (inputs[3]),
        .code  (outputs[3:0]),
        .done  (outputs[4])
    );

endmodule
