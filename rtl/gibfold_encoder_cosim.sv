// ---------------------------------------------------------------------------
// gibfold_encoder_cosim.sv: encoder with flat ports for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module gibfold_encoder_cosim (
    // d_cosim gives the first node of each list the highest bit:
    //   inputs[19:0] = {clk, rst_n, msb_hi, msb_lo, comparators[15:0]}
    //   outputs[5:0] = code[5:0]
    input  wire [19:0] inputs,
    output wire [5:0]  outputs
);

    gibfold_encoder encoder (
        .clk         (inputs[19]),
        .rst_n       (inputs[18]),
        .msb_hi      (inputs[17]),
        .msb_lo      (inputs[16]),
        .comparators (inputs[15:0]),
        .code        (outputs)
    );

endmodule
