// clock_ok counter testbench

`timescale 1ns / 1ps

module clock_ok_counter_tb;

    localparam realtime PERIOD = 30518.0;
    localparam realtime HALF = PERIOD / 2;
    localparam int unsigned TARGET = 1024;
    localparam realtime WATCHDOG = 1.0e9;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic amp_ok = 1'b0;
    wire clock_ok;

    clock_ok_counter dut (
        .clk(clk),
        .rst_n(rst_n),
        .amp_ok(amp_ok),
        .clock_ok(clock_ok)
    );

    int seed = 32768;
    int failures = 0;
    int checks = 0;
    int reset_unknowns = 0;
    int cases = 0;
    bit checking = 1'b0;
    string case_name = "power_up";

    // Reference model

    // Rising edges since reset, and the one that first sampled amp_ok high (0 while none)
    int edges_since_reset = 0;
    int first_high_edge = 0;
    realtime last_stimulus = -1.0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges_since_reset = 0;
            first_high_edge = 0;
        end else begin
            if ($realtime == last_stimulus)
                fail("stimulus changed on a rising clk edge, so the sampled value is undefined");
            edges_since_reset++;
            if (first_high_edge == 0 && amp_ok === 1'b1)
                first_high_edge = edges_since_reset;
        end
    end

    // Two synchroniser edges follow the sampling edge, and the count starts on the next one
    function automatic int counted_edges();
        int counted;
        if (first_high_edge == 0)
            return 0;
        counted = edges_since_reset - first_high_edge - 1;
        if (counted < 0)
            return 0;
        return counted > TARGET ? TARGET : counted;
    endfunction

    function automatic logic expected_clock_ok();
        return counted_edges() >= TARGET;
    endfunction

    // Checks

    task automatic fail(string message);
        failures++;
        if (failures <= 20)
            $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1000.0, message);
    endtask

    task automatic check(string where);
        checks++;
        if (clock_ok !== expected_clock_ok())
            fail($sformatf("%s: clock_ok is %b, model gives %b after %0d counted edges",
                           where, clock_ok, expected_clock_ok(), counted_edges()));
    endtask

    task automatic expect_state(int counted, logic level);
        checks++;
        if (counted_edges() != counted || clock_ok !== level)
            fail($sformatf("end of case: %0d counted edges with clock_ok %b, expected %0d with %b",
                           counted_edges(), clock_ok, counted, level));
    endtask

    // The gate run lists the outputs of its own flip-flops, since synthesis may rename or invert them
`ifdef GATE_STATE
`include "gate_state.svh"
`else
`define STATE_BITS {dut.amp_meta, dut.armed, dut.lfsr, dut.done}
`endif

    function automatic int unknown_bits();
        return $countbits({`STATE_BITS, clock_ok}, 1'bx, 1'bz);
    endfunction

    task automatic count_unknowns(string where);
        int unknown;
        unknown = unknown_bits();
        reset_unknowns += unknown;
        if (unknown != 0)
            $display("UNKNOWN %s at %0.3f us: %0d flop or output bits after rst_n was %s",
                     case_name, $realtime / 1000.0, unknown, where);
    endtask

    // Compare with the model between rising edges
    always @(negedge clk)
        if (checking)
            check("cycle");

    // Stimulus

    function automatic realtime random_time(realtime low, realtime high);
        int unsigned draw;
        draw = $unsigned($random(seed)) % 1000000;
        return low + (high - low) * draw / 1.0e6;
    endfunction

    task automatic pause(realtime low, realtime high);
        #(random_time(low, high));
    endtask

    // Step just past the next rising edge, once the model and the counter have settled
    task automatic next_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic run_edges(int count);
        repeat (count)
            next_edge();
    endtask

    task automatic run_until(int counted);
        while (counted_edges() < counted)
            next_edge();
    endtask

    task automatic set_amp_ok(logic level);
        amp_ok = level;
        last_stimulus = $realtime;
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        last_stimulus = $realtime;
        #1;
        count_unknowns("asserted");
        check("reset asserted");
    endtask

    task automatic release_reset();
        rst_n = 1'b1;
        last_stimulus = $realtime;
        #1;
        count_unknowns("released");
        check("reset released");
    endtask

    // clock_ok low after 1,023 counted edges, high after 1,024
    task automatic expect_boundary();
        run_until(TARGET - 1);
        expect_state(TARGET - 1, 1'b0);
        next_edge();
        expect_state(TARGET, 1'b1);
    endtask

    // reset with clk running, then raise amp_ok
    task automatic reset_and_start();
        pause(100.0, PERIOD - 100.0);
        assert_reset();
        pause(2000.0, 10000.0);
        release_reset();
        pause(100.0, PERIOD - 100.0);
        set_amp_ok(1'b1);
    endtask

    task automatic start_case(string name);
        case_name = name;
        cases++;
        $display("case %s: starts at %0.3f ms", name, $realtime / 1.0e6);
    endtask

    task automatic end_case();
        string sampled;
        if (first_high_edge == 0)
            sampled = "amp_ok not sampled high";
        else
            sampled = $sformatf("amp_ok first sampled high on edge %0d", first_high_edge);
        $display("case %s: done, %0d edges since reset, %s, %0d counted, clock_ok %b, failures so far %0d",
                 case_name, edges_since_reset, sampled, counted_edges(), clock_ok, failures);
    endtask

    // Free-running clk from an odd phase
    initial begin
        #(7321.25);
        forever begin
            clk = 1'b1;
            #(HALF);
            clk = 1'b0;
            #(HALF);
        end
    end

    // Cases

    initial begin
        // Power up with every flop unknown, then reset
        start_case("power_up");
        pause(1000.0, 2000.0);
        $display("case power_up: %0d flop or output bits unknown before reset", unknown_bits());
        assert_reset();
        checking = 1'b1;
        run_edges(2);
        pause(100.0, PERIOD - 100.0);
        release_reset();
        run_edges(3);
        expect_state(0, 1'b0);
        end_case();

        // Stop one edge short of the count, then give the last edge
        start_case("count_1023");
        pause(100.0, PERIOD - 100.0);
        set_amp_ok(1'b1);
        run_until(TARGET - 1);
        pause(100.0, HALF);
        expect_state(TARGET - 1, 1'b0);
        end_case();

        start_case("count_1024");
        next_edge();
        expect_state(TARGET, 1'b1);

        // Hold clock_ok past the wrap of an 11-bit count
        run_edges(1100);
        expect_state(TARGET, 1'b1);
        end_case();

        // Reset while clock_ok is high
        start_case("reset_after_clock_ok");
        pause(100.0, PERIOD - 100.0);
        assert_reset();
        pause(100.0, PERIOD - 100.0);
        set_amp_ok(1'b0);
        run_edges(2);
        pause(100.0, PERIOD - 100.0);
        release_reset();
        run_edges(2);
        expect_state(0, 1'b0);
        end_case();

        // Glitches between rising edges must not arm the counter
        start_case("chatter");
        repeat (6) begin
            next_edge();
            pause(100.0, 10000.0);
            set_amp_ok(1'b1);
            pause(200.0, 8000.0);
            set_amp_ok(1'b0);
        end
        run_edges(200);
        expect_state(0, 1'b0);

        // Toggle amp_ok at random, then let it settle high
        repeat (24) begin
            pause(1000.0, 3.0 * PERIOD);
            set_amp_ok(!amp_ok);
        end
        pause(1000.0, PERIOD);
        set_amp_ok(1'b1);
        run_until(TARGET);
        expect_state(TARGET, 1'b1);
        end_case();

        // amp_ok falls once it was held
        start_case("amp_ok_falls");
        reset_and_start();
        run_until(300);
        pause(100.0, PERIOD - 100.0);
        set_amp_ok(1'b0);
        expect_boundary();
        end_case();

        // Reset halfway through a count with clk running, then count again
        start_case("reset_mid_count");
        reset_and_start();
        run_until(600);
        pause(100.0, PERIOD - 100.0);
        assert_reset();
        expect_state(0, 1'b0);
        pause(PERIOD + 100.0, 4.0 * PERIOD);
        release_reset();
        expect_boundary();
        end_case();

        // Release rst_n 2 ns before a rising edge, which must count as the first one
        start_case("release_before_edge");
        pause(100.0, PERIOD - 100.0);
        assert_reset();
        run_edges(2);
        #(PERIOD - 3.0);
        release_reset();
        next_edge();
        checks++;
        if (edges_since_reset != 1 || first_high_edge != 1)
            fail("the release did not land 2 ns before a rising edge");
        expect_boundary();
        end_case();

        // Release rst_n 2 ns after a rising edge, which must not count
        start_case("release_after_edge");
        pause(100.0, PERIOD - 100.0);
        assert_reset();
        run_edges(2);
        #(1.0);
        release_reset();
        checks++;
        if (edges_since_reset != 0)
            fail("the release did not land 2 ns after a rising edge");
        expect_boundary();
        end_case();

        // A second run after reset, with amp_ok low for a while
        start_case("second_run");
        pause(100.0, PERIOD - 100.0);
        assert_reset();
        set_amp_ok(1'b0);
        pause(2000.0, 10000.0);
        release_reset();
        run_edges(100);
        expect_state(0, 1'b0);
        pause(100.0, PERIOD - 100.0);
        set_amp_ok(1'b1);
        expect_boundary();
        end_case();

        $display("summary: %0d cases, %0d checks, %0d failures, %0d reset unknowns",
                 cases, checks, failures, reset_unknowns);
        $finish;
    end

    // Stop a run that never ends
    initial begin
        #(WATCHDOG);
        $display("FAIL watchdog: the run passed %0.0f ms", WATCHDOG / 1.0e6);
        $fatal(1);
    end

endmodule
