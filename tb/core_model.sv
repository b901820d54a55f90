`timescale 1ns / 1ps

// figures near the typical corner at the 0.9 V code
module core_model #(
    parameter real CODE_V      = 0.9,
    parameter real VREF_V      = 0.5,
    parameter real TRIP_V      = 0.50066,
    parameter real DEAD_ZONE_V = 6.61e-3,
    parameter real RING_NS     = 3.456,
    parameter real PUSH_MA     = 4.0,
    parameter real PULL_MA     = 1.0,
    parameter real LOAD_MA     = 2.0,
    parameter real CAP_NF      = 1.0,
    parameter real VDD_V       = 1.2
) (
    input  logic loop_open,
    input  logic force_push,
    input  logic test_in,
    input  logic tap_out,
    input  real  atest_drive,
    input  logic atest_driven,
    output logic q1,
    output logic q2,
    output logic push_on,
    output logic pull_on,
    output real  vout,
    output real  vtap,
    output real  vcmp,
    output real  atest
);

    int ring_periods = 0;
    int push_periods = 0;
    int pull_periods = 0;
    int contentions  = 0;

    assign push_on = force_push | (q1 & ~loop_open);
    assign pull_on = ~q2 & ~loop_open;

    // ring edges
    // The ring starts 1 ps off the TCK grid and its period is an even number of
    // picoseconds, so its edges fall on odd picoseconds and never meet a TCK edge.
    initial begin
        vout  = CODE_V;
        vtap  = vout * VREF_V / CODE_V;
        atest = VREF_V;
        vcmp  = vtap;
        #0.001;
        forever begin
            decide;
            #(RING_NS);
            settle;
        end
    end

    task automatic decide;
        vtap = vout * VREF_V / CODE_V;

        // test pin, driven by the tap or the tester, else floating on its pad
        if (tap_out === 1'b1) begin
            atest = vtap;
            if (atest_driven)
                contentions++;
        end else if (atest_driven) begin
            atest = atest_drive;
        end

        vcmp = (test_in === 1'b1) ? atest : vtap;
        q1 = vcmp < TRIP_V;
        q2 = vcmp < TRIP_V + DEAD_ZONE_V;
    endtask

    // output over the period just ended
    task automatic settle;
        real current_ma;

        current_ma = -LOAD_MA;
        if (push_on === 1'b1) begin
            current_ma += PUSH_MA;
            push_periods++;
        end
        if (pull_on === 1'b1) begin
            current_ma -= PULL_MA;
            pull_periods++;
        end
        ring_periods++;

        // mA times ns over nF gives mV
        vout += current_ma * RING_NS / CAP_NF * 1e-3;
        if (vout < 0.0)
            vout = 0.0;
        if (vout > VDD_V)
            vout = VDD_V;
    endtask

endmodule
