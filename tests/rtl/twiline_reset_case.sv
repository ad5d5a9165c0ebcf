// =============================================================================
// twiline_reset_case.sv  One reset case for the logic benches
// =============================================================================

`timescale 1ps / 1ps

// Each case starts its own controller, and with WITH_MODEL the macro model,
// at time 0. From the instant reset is asserted every controller output must
// be known and at its reset value, with the clock running or stopped. After
// the release a write must start, and with the model it must read back.

module twiline_reset_case #(
    parameter int CASE       = 1,
    parameter bit WITH_MODEL = 1'b0
);

    localparam int PERIOD = 2500;
    localparam int SAMPLE = 200;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;
    logic        req;
    logic        write;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic [15:0] sa_out;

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

    int failures = 0;
    int unknown_outputs = 0;
    bit in_reset_check = 1'b0;
    bit finished = 1'b0;

    twiline_ctrl dut (
        .clk         (clk),
        .rst_n       (rst_n),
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

    if (WITH_MODEL) begin : with_model
        twiline_model macro (
            .a     (row_addr),
            .wlen  (wl_en),
            .we    (we),
            .lo    (lo),
            .pre_n (pre_n),
            .sae   (sae),
            .din   (din),
            .out   (sa_out)
        );
    end else begin : fixed_data
        assign sa_out = 16'h5A3C;
    end

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    wire [40:0] outputs_now = {ready, rdata, rdata_valid, pre_n, wl_en, we, lo, sae, row_addr, din};

    task automatic fail(input string what);
        failures++;
        $display("FAIL in reset case %0d at %0t ps: %s", CASE, $time, what);
    endtask

    // Known everywhere once reset is asserted, and at the reset values
    // while it is held
    task automatic check_reset_state();
        if ($isunknown(outputs_now)) begin
            unknown_outputs++;
            $display("UNKNOWN in reset case %0d at %0t ps: outputs %b", CASE, $time, outputs_now);
        end else if (!rst_n && (ready || rdata_valid || pre_n || wl_en || we || lo || sae
                                || row_addr != 4'd0 || din != 16'd0 || rdata != 16'd0)) begin
            fail($sformatf("outputs %b are not the reset values", outputs_now));
        end
    endtask

    always @(negedge rst_n) begin
        in_reset_check = 1'b1;
        #1;
        check_reset_state();
    end

    always @(clk) begin
        #(SAMPLE);
        if (in_reset_check && !finished)
            check_reset_state();
    end

    // A stopped clock leaves no edge, so the outputs are sampled on a timer too
    always begin
        #(PERIOD / 3);
        if (in_reset_check && !finished)
            check_reset_state();
    end

    // One write after the release, taken and run through its four edges
    task automatic write_after_release();
        int waited;

        @(negedge clk);
        req   = 1'b1;
        write = 1'b1;
        addr  = 4'd9;
        wdata = 16'hC3A5;
        waited = 0;
        while (ready !== 1'b1 && waited < 8) begin
            @(negedge clk);
            waited++;
        end
        @(posedge clk);
        #(SAMPLE);
        req = 1'b0;
        @(posedge clk);
        #(SAMPLE);
        if (wl_en !== 1'b1 || we !== 1'b1 || lo !== 1'b1 || row_addr !== 4'd9 || din !== 16'hC3A5)
            fail($sformatf("the write after the reset did not start (wl_en %b, we %b, lo %b, row_addr %h, din %h)",
                           wl_en, we, lo, row_addr, din));
        repeat (4) @(posedge clk);
        #(SAMPLE);
        if (wl_en !== 1'b0 || we !== 1'b0 || pre_n !== 1'b0 || ready !== 1'b1)
            fail("the write after the reset did not end");
    endtask

    // The read of the word written after the release
    task automatic read_after_release();
        int waited;

        @(negedge clk);
        req   = 1'b1;
        write = 1'b0;
        addr  = 4'd9;
        @(posedge clk);
        #(SAMPLE);
        req = 1'b0;
        waited = 0;
        while (rdata_valid !== 1'b1 && waited < 8) begin
            @(posedge clk);
            #(SAMPLE);
            waited++;
        end
        if (rdata_valid !== 1'b1)
            fail("no rdata_valid for the read after the reset");
        else if (rdata !== 16'hC3A5)
            fail($sformatf("word 9 read back as %h after the reset, expected c3a5", rdata));
    endtask

    initial begin
        req   = 1'b0;
        write = 1'b0;
        addr  = 4'd0;
        wdata = 16'd0;

        case (CASE)
            // reset from time 0 with the host idle and the clock stopped
            1: begin
                rst_n = 1'b0;
                #(3 * PERIOD);
                clock_on = 1'b1;
                #(3 * PERIOD);
            end

            // three clock edges before the reset, so the registers start unknown
            2: begin
                rst_n = 1'b1;
                clock_on = 1'b1;
                repeat (3) @(clk);
                #(PERIOD / 5);
                rst_n = 1'b0;
                #(3 * PERIOD);
            end

            // reset from time 0 with a write requested
            3: begin
                rst_n = 1'b0;
                req   = 1'b1;
                write = 1'b1;
                addr  = 4'hF;
                wdata = 16'hFFFF;
                clock_on = 1'b1;
                #(3 * PERIOD);
                req = 1'b0;
            end

            // reset released on a rising edge
            default: begin
                rst_n = 1'b0;
                clock_on = 1'b1;
                repeat (3) @(posedge clk);
            end
        endcase

        if (CASE == 4) begin
            @(posedge clk);
            rst_n = 1'b1;
        end else begin
            @(negedge clk);
            rst_n = 1'b1;
        end
        write_after_release();
        if (WITH_MODEL)
            read_after_release();
        finished = 1'b1;
    end

endmodule
