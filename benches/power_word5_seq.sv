// =============================================================================
// power_word5_seq.sv  Alternating reads and writes on word 5
// =============================================================================

`timescale 1ps / 1ps

module power_word5_seq (
    input  logic [19:0] in_vec,
    output logic [31:0] out_vec
);

    twiline_seq #(.PROGRAM(5), .WORD(5)) seq (
        .in_vec  (in_vec),
        .out_vec (out_vec)
    );

endmodule
