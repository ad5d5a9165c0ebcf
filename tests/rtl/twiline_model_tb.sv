// =============================================================================
// twiline_model_tb.sv  Controller driving the real-number macro model
// =============================================================================

`timescale 1ps / 1ps

module twiline_model_tb;

    localparam int PERIOD        = 2500;
    localparam int SAMPLE        = 200;
    localparam int READY_CYCLES  = 8;
    localparam int RESULT_CYCLES = 8;
    localparam int MAX_CYCLES    = 12000;
    localparam int MAX_LINES     = 20;
    localparam int RANDOM_OPS    = 400;
    localparam int RECOVERY_OPS  = 150;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        req = 1'b0;
    logic        write = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] wdata = 16'd0;

    logic        ready;
    logic [15:0] rdata;
    logic        rdata_valid;
    logic [15:0] sa_out;
    logic        pre_n;
    logic        wl_en;
    logic        we;
    logic        lo;
    logic        sae;
    logic [3:0]  row_addr;
    logic [15:0] din;

    twiline_ctrl ctrl (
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

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Figures and reporting
    // -------------------------------------------------------------------------

    int failures        = 0;
    int unknown_outputs = 0;
    int accesses        = 0;
    int reads_checked   = 0;
    int resets          = 0;
    int landed_writes   = 0;
    int lines_printed   = 0;
    int cycles          = 0;

    task automatic note(input string line);
        lines_printed++;
        if (lines_printed <= MAX_LINES)
            $display("%s", line);
        else if (lines_printed == MAX_LINES + 1)
            $display("further failures are counted but not printed");
    endtask

    task automatic fail(input string what);
        failures++;
        note($sformatf("FAIL at %t: %s", $time, what));
    endtask

    task automatic report();
        $display("model: %0d reads, %0d writes, %0d weak reads, worst access %.3f ns",
                 macro.reads, macro.writes, macro.weak_reads, macro.worst_access_ns);
        $display("resets = %0d", resets);
        $display("accesses = %0d", accesses);
        $display("reads_checked = %0d", reads_checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    endtask

    // Watchdog on the cycle count, so that a stuck handshake ends the run
    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            fail($sformatf("watchdog, the run passed %0d cycles", MAX_CYCLES));
            report();
            $fatal(1, "twiline_model bench stopped by its watchdog");
        end
    end

    // -------------------------------------------------------------------------
    // Scoreboard
    // -------------------------------------------------------------------------

    logic [15:0] expected [16];
    bit          known [16];

    // reads taken and not yet returned, oldest first
    logic [3:0]  read_address [$];
    logic [15:0] read_value [$];
    bit          read_known [$];
    int          read_cycle [$];

    bit          in_flight = 1'b0;
    bit          flight_write;
    logic [3:0]  flight_address;
    int          flight_edges;

    initial
        for (int word = 0; word < 16; word++)
            known[word] = 1'b0;

    // The controller takes a request on the rising edge where req and ready
    // are both high. The access ends three rising edges later.
    task automatic drop_read();
        void'(read_address.pop_front());
        void'(read_value.pop_front());
        void'(read_known.pop_front());
        void'(read_cycle.pop_front());
    endtask

    always @(posedge clk) begin
        if (rst_n) begin
            if (in_flight) begin
                flight_edges++;
                if (flight_edges == 3) begin
                    in_flight = 1'b0;
                    if (flight_write)
                        landed_writes++;
                end
            end

            if (read_cycle.size() > 0 && cycles - read_cycle[0] > RESULT_CYCLES) begin
                fail($sformatf("no rdata_valid within %0d cycles for the read of word %0d",
                               RESULT_CYCLES, read_address[0]));
                drop_read();
            end

            if (req === 1'b1 && ready === 1'b1) begin
                accesses++;
                if (in_flight)
                    fail("a request was taken while an access was in flight");
                in_flight      = 1'b1;
                flight_write   = write;
                flight_address = addr;
                flight_edges   = 0;
                if (write) begin
                    expected[addr] = wdata;
                    known[addr]    = 1'b1;
                end else begin
                    read_address.push_back(addr);
                    read_value.push_back(expected[addr]);
                    read_known.push_back(known[addr]);
                    read_cycle.push_back(cycles);
                end
            end
        end
    end

    // A write cut before edge 3 leaves its word unknown. Its lo has already
    // fallen after edge 2, so the model then counts it as written.
    always @(negedge rst_n) begin
        if (in_flight && flight_write) begin
            known[flight_address] = 1'b0;
            if (flight_edges >= 2)
                landed_writes++;
        end
        in_flight = 1'b0;
        read_address.delete();
        read_value.delete();
        read_known.delete();
        read_cycle.delete();
    end

    always @(negedge clk) begin
        if (rst_n && rdata_valid === 1'b1) begin
            if (read_cycle.size() == 0) begin
                fail("rdata_valid without a read");
            end else begin
                if (read_known[0]) begin
                    reads_checked++;
                    if (rdata !== read_value[0])
                        fail($sformatf("word %0d read as %h, expected %h",
                                       read_address[0], rdata, read_value[0]));
                end
                drop_read();
            end
        end
    end

    // -------------------------------------------------------------------------
    // Protocol monitors
    // -------------------------------------------------------------------------

    // Out of reset, address and data change only while the wordline is off.
    // A reset clears them at once, and the decoder's latches hold the row.
    bit reset_started = 1'b0;

    always @(row_addr or din) begin
        if (reset_started && rst_n && (wl_en !== 1'b0 || we !== 1'b0))
            fail("row_addr or din changed while wl_en or we was high");
    end

    // -------------------------------------------------------------------------
    // Reset test
    // -------------------------------------------------------------------------

    task automatic count_unknown(input string name, input bit unknown, input string value);
        if (unknown) begin
            unknown_outputs++;
            note($sformatf("UNKNOWN at %t: %s is %s", $time, name, value));
        end
    endtask

    task automatic check_unknown();
        count_unknown("ready", $isunknown(ready), $sformatf("%b", ready));
        count_unknown("rdata", $isunknown(rdata), $sformatf("%h", rdata));
        count_unknown("rdata_valid", $isunknown(rdata_valid), $sformatf("%b", rdata_valid));
        count_unknown("pre_n", $isunknown(pre_n), $sformatf("%b", pre_n));
        count_unknown("wl_en", $isunknown(wl_en), $sformatf("%b", wl_en));
        count_unknown("we", $isunknown(we), $sformatf("%b", we));
        count_unknown("lo", $isunknown(lo), $sformatf("%b", lo));
        count_unknown("sae", $isunknown(sae), $sformatf("%b", sae));
        count_unknown("row_addr", $isunknown(row_addr), $sformatf("%h", row_addr));
        count_unknown("din", $isunknown(din), $sformatf("%h", din));
    endtask

    always @(negedge rst_n) begin
        reset_started = 1'b1;
        #1;
        check_unknown();
    end

    always @(clk) begin
        if (reset_started) begin
            #(SAMPLE);
            check_unknown();
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    integer seed = 7;

    twiline_reset_case #(.WITH_MODEL(1'b1), .CASE(1)) idle_from_start ();
    twiline_reset_case #(.WITH_MODEL(1'b1), .CASE(2)) after_three_edges ();
    twiline_reset_case #(.WITH_MODEL(1'b1), .CASE(3)) write_from_start ();
    twiline_reset_case #(.WITH_MODEL(1'b1), .CASE(4)) released_on_rise ();

    task automatic add_reset_cases();
        if (!(idle_from_start.finished && after_three_edges.finished
              && write_from_start.finished && released_on_rise.finished))
            fail("a reset case did not finish");
        failures += idle_from_start.failures + after_three_edges.failures
                    + write_from_start.failures + released_on_rise.failures;
        unknown_outputs += idle_from_start.unknown_outputs + after_three_edges.unknown_outputs
                           + write_from_start.unknown_outputs + released_on_rise.unknown_outputs;
    endtask

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // Present a request at a falling edge and hold it until the rising edge
    // that takes it. req stays high for a back-to-back request.
    task automatic request(input bit is_write, input logic [3:0] address, input logic [15:0] data);
        int waited;

        @(negedge clk);
        req   = 1'b1;
        write = is_write;
        addr  = address;
        wdata = data;

        waited = 0;
        while (ready !== 1'b1 && waited < READY_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        if (ready !== 1'b1) begin
            fail($sformatf("ready stayed low for %0d cycles", READY_CYCLES));
            req = 1'b0;
            return;
        end

        @(posedge clk);
    endtask

    task automatic idle(input int count);
        @(negedge clk);
        req = 1'b0;
        repeat (count)
            @(negedge clk);
    endtask

    // Random write, or random read of a written word
    task automatic random_access();
        int start;
        int address;

        start   = draw(16);
        address = -1;
        for (int step = 0; step < 16 && address < 0; step++)
            if (known[(start + step) % 16])
                address = (start + step) % 16;

        if (address < 0 || draw(2) == 0)
            request(1'b1, 4'(draw(16)), 16'(draw(65536)));
        else
            request(1'b0, 4'(address), 16'(draw(65536)));
    endtask

    task automatic random_traffic(input int count);
        for (int i = 0; i < count; i++) begin
            random_access();
            if (draw(2) == 0)
                idle(draw(3));
        end
        idle(2);
    endtask

    task automatic read_all_known();
        for (int word = 0; word < 16; word++)
            if (known[word])
                request(1'b0, 4'(word), 16'd0);
        idle(2);
    endtask

    task automatic write_unknown();
        for (int word = 0; word < 16; word++)
            if (!known[word])
                request(1'b1, 4'(word), 16'(draw(65536)));
        idle(2);
    endtask

    // rst_n is held across one rising and the following falling edge, and is
    // released on a falling edge to keep it clear of the rising edge.
    task automatic pulse_reset();
        rst_n = 1'b0;
        req   = 1'b0;
        repeat (2)
            @(negedge clk);
        rst_n = 1'b1;
        resets++;
    endtask

    // Reset a third of a cycle after the given rising edge of an access
    task automatic reset_during(input bit is_write, input int after_edges);
        request(is_write, 4'(draw(16)), 16'(draw(65536)));
        repeat (after_edges)
            @(posedge clk);
        #(PERIOD / 3);
        pulse_reset();
        idle(1);
        read_all_known();
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // power-on reset
        #(PERIOD / 4);
        pulse_reset();
        idle(4);

        // every word written, then read back to back
        for (int word = 0; word < 16; word++)
            request(1'b1, 4'(word), 16'(draw(65536)));
        read_all_known();

        // random reads and writes, back to back and with gaps
        random_traffic(RANDOM_OPS);

        // resets during writes and reads, at each edge of the access
        for (int after_edges = 0; after_edges < 3; after_edges++) begin
            reset_during(1'b1, after_edges);
            reset_during(1'b0, after_edges);
        end
        idle(3);
        pulse_reset();
        idle(1);
        read_all_known();

        // recovery
        random_traffic(RECOVERY_OPS);
        write_unknown();
        read_all_known();
        idle(4);

        if (macro.writes != landed_writes)
            fail($sformatf("the model took %0d writes, expected %0d", macro.writes, landed_writes));
        add_reset_cases();
        if (accesses < 500)
            fail($sformatf("only %0d accesses were made", accesses));
        if (reads_checked < 200)
            fail($sformatf("only %0d reads were checked", reads_checked));

        // Failures are figures for the sign-off rows, so a finished run ends
        // normally whatever it found.
        report();
        $finish;
    end

endmodule
