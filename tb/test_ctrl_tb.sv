`timescale 1ns / 1ps

module test_ctrl_tb;

    localparam real TCK_NS      = 10.0;
    localparam real CODE_V      = 0.9;
    localparam real VREF_V      = 0.5;
    localparam real TRIP_V      = 0.50066;
    localparam real DEAD_ZONE_V = 6.61e-3;
    localparam real RING_NS     = 3.456;
    localparam real BAND_V      = 30e-3;

    // test pin ramp, under the 0.5 mV a TCK period that the readout allows
    localparam real RAMP_V_PER_NS = 0.4e-3 / TCK_NS;

    // a strobe sees a detector decision about two TCK periods after it
    localparam real LATENCY_NS = 2 * TCK_NS;

    // mode words, LSB first on TDI
    localparam logic [4:0] NORMAL     = 5'b00000;
    localparam logic [4:0] LOOP_OPEN  = 5'b00001;
    localparam logic [4:0] FORCE_PUSH = 5'b00010;
    localparam logic [4:0] TEST_IN    = 5'b00100;
    localparam logic [4:0] TAP_OUT    = 5'b01000;
    localparam logic [4:0] READ_SEL   = 5'b10000;

    logic tck = 1'b0;
    logic tdi = 1'b0;
    logic ten = 1'b0;
    logic trst_n = 1'b1;
    logic q1, q2, tdo;
    logic loop_open, force_push, test_in, tap_out;
    logic push_on, pull_on;
    real  vout, vtap, vcmp, atest;

    real  atest_drive = VREF_V;
    logic atest_driven = 1'b1;
    logic ramping = 1'b0;
    real  ramp_from, ramp_rate, ramp_start;

    int failures = 0;

    test_ctrl dut (
        .tck, .tdi, .ten, .trst_n, .q1, .q2, .tdo,
        .loop_open, .force_push, .test_in, .tap_out
    );

    core_model #(
        .CODE_V(CODE_V), .VREF_V(VREF_V), .TRIP_V(TRIP_V),
        .DEAD_ZONE_V(DEAD_ZONE_V), .RING_NS(RING_NS)
    ) core (
        .loop_open, .force_push, .test_in, .tap_out,
        .atest_drive, .atest_driven,
        .q1, .q2, .push_on, .pull_on, .vout, .vtap, .vcmp, .atest
    );

    always #(TCK_NS / 2) tck = ~tck;

    always #0.1
        if (ramping)
            atest_drive = ramp_value();

    function automatic real ramp_value;
        return ramp_from + ramp_rate * ($realtime - ramp_start);
    endfunction

    // expected state, kept from what the tester did
    logic [4:0] expected_mode = NORMAL;
    logic [4:0] pending_mode;
    logic       load_pending = 1'b0;
    logic [1:0] q1_seen, q2_seen;
    int         stable_edges = 0;

    always @(posedge tck or negedge trst_n)
        if (!trst_n) begin
            expected_mode <= NORMAL;
            load_pending  <= 1'b0;
            stable_edges  <= 0;
        end else if (load_pending) begin
            expected_mode <= pending_mode;
            load_pending  <= 1'b0;
            stable_edges  <= 0;
        end else begin
            stable_edges <= stable_edges + 1;
        end

    always @(posedge tck) begin
        q1_seen <= {q1_seen[0], q1};
        q2_seen <= {q2_seen[0], q2};
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            if (failures <= 50)
                $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // mode lines as the register's table defines them
    function automatic logic [3:0] lines_of(input logic [4:0] mode);
        logic open_loop, push_held, route_in, route_out;
        route_in  = mode[2];
        route_out = mode[3] & ~mode[2];
        open_loop = mode[0] | mode[2] | mode[3];
        push_held = mode[1];
        return {open_loop, push_held, route_in, route_out};
    endfunction

    // tester strobe, on every falling edge before the inputs move
    // With TEN low, TDO must show the selected bit of the rising edge before
    // the last, once two edges have passed since a load or a reset.
    task automatic strobe;
        logic expected_tdo;

        check({loop_open, force_push, test_in, tap_out} === lines_of(expected_mode),
              $sformatf("mode lines %b%b%b%b against %b for mode %b",
                        loop_open, force_push, test_in, tap_out,
                        lines_of(expected_mode), expected_mode));

        if (trst_n && !ten && stable_edges >= 2) begin
            expected_tdo = expected_mode[4] ? q2_seen[1] : q1_seen[1];
            check(tdo === expected_tdo,
                  $sformatf("TDO %b against %b (%s) in mode %b", tdo, expected_tdo,
                            expected_mode[4] ? "Q2" : "Q1", expected_mode));
        end
    endtask

    task automatic cycle;
        @(negedge tck);
        strobe;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count)
            cycle;
    endtask

    // TEN high for as many rising edges as bits are given, LSB first
    // From the fifth edge on, TDO shows the bit shifted five edges before. The
    // mode latch takes the register on the first rising edge after TEN falls.
    task automatic pulse_ten(input logic [7:0] bits, input int edges,
                             input logic [4:0] register, input string name);
        for (int i = 0; i < edges; i++) begin
            cycle;
            if (i >= 5)
                check(tdo === bits[i - 5],
                      $sformatf("%s: TDO %b after %0d edges, against bit %0d", name, tdo, i, i - 5));
            ten = 1'b1;
            tdi = bits[i];
        end
        cycle;
        check(tdo === register[0],
              $sformatf("%s: TDO %b after %0d edges, against %b", name, tdo, edges, register[0]));
        ten = 1'b0;
        tdi = 1'b0;
        pending_mode = register;
        load_pending = 1'b1;
    endtask

    task automatic load(input logic [4:0] mode);
        pulse_ten(mode, 5, mode, $sformatf("load of %b", mode));
        wait_cycles(3);
    endtask

    // model activity over a number of TCK periods
    task automatic run_window(input int count, output int periods, output int pushes,
                              output int pulls, output real low, output real high);
        int periods_before, pushes_before, pulls_before;

        periods_before = core.ring_periods;
        pushes_before  = core.push_periods;
        pulls_before   = core.pull_periods;
        low  = vout;
        high = vout;
        repeat (count) begin
            cycle;
            if (vout < low)
                low = vout;
            if (vout > high)
                high = vout;
        end
        periods = core.ring_periods - periods_before;
        pushes  = core.push_periods - pushes_before;
        pulls   = core.pull_periods - pulls_before;
    endtask

    // tester ramp on ATEST, watching TDO at each strobe
    // Returns the ATEST level at the first strobe that shows TDO moved off its
    // starting level, less the readout latency.
    task automatic ramp_for_edge(input real from_v, input real to_v, input string name,
                                 input real expected_v, output real read_v);
        logic start_level;
        real  seen_v, lag_ns;
        int   steps;
        bit   found;

        atest_driven = 1'b1;
        atest_drive  = from_v;
        wait_cycles(4);
        start_level = tdo;
        check(start_level === (from_v < expected_v),
              $sformatf("%s: TDO %b at the start of the ramp from %0.2f mV",
                        name, start_level, from_v * 1e3));

        ramp_from  = from_v;
        ramp_rate  = (to_v > from_v) ? RAMP_V_PER_NS : -RAMP_V_PER_NS;
        ramp_start = $realtime;
        ramping    = 1'b1;
        steps  = $rtoi((to_v - from_v) / (ramp_rate * TCK_NS));
        found  = 1'b0;
        seen_v = 0.0;
        read_v = 0.0;
        for (int i = 0; i < steps && !found; i++) begin
            cycle;
            if (tdo !== start_level) begin
                found  = 1'b1;
                seen_v = ramp_value();
                read_v = seen_v - ramp_rate * LATENCY_NS;
            end
        end
        ramping = 1'b0;

        check(found, $sformatf("%s: no TDO edge between %0.2f and %0.2f mV",
                               name, from_v * 1e3, to_v * 1e3));
        if (found) begin
            // The edge comes 1.5 to 2.5 TCK periods and up to one ring period
            // after the crossing. ATEST moves every 0.1 ns, hence the margin.
            lag_ns = (seen_v - expected_v) / ramp_rate;
            check(lag_ns > 1.5 * TCK_NS - 0.2 && lag_ns < 2.5 * TCK_NS + RING_NS + 0.2,
                  $sformatf("%s: TDO edge read at %0.3f mV against %0.3f mV, %0.1f ns after the crossing",
                            name, read_v * 1e3, expected_v * 1e3, lag_ns));
            $display("%s: read at %0.3f mV, model %0.3f mV", name, read_v * 1e3, expected_v * 1e3);
        end
    endtask

    // rising edges from a step of ATEST across the trip to the TDO edge
    task automatic step_latency;
        logic start_level;
        int   edges;

        atest_driven = 1'b1;
        atest_drive  = TRIP_V - 5e-3;
        wait_cycles(4);
        start_level = tdo;
        check(start_level === 1'b1, "latency: TDO not high below the Q1 trip");

        atest_drive = TRIP_V + 1e-3;
        edges = 0;
        while (tdo === start_level && edges < 6) begin
            cycle;
            edges++;
        end
        check(edges == 2, $sformatf("latency: TDO moved %0d rising edges after the step, not 2", edges));
    endtask

    real trip_up_q1, trip_down_q1, trip_up_q2, trip_down_q2;
    int  periods, pushes, pulls;
    real low, high, dead_zone_read;

    initial begin
        // power-up and reset, with the tester holding the pins
        #2 trst_n = 1'b0;
        #1;
        check({tdo, loop_open, force_push, test_in, tap_out} === 5'b0,
              "outputs not cleared as TRST_N falls");
        wait_cycles(2);
        trst_n = 1'b1;

        // normal mode
        run_window(60, periods, pushes, pulls, low, high);
        check(pushes > 0, "normal mode: no push");
        run_window(40, periods, pushes, pulls, low, high);
        check(low > CODE_V - BAND_V && high < CODE_V + BAND_V,
              $sformatf("normal mode: output from %0.1f to %0.1f mV", low * 1e3, high * 1e3));

        // loop open, push and pull held off
        load(LOOP_OPEN);
        run_window(10, periods, pushes, pulls, low, high);
        check(pushes == 0 && pulls == 0,
              $sformatf("loop open: %0d push and %0d pull periods", pushes, pulls));
        check(high - low > 0.15,
              $sformatf("loop open: output fell by only %0.1f mV", (high - low) * 1e3));

        // forced push, loop open and then closed
        load(LOOP_OPEN | FORCE_PUSH);
        run_window(10, periods, pushes, pulls, low, high);
        check(pushes == periods && pulls == 0,
              $sformatf("forced push, loop open: %0d push and %0d pull of %0d periods",
                        pushes, pulls, periods));
        load(FORCE_PUSH);
        run_window(10, periods, pushes, pulls, low, high);
        check(pushes == periods,
              $sformatf("forced push: push held in %0d of %0d periods", pushes, periods));

        // back to regulation
        load(NORMAL);
        run_window(60, periods, pushes, pulls, low, high);
        run_window(40, periods, pushes, pulls, low, high);
        check(low > CODE_V - BAND_V && high < CODE_V + BAND_V,
              $sformatf("after forced push: output from %0.1f to %0.1f mV", low * 1e3, high * 1e3));

        // test pin into the detector, Q1 on TDO
        atest_drive = VREF_V - 10e-3;
        load(TEST_IN);
        run_window(10, periods, pushes, pulls, low, high);
        check(pushes == 0 && pulls == 0,
              $sformatf("test input: %0d push and %0d pull periods", pushes, pulls));
        check(vcmp == atest, "test input: VCMP does not follow ATEST");
        step_latency;
        ramp_for_edge(VREF_V - 10e-3, VREF_V + 30e-3, "Q1 trip, rising ramp", TRIP_V, trip_up_q1);
        ramp_for_edge(VREF_V + 30e-3, VREF_V - 10e-3, "Q1 trip, falling ramp", TRIP_V, trip_down_q1);

        // Q2 on TDO
        atest_drive = VREF_V - 10e-3;
        load(TEST_IN | READ_SEL);
        ramp_for_edge(VREF_V - 10e-3, VREF_V + 30e-3, "Q2 trip, rising ramp",
                      TRIP_V + DEAD_ZONE_V, trip_up_q2);
        ramp_for_edge(VREF_V + 30e-3, VREF_V - 10e-3, "Q2 trip, falling ramp",
                      TRIP_V + DEAD_ZONE_V, trip_down_q2);

        // the latency cancels between two ramps in the same direction
        dead_zone_read = trip_up_q2 - trip_up_q1;
        check(dead_zone_read > DEAD_ZONE_V - RAMP_V_PER_NS * (TCK_NS + RING_NS)
              && dead_zone_read < DEAD_ZONE_V + RAMP_V_PER_NS * (TCK_NS + RING_NS),
              $sformatf("dead zone read as %0.3f mV against %0.3f mV",
                        dead_zone_read * 1e3, DEAD_ZONE_V * 1e3));
        $display("dead zone: read at %0.3f mV, model %0.3f mV", dead_zone_read * 1e3, DEAD_ZONE_V * 1e3);

        // tap out, tester off ATEST
        load(NORMAL);
        atest_driven = 1'b0;
        run_window(60, periods, pushes, pulls, low, high);
        load(TAP_OUT);
        run_window(10, periods, pushes, pulls, low, high);
        check(pushes == 0 && pulls == 0,
              $sformatf("tap out: %0d push and %0d pull periods", pushes, pulls));
        check(atest == vtap && vcmp == vtap, "tap out: ATEST or VCMP does not carry the tap");

        // tap out ignored under the test input
        load(NORMAL);
        atest_driven = 1'b1;
        atest_drive  = VREF_V + 20e-3;
        run_window(60, periods, pushes, pulls, low, high);
        load(TAP_OUT | TEST_IN);
        run_window(10, periods, pushes, pulls, low, high);
        check(pushes == 0 && pulls == 0,
              $sformatf("tap out under test input: %0d push and %0d pull periods", pushes, pulls));
        check(atest == atest_drive && vcmp == atest,
              "tap out under test input: ATEST does not follow the tester");
        check(tdo === 1'b0, "tap out under test input: TDO high with ATEST above the trip");
        atest_drive = VREF_V - 20e-3;
        wait_cycles(4);
        check(tdo === 1'b1, "tap out under test input: TDO low with ATEST below the trip");

        // reset in the middle of a shift of ones
        load(TEST_IN);
        for (int i = 0; i < 3; i++) begin
            cycle;
            ten = 1'b1;
            tdi = 1'b1;
        end
        cycle;
        trst_n = 1'b0;
        atest_driven = 1'b0;
        #1;
        check({tdo, loop_open, force_push, test_in, tap_out} === 5'b0,
              "reset during a shift: outputs not cleared");
        wait_cycles(2);
        check(tdo === 1'b0, "reset during a shift: register not held clear");
        trst_n = 1'b1;

        // two more ones after the reset, then a load of TAP_OUT and READ_SEL
        wait_cycles(2);
        check(tdo === 1'b0, "reset during a shift: register kept bits from before the reset");
        ten = 1'b0;
        tdi = 1'b0;
        pending_mode = TAP_OUT | READ_SEL;
        load_pending = 1'b1;
        wait_cycles(3);
        run_window(10, periods, pushes, pulls, low, high);
        check(pushes == 0 && pulls == 0,
              $sformatf("load after reset: %0d push and %0d pull periods", pushes, pulls));

        // TEN for six edges, the first bit falls out of the register
        load(NORMAL);
        atest_driven = 1'b1;
        atest_drive  = VREF_V - 10e-3;
        load(TEST_IN);
        pulse_ten(8'b000101, 6, FORCE_PUSH, "six-edge pulse");
        wait_cycles(3);
        run_window(10, periods, pushes, pulls, low, high);
        check(pushes == periods,
              $sformatf("six-edge pulse: push held in %0d of %0d periods", pushes, periods));

        // TEN for one edge, one bit in at the top
        pulse_ten(8'b1, 1, LOOP_OPEN | READ_SEL, "one-edge pulse");
        wait_cycles(3);
        run_window(10, periods, pushes, pulls, low, high);
        check(pushes == 0 && pulls == 0,
              $sformatf("one-edge pulse: %0d push and %0d pull periods", pushes, pulls));

        // final reset
        cycle;
        trst_n = 1'b0;
        wait_cycles(2);
        trst_n = 1'b1;
        wait_cycles(4);
        check(core.contentions == 0,
              $sformatf("tap and tester drove ATEST together in %0d ring periods", core.contentions));

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #50000;
        $fatal(1, "bench did not finish within 50 us");
    end

endmodule
