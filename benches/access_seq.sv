// =============================================================================
// access_seq.sv  Read access sequence on word 15
// =============================================================================

`timescale 1ps / 1ps

module access_seq (
    input  logic [19:0] in_vec,
    output logic [31:0] out_vec
);

    twiline_seq #(.PROGRAM(1)) seq (
        .in_vec  (in_vec),
        .out_vec (out_vec)
    );

endmodule
