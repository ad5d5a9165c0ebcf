// =============================================================================
// twiline_seq.sv  Bench host that drives and checks the macro
// =============================================================================

`timescale 1ps / 1ps

module twiline_seq #(
    parameter int PROGRAM = 0,   // 0 checkerboard, 1 read access, 2 power, 3 slow clock,
                                 // 4 reset in a write, 5 power on one word
    parameter int WORD    = 15   // word of program 5
) (
    input  logic [19:0] in_vec,
    output logic [31:0] out_vec
);

    // -------------------------------------------------------------------------
    // Vectors
    // -------------------------------------------------------------------------
    // d_cosim maps the first node of a vector to its most significant bit.

    logic        clk;
    logic        rst_n;
    logic [1:0]  report_select;
    logic [15:0] sa_out;
    logic [6:0]  report;

    logic        req;
    logic        write;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        ready;
    logic [15:0] rdata;
    logic        rdata_valid;
    logic        pre_n;
    logic        wl_en;
    logic        we;
    logic        lo;
    logic        sae;
    logic [3:0]  row_addr;
    logic [15:0] din;

    assign {clk, rst_n, report_select, sa_out} = in_vec;
    assign out_vec = {pre_n, wl_en, we, lo, sae, row_addr, din, report};

    logic        bench_reset;

    twiline_ctrl ctrl (
        .clk         (clk),
        .rst_n       (rst_n && !bench_reset),
        .req         (req),
        .write       (write),
        .addr        (addr),
        .wdata       (wdata),
        .ready       (ready),
        .rdata       (rdata),
        .rdata_valid (rdata_valid),
        .sa_out      (sa_out),
        .pre_n       (pre_n),
        .wl_en       (wl_en),
        .we          (we),
        .lo          (lo),
        .sae         (sae),
        .row_addr    (row_addr),
        .din         (din)
    );

    // -------------------------------------------------------------------------
    // Access programs
    // -------------------------------------------------------------------------

    localparam int LENGTH = (PROGRAM == 0) ? 64 : (PROGRAM == 1) ? 8 : (PROGRAM == 2) ? 26 :
                            (PROGRAM == 3) ? 34 : (PROGRAM == 4) ? 9 : 24;
    localparam int READS  = (PROGRAM == 3) ? 17 : (PROGRAM == 4) ? 8 : LENGTH / 2;

    function automatic logic [15:0] checkerboard(input int word, input bit inverse);
        logic [15:0] value;
        value = word[0] ? 16'h5555 : 16'hAAAA;
        return inverse ? ~value : value;
    endfunction

    // Word 15 with column 15 at 0 and then at 1, the other columns all 0 and then all 1
    function automatic logic [15:0] access_data(input int index);
        case (index % 4)
            0:       return 16'h0000;
            1:       return 16'h7FFF;
            2:       return 16'hFFFF;
            default: return 16'h8000;
        endcase
    endfunction

    // {write, addr, data} of access number index
    function automatic logic [20:0] program_step(input int index);
        int slot;

        case (PROGRAM)
            0: begin
                slot = index % 32;
                return {slot < 16, 4'(slot % 16),
                        checkerboard(slot % 16, index >= 32)};
            end
            1: return {!index[0], 4'd15, access_data(index / 2)};
            // Words 15 and 0 in turn, AAAA and then 5555, each write followed
            // by a read. Every address line moves before each write, and every
            // written cell flips.
            2: return {!index[0], index[1] ? 4'd0 : 4'd15, index[2] ? 16'h5555 : 16'hAAAA};
            // The bench clock stretches the first cycle of access 16, a write
            // of word 15, and of access 17, a read of word 15. All words are
            // read back after them.
            3: begin
                if (index < 16)
                    return {1'b1, 4'(index), checkerboard(index, 1'b1)};
                if (index == 16)
                    return {1'b1, 4'd15, checkerboard(15, 1'b1)};
                if (index == 17)
                    return {1'b0, 4'd15, 16'h0000};
                return {1'b0, 4'(index - 18), 16'h0000};
            end
            // The deck stores FFFF in the tile's words and in the words one
            // address bit away from 15. A write of 0000 into word 15 is cut by
            // a reset in its first cycle, and the eight words are read back.
            4: begin
                if (index == 0)
                    return {1'b1, 4'd15, 16'h0000};
                return {1'b0, reset_word(index - 1), 16'h0000};
            end
            default: return {!index[0], 4'(WORD), index[1] ? 16'h5555 : 16'hAAAA};
        endcase
    endfunction

    function automatic logic [3:0] reset_word(input int index);
        case (index)
            0, 1, 2, 3: return 4'(index);
            4:          return 4'd7;
            5:          return 4'd11;
            6:          return 4'd13;
            default:    return 4'd14;
        endcase
    endfunction

    // Transistor cells: row 15, column 15, and columns 12 to 15 of rows 0 to 3.
    // The power netlist has row 0 as transistors too.
    function automatic logic [15:0] transistor_mask(input logic [3:0] word);
        if (word == 4'd15 || (PROGRAM == 2 && word == 4'd0))
            return 16'hFFFF;
        if (word <= 4'd3)
            return 16'hF000;
        return 16'h8000;
    endfunction

    // -------------------------------------------------------------------------
    // Requests
    // -------------------------------------------------------------------------

    int          requested;
    logic [20:0] step;

    assign step  = program_step(requested);
    assign req   = requested < LENGTH;
    assign write = step[20];
    assign addr  = step[19:16];
    assign wdata = step[15:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            requested <= 0;
        else if (req && ready)
            requested <= requested + 1;
    end

    // -------------------------------------------------------------------------
    // Reset in a write
    // -------------------------------------------------------------------------
    // The reset falls 1.25 ns after edge 1 of the cut write, while the loop
    // gates are open, and is held across one rising and one falling edge.

    int reset_edges;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bench_reset <= 1'b0;
            reset_edges <= 0;
        end else if (PROGRAM == 4) begin
            if (!bench_reset && reset_edges == 0 && requested == 1 && ctrl.wl_en && ctrl.lo) begin
                bench_reset <= 1'b1;
                reset_edges <= 1;
            end else if (bench_reset) begin
                bench_reset <= 1'b0;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Check
    // -------------------------------------------------------------------------

    logic [15:0] shadow [16];
    logic [3:0]  read_word;
    logic [15:0] wrong;
    logic [15:0] mask;
    int          reads_done;
    int          bit_errors;
    int          words_correct;
    int          bits_checked;
    logic        done;

    assign mask  = transistor_mask(read_word);
    assign wrong = (rdata ^ shadow[read_word]) & mask;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_word     <= 4'd0;
            reads_done    <= 0;
            bit_errors    <= 0;
            words_correct <= 0;
            bits_checked  <= 0;
            done          <= 1'b0;
            for (int w = 0; w < 16; w++)
                shadow[w] <= 16'd0;
            if (PROGRAM == 4)
                for (int w = 0; w < 8; w++)
                    shadow[reset_word(w)] <= 16'hFFFF;
        end else begin
            if (req && ready) begin
                if (write)
                    shadow[addr] <= wdata;
                else
                    read_word <= addr;
            end

            if (rdata_valid) begin
                reads_done    <= reads_done + 1;
                bit_errors    <= bit_errors + $countones(wrong);
                words_correct <= words_correct + (wrong == 16'd0);
                bits_checked  <= bits_checked + $countones(mask);
            end

            done <= (requested == LENGTH) && (reads_done == READS) && ready;
        end
    end

    // -------------------------------------------------------------------------
    // Report
    // -------------------------------------------------------------------------

    function automatic logic [6:0] saturate(input int value);
        return (value > 127) ? 7'd127 : 7'(value);
    endfunction

    always_comb begin
        case (report_select)
            2'd0:    report = {6'd0, done};
            2'd1:    report = saturate(bit_errors);
            2'd2:    report = saturate(words_correct);
            default: report = saturate(bits_checked);
        endcase
    end

endmodule
