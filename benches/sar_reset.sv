// Trim search reset test

`timescale 1ns / 1ps

module sar_reset;

    localparam int POWER_UPS = 100;

    integer unknown_outputs = 0;
    integer samples = 0;
    integer readies = 0;
    integer finished = 0;

    // Power up each search from unknown and from random states
    for (genvar index = 0; index < POWER_UPS; index++) begin : unknown_start
        reset_case #(.SEED(1000 + index), .RANDOM_START(0)) power_up ();
    end
    for (genvar index = 0; index < POWER_UPS; index++) begin : random_start
        reset_case #(.SEED(2000 + index), .RANDOM_START(1)) power_up ();
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("reset test: %0d power-ups from unknown states and %0d from random states,",
                 POWER_UPS, POWER_UPS);
        $display("  three EN cycles each");
        wait (finished == 2 * POWER_UPS);
        $display("%0d samples, READY rose %0d times", samples, readies);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Report progress
    initial begin
        forever begin
            #(1.0e4);
            $display("  %0t: %0d of %0d power-ups done, %0d unknown", $realtime, finished,
                     2 * POWER_UPS, unknown_outputs);
        end
    end

    // Stop a run that hangs
    initial begin
        #(1.0e6);
        $fatal(1, "sar_reset hung at %0t with %0d of %0d power-ups done", $realtime, finished, 2 * POWER_UPS);
    end

endmodule

module reset_case #(
    parameter int SEED = 1,
    parameter bit RANDOM_START = 0
);

    localparam real CLOCK_NS = 100.0;
    localparam int SEARCH_CYCLES = 80;
    localparam int PRINTED_UNKNOWNS = 5;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       en = 1'bx;
    logic       vddh_ok = 1'bx;
    logic       out_ok = 1'bx;
    logic       cmp = 1'bx;
    logic [4:0] trim;
    logic       half;
    logic       cmp_pd;
    logic       ready;
    logic       limit;

    logic   checking = 1'b0;
    integer unknown_here = 0;
    integer seed = SEED;

    trim_sar dut (
        .clk(clk), .en(en), .vddh_ok(vddh_ok), .out_ok(out_ok), .cmp(cmp),
        .trim(trim), .half(half), .cmp_pd(cmp_pd), .ready(ready), .limit(limit)
    );

    // Run the clock only while asked to
    always begin
        #(CLOCK_NS / 2);
        if (clock_on) clk = ~clk;
    end

    // Answer at random while the comparator is on
    always @(negedge clk) begin
        if (en === 1'b1)
            cmp = $urandom(seed) % 2;
    end

    // Sample the outputs at every clock edge and every change
    task automatic sample(input string event_name);
        if (!checking)
            return;
        sar_reset.samples = sar_reset.samples + 1;
        // Reduce the outputs to one bit, because Icarus reads $isunknown of a concatenation wrongly
        if ((^{trim, half, cmp_pd, ready, limit}) === 1'bx) begin
            sar_reset.unknown_outputs = sar_reset.unknown_outputs + 1;
            unknown_here = unknown_here + 1;
            if (unknown_here <= PRINTED_UNKNOWNS)
                $display("UNKNOWN at %0t in %m, %s: EN %b TRIM %b HALF %b CMP_PD %b READY %b LIMIT %b",
                         $realtime, event_name, en, trim, half, cmp_pd, ready, limit);
        end
    endtask

    always @(posedge clk) sample("rising clock");
    always @(negedge clk) sample("falling clock");
    always @(trim or half or cmp_pd or ready or limit) begin
        #0;
        sample("output change");
    end
    always @(posedge ready) sar_reset.readies = sar_reset.readies + 1;

    // Load every flop with a random value
    // Icarus has no random start state of its own, so each register is written once from here
    // before the logic runs. The state register is an enumeration and takes its value by steps.
    task automatic scramble();
        dut.reset_sync = $urandom(seed);
        dut.cmp_sample = $urandom(seed);
        dut.state = dut.state.first();
        dut.state = dut.state.next($urandom(seed) % 4);
        dut.wait_count = $urandom(seed);
        dut.phase = $urandom(seed);
        dut.bit_index = $urandom(seed);
        dut.code = $urandom(seed);
        dut.dropped = $urandom(seed);
        dut.vddh_filter.sync = $urandom(seed);
        dut.vddh_filter.count = $urandom(seed);
        dut.vddh_filter.filtered = $urandom(seed);
        dut.out_filter.sync = $urandom(seed);
        dut.out_filter.count = $urandom(seed);
        dut.out_filter.filtered = $urandom(seed);
    endtask

    // Hold EN low with the inputs undriven, the clock running or stopped
    task automatic enable_low(input integer low_cycles);
        #($urandom(seed) % 97 + 1);
        en = 1'b0;
        #1;
        checking = 1'b1;
        vddh_ok = 1'bx;
        out_ok = 1'bx;
        cmp = 1'bx;
        clock_on = $urandom(seed) % 2;
        #(CLOCK_NS * low_cycles + $urandom(seed) % 97);
        clock_on = 1'b1;
        #(CLOCK_NS * (2 + $urandom(seed) % 3));
    endtask

    // Raise EN off the clock edges and run a search with the flags toggling now and then
    task automatic enable_high(input integer toggle_cycles);
        @(posedge clk);
        #($urandom(seed) % 49 + 1);
        en = 1'b1;
        vddh_ok = 1'b1;
        out_ok = 1'b1;
        cmp = 1'b0;
        repeat (toggle_cycles) begin
            @(posedge clk);
            #($urandom(seed) % 97 + 1);
            if ($urandom(seed) % 16 == 0) vddh_ok = !vddh_ok;
            if ($urandom(seed) % 16 == 0) out_ok = !out_ok;
        end
        vddh_ok = 1'b1;
        out_ok = 1'b1;
        repeat (SEARCH_CYCLES) @(posedge clk);
    endtask

    initial begin
        integer cycle;

        // power up with EN undefined and the clock stopped or running
        if (RANDOM_START)
            scramble();
        clock_on = $urandom(seed) % 2;
        #(CLOCK_NS * ($urandom(seed) % 5) + 1);

        // cycle EN three times through a search
        for (cycle = 0; cycle < 3; cycle = cycle + 1) begin
            enable_low(1 + $urandom(seed) % 20);
            enable_high($urandom(seed) % 40);
        end
        checking = 1'b0;
        sar_reset.finished = sar_reset.finished + 1;
    end

endmodule
