// =============================================================================
// power_seq.sv  Alternating reads and writes on words 15 and 0
// =============================================================================

`timescale 1ps / 1ps

module power_seq (
    input  logic [19:0] in_vec,
    output logic [31:0] out_vec
);

    twiline_seq #(.PROGRAM(2)) seq (
        .in_vec  (in_vec),
        .out_vec (out_vec)
    );

endmodule
