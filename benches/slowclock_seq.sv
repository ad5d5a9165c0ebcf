// =============================================================================
// slowclock_seq.sv  Stretched first cycles, then a read back
// =============================================================================

`timescale 1ps / 1ps

module slowclock_seq (
    input  logic [19:0] in_vec,
    output logic [31:0] out_vec
);

    twiline_seq #(.PROGRAM(3)) seq (
        .in_vec  (in_vec),
        .out_vec (out_vec)
    );

endmodule
