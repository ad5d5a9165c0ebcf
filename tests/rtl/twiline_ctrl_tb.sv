// =============================================================================
// twiline_ctrl_tb.sv  Self-checking testbench for the access sequencer
// =============================================================================

`timescale 1ps / 1ps

module twiline_ctrl_tb;

    localparam int PERIOD       = 2500;
    localparam int SAMPLE       = 200;
    localparam int READY_CYCLES = 8;
    localparam int MAX_CYCLES   = 2000;
    localparam int MAX_LINES    = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        req = 1'b0;
    logic        write = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] wdata = 16'd0;
    logic [15:0] sa_out = 16'd0;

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

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------
    // phase 0 idle, 1 request taken, 2..4 after edges 1..3 of the access

    int          failures = 0;
    int          unknown_outputs = 0;
    bit          reset_seen = 1'b0;
    int          phase = 0;
    bit          ref_write = 1'b0;
    bit          ref_ready = 1'b0;
    logic [3:0]  ref_addr = 4'bx;
    logic [15:0] ref_din = 16'bx;
    bit          ref_load = 1'b0;
    bit          ref_load_write = 1'b0;
    logic [3:0]  ref_addr_taken = 4'd0;
    logic [15:0] ref_data_taken = 16'd0;
    bit          ref_reset_seen = 1'b0;
    int          lines_printed = 0;
    int          cycles = 0;
    logic [15:0] ref_rdata = 16'd0;
    bit          ref_valid = 1'b0;
    int          accesses = 0;
    int          reads_checked = 0;
    int          last_start = -1;
    int          edge_count = 0;
    int          min_spacing = 1000;

    wire [20:0] sequence_outputs = {ready, rdata, rdata_valid, pre_n, wl_en, we, lo, sae};
    wire [19:0] bus_outputs      = {row_addr, din};
    wire [40:0] outputs_now      = {sequence_outputs, bus_outputs};

    task automatic note(input string line);
        lines_printed++;
        if (lines_printed <= MAX_LINES)
            $display("%s", line);
        else if (lines_printed == MAX_LINES + 1)
            $display("further failures are counted but not printed");
    endtask

    task automatic fail(input string what);
        failures++;
        note($sformatf("FAIL at %0t ps: %s", $time, what));
    endtask

    task automatic report();
        $display("accesses = %0d", accesses);
        $display("reads_checked = %0d", reads_checked);
        $display("sequence_failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    endtask

    task automatic expect_bit(input string name, input logic got, input logic want);
        if (got !== want)
            fail($sformatf("%s is %b, expected %b (phase %0d)", name, got, want, phase));
    endtask

    task automatic check_outputs();
        if ($isunknown(outputs_now)) begin
            unknown_outputs++;
            note($sformatf("UNKNOWN at %0t ps: outputs %b", $time, outputs_now));
        end

        expect_bit("ready", ready, ref_ready);
        expect_bit("pre_n", pre_n, phase >= 2);
        expect_bit("wl_en", wl_en, phase == 2 || phase == 3);
        expect_bit("we", we, ref_write && (phase == 2 || phase == 3));
        expect_bit("lo", lo, ref_write && phase == 2);
        expect_bit("sae", sae, !ref_write && (phase == 3 || phase == 4));
        expect_bit("rdata_valid", rdata_valid, ref_valid);
        if (row_addr !== ref_addr)
            fail($sformatf("row_addr is %h, expected %h", row_addr, ref_addr));
        if (din !== ref_din)
            fail($sformatf("din is %h, expected %h", din, ref_din));
        if (rdata !== ref_rdata)
            fail($sformatf("rdata is %h, expected %h", rdata, ref_rdata));
    endtask

    task automatic reference_reset();
        phase     = 0;
        ref_addr  = 4'd0;
        ref_din   = 16'd0;
        ref_write = 1'b0;
        ref_ready = 1'b0;
        ref_load  = 1'b0;
        ref_rdata = 16'd0;
        ref_valid = 1'b0;
    endtask

    // Advance the model on every rising edge, from the inputs held before it.
    always @(posedge clk) begin
        bit take;

        ref_reset_seen = !rst_n;

        if (rst_n) begin
            edge_count++;
            take = req && ref_ready;
            ref_valid = 1'b0;

            case (phase)
                1: phase = 2;
                2: phase = 3;
                3: begin
                    phase = 4;
                    if (!ref_write) begin
                        ref_rdata = sa_out;
                        ref_valid = 1'b1;
                    end
                end
                default: phase = take ? 1 : 0;
            endcase

            ref_load = take;
            if (take) begin
                ref_write      = write;
                ref_load_write = write;
                ref_addr_taken = addr;
                if (write)
                    ref_data_taken = wdata;
                accesses++;
            end

            if (phase == 2) begin
                if (last_start >= 0 && edge_count - last_start < min_spacing)
                    min_spacing = edge_count - last_start;
                last_start = edge_count;
            end

            ref_ready = (phase == 0) || (phase == 4);
        end
    end

    // Address and data move on the falling edge after the rising edge that
    // took a request, and are cleared at once by a reset.
    always @(negedge clk) begin
        if (!rst_n || ref_reset_seen) begin
            ref_addr = 4'd0;
            ref_din  = 16'd0;
        end else if (ref_load) begin
            ref_addr = ref_addr_taken;
            if (ref_load_write)
                ref_din = ref_data_taken;
        end
    end

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        reference_reset();
        #1;
        check_outputs();
    end

    always @(posedge clk) begin
        #(SAMPLE);
        if (reset_seen)
            check_outputs();
        if (ref_valid && rdata_valid === 1'b1)
            reads_checked++;
    end

    always @(negedge clk) begin
        #(SAMPLE);
        if (reset_seen)
            check_outputs();
    end

    // The sequence outputs may move only just after a rising edge or on
    // reset, row_addr and din only just after a falling edge or on reset.
    time last_rise = 0;
    time last_fall = 0;
    always @(posedge clk) last_rise = $time;
    always @(negedge clk) last_fall = $time;

    always @(sequence_outputs) begin
        if (reset_seen && rst_n && $time - last_rise > SAMPLE)
            fail($sformatf("outputs changed %0t ps after the rising edge", $time - last_rise));
    end

    always @(bus_outputs) begin
        if (reset_seen && rst_n && $time - last_fall > SAMPLE)
            fail($sformatf("row_addr or din changed %0t ps after the falling edge", $time - last_fall));
    end

    // Out of reset, address and data may change only while the wordline is off.
    always @(row_addr or din) begin
        if (reset_seen && rst_n && (wl_en !== 1'b0 || we !== 1'b0))
            fail("row_addr or din changed while wl_en or we was high");
    end

    // Watchdog on the cycle count, so that a stuck handshake ends the run
    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            fail($sformatf("watchdog, the run passed %0d cycles", MAX_CYCLES));
            report();
            $fatal(1, "twiline_ctrl bench stopped by its watchdog");
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    task automatic drive(input bit r, input bit w, input logic [3:0] a, input logic [15:0] d);
        @(negedge clk);
        req   = r;
        write = w;
        addr  = a;
        wdata = d;
        sa_out = $urandom;
    endtask

    task automatic wait_cycles(input int n);
        repeat (n) begin
            @(negedge clk);
            sa_out = $urandom;
        end
    endtask

    // One access, held until the controller takes it
    task automatic access(input bit w, input logic [3:0] a, input logic [15:0] d);
        int waited;

        drive(1'b1, w, a, d);
        waited = 0;
        while (ready !== 1'b1 && waited < READY_CYCLES) begin
            drive(1'b1, w, a, d);
            waited++;
        end
        if (ready !== 1'b1) begin
            fail($sformatf("ready stayed low for %0d cycles", READY_CYCLES));
            return;
        end
        @(posedge clk);
        #(SAMPLE);
    endtask

    int seed_value;
    int spacing_before;

    twiline_reset_case #(.CASE(1)) idle_from_start ();
    twiline_reset_case #(.CASE(2)) after_three_edges ();
    twiline_reset_case #(.CASE(3)) write_from_start ();
    twiline_reset_case #(.CASE(4)) released_on_rise ();

    task automatic add_reset_cases();
        if (!(idle_from_start.finished && after_three_edges.finished
              && write_from_start.finished && released_on_rise.finished))
            fail("a reset case did not finish");
        failures += idle_from_start.failures + after_three_edges.failures
                    + write_from_start.failures + released_on_rise.failures;
        unknown_outputs += idle_from_start.unknown_outputs + after_three_edges.unknown_outputs
                           + write_from_start.unknown_outputs + released_on_rise.unknown_outputs;
    endtask

    initial begin
        seed_value = 7;
        void'($urandom(seed_value));

        // reset without a clock edge
        #(PERIOD / 4);
        rst_n = 1'b0;
        #(3 * PERIOD);

        // reset held across edges, with a request pending
        req = 1'b1;
        write = 1'b1;
        addr = 4'hF;
        wdata = 16'hFFFF;
        #(2 * PERIOD);
        @(negedge clk);
        req = 1'b0;
        rst_n = 1'b1;

        // idle
        wait_cycles(6);
        if (accesses != 0)
            fail("an access started while req was low");

        // single write, single read
        access(1'b1, 4'd15, 16'hA5C3);
        drive(1'b0, 1'b0, 4'd0, 16'd0);
        wait_cycles(6);
        access(1'b0, 4'd15, 16'h0000);
        drive(1'b0, 1'b0, 4'd0, 16'd0);
        wait_cycles(6);

        // back to back, mixed
        min_spacing = 1000;
        last_start = -1;
        for (int i = 0; i < 40; i++)
            access(i[0], 4'(i * 7), 16'($urandom));
        drive(1'b0, 1'b0, 4'd0, 16'd0);
        wait_cycles(6);
        if (min_spacing != 4)
            fail($sformatf("back-to-back accesses started %0d edges apart, expected 4", min_spacing));

        // random requests
        for (int i = 0; i < 400; i++)
            drive(($urandom % 3) != 0, $urandom, $urandom, $urandom);
        drive(1'b0, 1'b0, 4'd0, 16'd0);
        wait_cycles(6);

        // reset in the middle of a read and of a write
        access(1'b0, 4'd3, 16'd0);
        drive(1'b0, 1'b0, 4'd0, 16'd0);
        #(PERIOD / 3);
        rst_n = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(2);
        access(1'b1, 4'd9, 16'h1234);
        drive(1'b0, 1'b0, 4'd0, 16'd0);
        #(PERIOD / 3);
        rst_n = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(6);

        if (accesses < 100)
            fail($sformatf("only %0d accesses were made", accesses));
        if (reads_checked < 20)
            fail($sformatf("only %0d reads returned data", reads_checked));

        add_reset_cases();
        report();
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "twiline_ctrl bench failed");
        $finish;
    end

endmodule
