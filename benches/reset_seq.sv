// =============================================================================
// reset_seq.sv  Reset in the first cycle of a write
// =============================================================================

`timescale 1ps / 1ps

module reset_seq (
    input  logic [19:0] in_vec,
    output logic [31:0] out_vec
);

    twiline_seq #(.PROGRAM(4)) seq (
        .in_vec  (in_vec),
        .out_vec (out_vec)
    );

endmodule
