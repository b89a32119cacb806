// Trim search testbench

`timescale 1ns / 1ps

module sar_bench;

    localparam real CLOCK_NS = 100.0;
    localparam real ANSWER_NS = 250.0;
    localparam real GAIN_BASE = 0.75;
    localparam real GAIN_STEP = 0.0177;
    localparam real ENABLE_TO_READY_NS = 5000.0;
    localparam int TIMEOUT_CYCLES = 400;
    localparam int FILTER_DELAY_CYCLES = 8;
    localparam int PRINTED_FAILURES = 40;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       vddh_ok = 1'b1;
    logic       out_ok = 1'b1;
    wire        cmp;
    logic [4:0] trim;
    logic       half;
    logic       cmp_pd;
    logic       ready;
    logic       limit;

    real    factor = 1.0;
    real    search_factor = 1.0;
    real    current;
    real    enabled_at = 0.0;
    integer failures = 0;
    integer searches = 0;
    integer slowest_ready_ns = 0;
    logic [4:0] held_code;
    logic       held_limit;
    logic       holding = 1'b0;
    string      label = "start";
    real        outside_targets[] = '{-3.0, -0.6, -0.1, 32.0, 32.4, 36.0};

    trim_sar dut (
        .clk(clk), .en(en), .vddh_ok(vddh_ok), .out_ok(out_ok), .cmp(cmp),
        .trim(trim), .half(half), .cmp_pd(cmp_pd), .ready(ready), .limit(limit)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // Zero cell current in units of the reference
    // The cell loses its current whenever either flag is low, so that a flag never falls later
    // than the compression it reports.
    always @* begin
        if (en && vddh_ok && out_ok)
            current = factor * (GAIN_BASE + GAIN_STEP * (trim + 0.5 * half));
        else
            current = 0.0;
    end

    // Comparator with its settling time
    wire above = (current > 1.0);
    wire #(ANSWER_NS) answer = above;
    assign cmp = (en && !cmp_pd) ? answer : 1'b0;

    // Count and print a failed check
    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL at %0t: %s", $realtime, message);
    endtask

    // Name a headroom flag
    function automatic string flag_name(input integer which);
        if (which == 0)
            return "VDDH_OK";
        return "OUT_OK";
    endfunction

    // Judge a code against the factor that held during its search
    function automatic real target_of(input real cell_factor);
        return (1.0 / cell_factor - GAIN_BASE) / GAIN_STEP;
    endfunction

    function automatic bit code_right(input logic [4:0] code, input real cell_factor);
        real target;
        real error;
        target = target_of(cell_factor);
        if (target < 0.0)
            return code == 5'd0;
        if (target >= 32.0)
            return code == 5'd31;
        error = cell_factor * (GAIN_BASE + GAIN_STEP * (code + 0.5)) - 1.0;
        return (error < 0.0 ? -error : error) <= cell_factor * GAIN_STEP / 2.0 * (1.0 + 1e-9);
    endfunction

    // Check the result whenever READY rises
    always @(posedge ready) begin
        #1;
        if ((^trim) === 1'bx || !code_right(trim, search_factor))
            fail($sformatf("%s: READY with code %0d, target %0.3f", label, trim,
                           target_of(search_factor)));
        if (limit !== (trim == 5'd0 || trim == 5'd31))
            fail($sformatf("%s: LIMIT %b at code %0d", label, limit, trim));
        if (half !== 1'b1 || cmp_pd !== 1'b1)
            fail($sformatf("%s: HALF %b and CMP_PD %b at READY", label, half, cmp_pd));
    end

    // Hold the code once the search has completed
    always @(negedge clk) begin
        if (en !== 1'b1 || cmp_pd !== 1'b1) begin
            holding = 1'b0;
        end else if (!holding) begin
            holding = 1'b1;
            held_code = trim;
            held_limit = limit;
        end else if (trim !== held_code || limit !== held_limit) begin
            fail($sformatf("%s: code moved from %0d to %0d after the search completed", label,
                           held_code, trim));
            held_code = trim;
            held_limit = limit;
        end
    end

    // Step by whole clock cycles, then by an offset from the edge
    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    task automatic after_edge(input real offset_ns);
        @(posedge clk);
        #(offset_ns);
    endtask

    // Start a search at the given target
    task automatic enable(input real target, input real offset_ns);
        en = 1'b0;
        cycles(3);
        factor = 1.0 / (GAIN_BASE + GAIN_STEP * target);
        search_factor = factor;
        after_edge(offset_ns);
        en = 1'b1;
        enabled_at = $realtime;
        searches = searches + 1;
    endtask

    // Wait for READY, whose rising edge checks the code found
    task automatic finish();
        integer count;
        count = 0;
        while (ready !== 1'b1 && count < TIMEOUT_CYCLES) begin
            @(posedge clk);
            count = count + 1;
        end
        #2;
        if (ready !== 1'b1)
            fail($sformatf("%s: no READY within %0d cycles", label, TIMEOUT_CYCLES));
    endtask

    // Time an undisturbed search
    task automatic timed_search(input real target, input real offset_ns);
        real ready_ns;
        enable(target, offset_ns);
        finish();
        ready_ns = $realtime - enabled_at;
        if (ready_ns > slowest_ready_ns)
            slowest_ready_ns = $rtoi(ready_ns);
        if (ready_ns > ENABLE_TO_READY_NS)
            fail($sformatf("%s: READY %0.0f ns after EN", label, ready_ns));
    endtask

    // Drop a flag for a while from a given time after EN
    task automatic drop(input bit drop_vddh, input integer start_ns, input integer length_cycles);
        #(start_ns);
        if (drop_vddh) vddh_ok = 1'b0;
        else           out_ok = 1'b0;
        cycles(length_cycles);
        if (drop_vddh) vddh_ok = 1'b1;
        else           out_ok = 1'b1;
    endtask

    // Check that READY stays low for a number of cycles
    task automatic no_ready(input integer count);
        repeat (count) begin
            @(posedge clk);
            #1;
            if (ready !== 1'b0) begin
                fail($sformatf("%s: READY high", label));
                return;
            end
        end
    endtask

    // Check that the outputs keep the completed search's values
    task automatic held(input logic [4:0] code, input logic ready_level, input string step);
        #1;
        if (trim !== code || cmp_pd !== 1'b1 || ready !== ready_level)
            fail($sformatf("%s, %s: code %0d, CMP_PD %b, READY %b, expected code %0d and READY %b",
                           label, step, trim, cmp_pd, ready, code, ready_level));
    endtask

    initial begin
        real        target;
        integer     code;
        integer     point;
        integer     start;
        integer     length;
        integer     which;
        logic [4:0] found;
        logic       found_limit;

        $timeformat(-9, 0, " ns", 0);

        // Sweep every code across one step
        $display("sweep: every code 0 to 31 in 8 points a step, and beyond both ends");
        for (code = 0; code < 32; code = code + 1) begin
            for (point = 0; point < 8; point = point + 1) begin
                label = $sformatf("sweep %0d+%0d/8", code, point);
                timed_search(code + point / 8.0, 7.0 + 11.0 * point);
            end
            if (code % 8 == 7)
                $display("  codes up to %0d done, %0d failures", code, failures);
        end
        foreach (outside_targets[i]) begin
            label = $sformatf("sweep %0.2f", outside_targets[i]);
            timed_search(outside_targets[i], 31.0);
        end
        $display("  slowest READY %0d ns after EN, %0d failures", slowest_ready_ns, failures);

        // Cycle EN during the search and after READY
        $display("enable: EN low for 3 cycles from every cycle of the search, new target each time");
        for (start = 0; start < 48; start = start + 1) begin
            target = 2.3 + (start * 7 % 29);
            label = $sformatf("EN cycled at cycle %0d", start);
            enable(31.0 - target, 23.0);
            cycles(start);
            #(41.0);
            en = 1'b0;
            cycles(3);
            factor = 1.0 / (GAIN_BASE + GAIN_STEP * target);
            search_factor = factor;
            #(17.0);
            en = 1'b1;
            searches = searches + 1;
            finish();
        end
        $display("  %0d failures", failures);

        // Drop either flag at every quarter cycle before READY
        $display("headroom: VDDH_OK or OUT_OK low for 8 or 25 cycles from every 25 ns before READY");
        for (which = 0; which < 2; which = which + 1) begin
            for (length = 8; length <= 25; length = length + 17) begin
                for (start = 0; start < 4800; start = start + 25) begin
                    point = start / 25;
                    target = 0.6 + (point * 13 % 31) + (point % 8) / 8.0;
                    label = $sformatf("%s low for %0d cycles from %0d ns after EN",
                                      flag_name(which), length, start);
                    enable(target, 29.0);
                    drop(which == 0, start, length);
                    finish();
                end
            end
            $display("  %s done, %0d failures", flag_name(which), failures);
        end

        // Let VDDH arrive late and never
        $display("late VDDH: VDDH_OK rising 5 us and 20 us after EN, and never");
        for (length = 50; length <= 200; length = length + 150) begin
            label = $sformatf("VDDH_OK after %0d cycles", length);
            vddh_ok = 1'b0;
            enable(11.4, 37.0);
            no_ready(length);
            #(23.0);
            vddh_ok = 1'b1;
            finish();
        end
        label = "VDDH_OK never high";
        vddh_ok = 1'b0;
        enable(40.0, 37.0);
        no_ready(TIMEOUT_CYCLES);
        if (limit !== 1'b0 || cmp_pd !== 1'b0)
            fail($sformatf("%s: search completed", label));
        vddh_ok = 1'b1;
        $display("  %0d failures", failures);

        // Hold the code after READY through flag drops and a lost reference
        $display("hold: flags dropping after READY, the reference gone, then an EN cycle");
        for (start = 0; start < 12; start = start + 1) begin
            target = 1.4 + start * 2.7;
            label = $sformatf("hold %0d", start);
            enable(target, 19.0);
            finish();
            found = trim;
            found_limit = limit;
            cycles(start);
            #(37.0);
            factor = (start % 2) ? 0.5 : 2.0;

            // drop VDDH_OK and let READY follow its filtered value
            vddh_ok = 1'b0;
            cycles(FILTER_DELAY_CYCLES);
            held(found, 1'b0, "VDDH_OK low");
            cycles(20);
            held(found, 1'b0, "VDDH_OK still low");
            #(11.0);
            vddh_ok = 1'b1;
            cycles(FILTER_DELAY_CYCLES);
            held(found, 1'b1, "VDDH_OK back");

            // drop VDDH_OK for less than the filter
            vddh_ok = 1'b0;
            cycles(2);
            vddh_ok = 1'b1;
            repeat (FILTER_DELAY_CYCLES) begin
                @(posedge clk);
                held(found, 1'b1, "VDDH_OK glitch");
            end

            // drop OUT_OK, which the data path toggles once READY is high
            out_ok = 1'b0;
            repeat (30) begin
                @(posedge clk);
                held(found, 1'b1, "OUT_OK low");
            end
            out_ok = 1'b1;
            cycles(100);
            held(found, 1'b1, "after 100 cycles");
            if (limit !== found_limit)
                fail($sformatf("%s: LIMIT moved", label));

            // restart only on an EN cycle
            label = $sformatf("hold %0d, EN cycled", start);
            enable(31.0 - target, 47.0);
            finish();
        end
        $display("  %0d failures", failures);

        $display("%0d searches", searches);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #(1.0e8);
        $fatal(1, "sar_bench hung at %0t", $realtime);
    end

endmodule
