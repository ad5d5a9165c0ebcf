// =============================================================================
// pattern_seq.sv  Checkerboard and inverse on every transistor bit
// =============================================================================

`timescale 1ps / 1ps

module pattern_seq (
    input  logic [19:0] in_vec,
    output logic [31:0] out_vec
);

    twiline_seq #(.PROGRAM(0)) seq (
        .in_vec  (in_vec),
        .out_vec (out_vec)
    );

endmodule
