// =============================================================================
// twiline_model_run.sv  Model run on the macro benches' access programs
// =============================================================================

`timescale 1ps / 1fs

// -----------------------------------------------------------------------------
// One bench host driving one macro model
// -----------------------------------------------------------------------------
// The host is the co-simulation host of the transistor benches, so the model
// sees the same access program and controller.

module twiline_model_host #(
    parameter int PROGRAM = 1
) (
    input logic clk,
    input logic rst_n
);

    logic [15:0] sa_out;
    logic [31:0] out_vec;

    twiline_seq #(.PROGRAM(PROGRAM)) host (
        .in_vec  ({clk, rst_n, 2'b00, sa_out}),
        .out_vec (out_vec)
    );

    // {pre_n, wl_en, we, lo, sae, row_addr, din, report}
    twiline_model macro (
        .pre_n (out_vec[31]),
        .wlen  (out_vec[30]),
        .we    (out_vec[29]),
        .lo    (out_vec[28]),
        .sae   (out_vec[27]),
        .a     (out_vec[26:23]),
        .din   (out_vec[22:7]),
        .out   (sa_out)
    );

endmodule

// -----------------------------------------------------------------------------
// Run
// -----------------------------------------------------------------------------

module twiline_model_run;

    localparam int  PERIOD_PS = 2500;
    localparam real CYCLE_NS  = 10.0;
    localparam int  LIMIT     = 200;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;

    // First rising edge at 225 ps and reset released at 1.5 ns, as in the
    // transistor harness
    initial begin
        #225;
        forever begin
            clk = 1'b1;
            #(PERIOD_PS / 2);
            clk = 1'b0;
            #(PERIOD_PS / 2);
        end
    end

    initial begin
        #1500;
        rst_n = 1'b1;
    end

    twiline_model_host #(.PROGRAM(1)) access (.clk(clk), .rst_n(rst_n));
    twiline_model_host #(.PROGRAM(2)) power  (.clk(clk), .rst_n(rst_n));

    // The transistor macro's load cells hold a stored 0, so the words that the
    // programs never write start at 0 here, after the model's own power-up.
    initial begin
        #1;
        for (int word = 0; word < 16; word++) begin
            access.macro.memory[word] = 16'h0000;
            power.macro.memory[word]  = 16'h0000;
        end
    end

    // -------------------------------------------------------------------------
    // Report
    // -------------------------------------------------------------------------

    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (access.host.done && power.host.done) begin
            $display("model_bit_errors = %0d", access.host.bit_errors + power.host.bit_errors);
            $display("model_weak_reads = %0d", access.macro.weak_reads + power.macro.weak_reads);
            $display("model_read_access_ns = %.4f", access.macro.worst_access_ns);
            $display("model_read_access_bl_ns = %.4f", access.macro.worst_bitline_access_ns);
            $display("model_smallest_signal_mv = %.2f", access.macro.smallest_signal_mv);
            $display("model_read0_signal_mv = %.2f", access.macro.smallest_read0_signal_mv);
            $display("model_wordline_ns = %.4f", access.macro.worst_wordline_ns);
            $display("model_discharge_ns = %.4f", access.macro.worst_discharge_ns);
            $display("model_sense_ns = %.4f", access.macro.worst_sense_ns);
            $display("model_read_energy_fj = %.1f", power.macro.read_energy_per_access_fj());
            $display("model_write_energy_fj = %.1f", power.macro.write_energy_per_access_fj());
            $display("model_hold_leak_na = %.3f", power.macro.hold_leak_per_bit_na());
            $display("model_power_uw = %.2f", power.macro.power_uw(CYCLE_NS));
            $finish;
        end
        if (cycles > LIMIT)
            $fatal(1, "the model programs did not finish within %0d cycles", LIMIT);
    end

endmodule
