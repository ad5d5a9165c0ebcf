// =============================================================================
// twiline_model.sv  Real-number timing and energy model of the macro
// =============================================================================

`timescale 1ps / 1fs

module twiline_model (
    input  logic [3:0]  a,
    input  logic        wlen,
    input  logic        we,
    input  logic        lo,
    input  logic        pre_n,
    input  logic        sae,
    input  logic [15:0] din,
    output logic [15:0] out
);

    // Corner parameters from the block runs, one named quantity each
    `include "twiline_model_params.svh"

    // -------------------------------------------------------------------------
    // Derived quantities
    // -------------------------------------------------------------------------
    // uA / fF is V / ns.

    localparam real BITLINE_SLEW_V_PER_NS  = CELL_READ_CURRENT_UA / BITLINE_CAP_FF;
    localparam real BITLINE_DROOP_V_PER_NS = CELL_BITLINE_LEAK_NA * 1.0e-3 / BITLINE_CAP_FF;
    localparam real SENSE_THRESHOLD_MV     = VREF_BELOW_VDD_MV + SA_OFFSET_6SIGMA_MV;

    // The access device reaches its read current only near the top of the
    // wordline edge, half a 10-90 rise after the wordline's midpoint.
    localparam real DISCHARGE_START_NS     = WORDLINE_RISE_NS / 2.0;

    localparam real READ_ENERGY_FIXED_FJ   = CONTROL_READ_FJ;
    localparam real WRITE_ENERGY_FIXED_FJ  = CONTROL_WRITE_FJ;
    localparam real HOLD_LEAK_PER_BIT_NA   = CELL_HOLD_NA + COLUMN_HOLD_NA / 16.0
                                             + CONTROL_HOLD_NA / 256.0;

    // -------------------------------------------------------------------------
    // Storage
    // -------------------------------------------------------------------------

    logic [15:0] memory [16];

    // Wordline at the far cell: it follows wlen through the line driver and
    // the decoder, and holds its row for as long as it is up. The decoder's
    // address latches are transparent only while wlen is low, so an address
    // that moves while wlen is high (a reset in mid-access) selects nothing.
    logic        wordline;
    logic        writing;
    logic [3:0]  latched_a;
    logic [3:0]  row;
    realtime     wlen_rise_ns;
    realtime     wordline_rise_ns;
    realtime     precharge_off_ns;

    // Precharge held on while a write driver pulls its bitline low
    logic [15:0] precharge_fight;

    // -------------------------------------------------------------------------
    // Figures
    // -------------------------------------------------------------------------

    int          reads;
    int          writes;
    int          weak_reads;
    real         read_energy_fj;
    real         write_energy_fj;
    real         line_energy_fj;
    logic [3:0]  last_a;
    logic [15:0] last_din;
    real         last_access_ns;
    real         last_bitline_access_ns;
    real         last_signal_mv;
    real         worst_access_ns;
    real         worst_bitline_access_ns;
    real         smallest_signal_mv;
    real         smallest_read0_signal_mv;
    real         worst_wordline_ns;
    real         worst_discharge_ns;
    real         worst_sense_ns;

    initial begin
        for (int word = 0; word < 16; word++)
            memory[word] = 16'hxxxx;
        wordline                 = 1'b0;
        writing                  = 1'b0;
        row                      = 4'd0;
        latched_a                = 4'd0;
        out                      = 16'h0000;
        reads                    = 0;
        writes                   = 0;
        weak_reads               = 0;
        read_energy_fj           = 0.0;
        write_energy_fj          = 0.0;
        line_energy_fj           = 0.0;
        last_a                   = 4'd0;
        last_din                 = 16'd0;
        worst_access_ns          = 0.0;
        worst_bitline_access_ns  = 0.0;
        smallest_signal_mv       = 1.0e6;
        smallest_read0_signal_mv = 1.0e6;
        worst_wordline_ns        = 0.0;
        worst_discharge_ns       = 0.0;
        worst_sense_ns           = 0.0;
        wlen_rise_ns             = 0.0;
        wordline_rise_ns         = 0.0;
        precharge_off_ns         = 0.0;
        precharge_fight          = 16'h0000;
    end

    function automatic real now_ns();
        return $realtime / 1000.0;
    endfunction

    // -------------------------------------------------------------------------
    // Bitline and sense amplifier
    // -------------------------------------------------------------------------

    // Read-0 signal on the bitline: the cell current discharges the bitline
    // capacitance, down to the stored 0 at most.
    function automatic real read0_drop_mv(input real discharge_ns);
        real drop_mv;
        drop_mv = 1000.0 * BITLINE_SLEW_V_PER_NS * (discharge_ns > 0.0 ? discharge_ns : 0.0);
        return drop_mv < 1000.0 * VDD_V ? drop_mv : 1000.0 * VDD_V;
    endfunction

    // The precharge device holds the bitline at VDD, so a read of 0 starts to
    // discharge it only once the wordline is up and pre_n is high.
    function automatic real discharge_start_ns();
        real start_ns;
        start_ns = wordline_rise_ns + DISCHARGE_START_NS;
        return precharge_off_ns > start_ns ? precharge_off_ns : start_ns;
    endfunction

    // Read-1 droop: the column's other cells that store 0 leak from the
    // floating bitline from the end of precharge.
    function automatic real read1_droop_mv(input int zeros, input real float_ns);
        return 1000.0 * BITLINE_DROOP_V_PER_NS * zeros * (float_ns > 0.0 ? float_ns : 0.0);
    endfunction

    // Decision time against the signal at sae, a + b ln(reference / signal).
    // Above the largest signal of the SA run the input pair is fully steered,
    // so the time stops falling there.
    function automatic real sa_resolve_ns(input bit stored, input real signal_mv);
        real limited_mv;
        limited_mv = signal_mv > 1.0 ? signal_mv : 1.0;
        if (stored) begin
            limited_mv = limited_mv < SA_READ1_SIGNAL_MAX_MV ? limited_mv : SA_READ1_SIGNAL_MAX_MV;
            return SA_READ1_NS + SA_READ1_TAU_NS * $ln(SA_REFERENCE_MV / limited_mv);
        end
        limited_mv = limited_mv < SA_READ0_SIGNAL_MAX_MV ? limited_mv : SA_READ0_SIGNAL_MAX_MV;
        return SA_READ0_NS + SA_READ0_TAU_NS * $ln(SA_REFERENCE_MV / limited_mv);
    endfunction

    // -------------------------------------------------------------------------
    // Wordline
    // -------------------------------------------------------------------------

    always @(a or wlen)
        if (!wlen)
            latched_a = a;

    always @(posedge wlen) begin
        wlen_rise_ns = now_ns();
        #(WORDLINE_DELAY_NS * 1000.0);
        if (wlen) begin
            row              = latched_a;
            wordline         = 1'b1;
            wordline_rise_ns = now_ns();
            if (wordline_rise_ns - wlen_rise_ns > worst_wordline_ns)
                worst_wordline_ns = wordline_rise_ns - wlen_rise_ns;
            if (we)
                write_energy_fj += line_energy_fj;
            else
                read_energy_fj += line_energy_fj;
            line_energy_fj = 0.0;
        end
    end

    always @(negedge wlen) begin
        #(WORDLINE_OFF_NS * 1000.0);
        if (!wlen)
            wordline = 1'b0;
    end

    always @(posedge pre_n)
        precharge_off_ns = now_ns();

    // Address and data lines charge on their rising bits, and the energy goes
    // to the access that follows.
    always @(a or din) begin
        logic [3:0]  a_rising;
        logic [15:0] din_rising;
        a_rising   = a & ~last_a;
        din_rising = din & ~last_din;
        line_energy_fj += ADDRESS_CYCLE_FJ * $countones(a_rising) + DIN_CYCLE_FJ * $countones(din_rising);
        last_a   = a;
        last_din = din;
    end

    // -------------------------------------------------------------------------
    // Write
    // -------------------------------------------------------------------------
    // The data lands while the loop is open and the driver holds the bitline.
    // A write whose we falls with lo, as in a reset, leaves its word unknown.
    // The check waits 1 fs so that both edges of one step are seen.

    always @(posedge we) begin
        writing         = 1'b1;
        precharge_fight = 16'h0000;
    end

    // Precharge on while the driver holds a bitline low leaves that bit
    // unknown, whichever side wins.
    always @(wordline or we or pre_n or din) begin
        #0.001;
        if (wordline && we && pre_n === 1'b0)
            precharge_fight = precharge_fight | ~din;
    end

    always @(negedge wordline) begin
        if (writing)
            for (int column = 0; column < 16; column++)
                if (precharge_fight[column])
                    memory[row][column] = 1'bx;
        writing = 1'b0;
    end

    always @(negedge lo) begin
        #0.001;
        if (wordline && writing) begin
            if (we) begin
                memory[row] = din;
                writes++;
                write_energy_fj += WRITE_ENERGY_FIXED_FJ;
                for (int column = 0; column < 16; column++)
                    write_energy_fj += din[column] ? COLUMN_WRITE1_FJ : COLUMN_WRITE0_FJ;
            end else begin
                memory[row] = 16'hxxxx;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Read
    // -------------------------------------------------------------------------

    always @(posedge sae) begin
        real         sae_pin_ns;
        real         sae_ns;
        real         start_ns;
        real         float_ns;
        real         drop_mv;
        real         signal_mv;
        real         resolve_ns;
        real         worst_resolve_ns;
        real         bitline_ns;
        real         cross_ns;
        logic [15:0] word;
        logic [15:0] value;
        int          zeros;

        sae_pin_ns = now_ns();
        #(SAE_LINE_DELAY_NS * 1000.0);
        sae_ns           = now_ns();
        start_ns         = discharge_start_ns();

        // A precharge that is on again at sae has restored the bitline.
        if (pre_n === 1'b1) begin
            drop_mv  = read0_drop_mv(sae_ns - start_ns);
            float_ns = sae_ns - precharge_off_ns;
        end else begin
            drop_mv  = 0.0;
            float_ns = 0.0;
        end

        word             = wordline ? memory[row] : 16'hxxxx;
        value            = word;
        worst_resolve_ns = 0.0;
        bitline_ns       = 0.0;
        reads++;
        read_energy_fj += READ_ENERGY_FIXED_FJ;

        for (int column = 0; column < 16; column++) begin
            zeros = 0;
            for (int other = 0; other < 16; other++)
                if (other != row && memory[other][column] === 1'b0)
                    zeros++;

            if (word[column] === 1'b0) begin
                signal_mv = drop_mv - VREF_BELOW_VDD_MV;
                read_energy_fj += COLUMN_READ0_FJ;
                if (signal_mv < smallest_read0_signal_mv)
                    smallest_read0_signal_mv = signal_mv;
            end else begin
                signal_mv = VREF_BELOW_VDD_MV - read1_droop_mv(zeros, float_ns);
                read_energy_fj += COLUMN_READ1_FJ;
            end

            resolve_ns = sa_resolve_ns(word[column] === 1'b1, signal_mv);
            if (resolve_ns > worst_resolve_ns)
                worst_resolve_ns = resolve_ns;
            if (signal_mv < smallest_signal_mv)
                smallest_signal_mv = signal_mv;

            // A read below six sigma of offset is not trusted.
            if ($isunknown(word[column]) || signal_mv < SA_OFFSET_6SIGMA_MV) begin
                value[column] = 1'bx;
                weak_reads++;
            end

            // Bitline-limited access of a read of 0: the wordline edge to the
            // bitline at the reference less six sigma, plus this decision.
            if (word[column] === 1'b0) begin
                cross_ns = start_ns - wordline_rise_ns
                           + SENSE_THRESHOLD_MV / (1000.0 * BITLINE_SLEW_V_PER_NS);
                if (cross_ns > worst_discharge_ns)
                    worst_discharge_ns = cross_ns;
                if (cross_ns + resolve_ns > bitline_ns)
                    bitline_ns = cross_ns + resolve_ns;
            end
        end

        last_signal_mv = signal_mv;
        #(worst_resolve_ns * 1000.0);
        if (sae) begin
            out                    = value;
            last_access_ns         = now_ns() - wordline_rise_ns;
            last_bitline_access_ns = bitline_ns;
            if (last_access_ns > worst_access_ns)
                worst_access_ns = last_access_ns;
            if (bitline_ns > worst_bitline_access_ns)
                worst_bitline_access_ns = bitline_ns;
            if (now_ns() - sae_pin_ns > worst_sense_ns)
                worst_sense_ns = now_ns() - sae_pin_ns;
        end
    end

    // The latch resets with sae low and its outputs rest low.
    always @(negedge sae)
        out = 16'h0000;

    // -------------------------------------------------------------------------
    // Power
    // -------------------------------------------------------------------------

    function automatic real hold_leak_per_bit_na();
        return HOLD_LEAK_PER_BIT_NA;
    endfunction

    function automatic real read_energy_per_access_fj();
        return reads > 0 ? read_energy_fj / reads : 0.0;
    endfunction

    function automatic real write_energy_per_access_fj();
        return writes > 0 ? write_energy_fj / writes : 0.0;
    endfunction

    // Alternating reads and writes, one access every period
    function automatic real power_uw(input real period_ns);
        return (read_energy_per_access_fj() + write_energy_per_access_fj()) / (2.0 * period_ns)
               + 256.0 * HOLD_LEAK_PER_BIT_NA * VDD_V * 1.0e-3;
    endfunction

endmodule
