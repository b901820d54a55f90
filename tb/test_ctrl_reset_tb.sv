`timescale 1ns / 1ps

// one power-up, inputs as the case says until TRST_N falls
module reset_case #(
    parameter string CASE_NAME = "driven",
    parameter int    SEED      = 1
);

    logic tck, tdi, ten, trst_n, q1, q2;
    logic tdo, loop_open, force_push, test_in, tap_out;
    logic running = 1'b0;
    int   seed = SEED;
    int   unknowns = 0;
    int   checks = 0;

    test_ctrl dut (
        .tck, .tdi, .ten, .trst_n, .q1, .q2, .tdo,
        .loop_open, .force_push, .test_in, .tap_out
    );

    // one of 0, 1 and X
    function automatic logic any_level;
        int pick;
        pick = $random(seed) % 3;
        if (pick < 0)
            pick = -pick;
        return (pick == 0) ? 1'b0 : (pick == 1) ? 1'b1 : 1'bx;
    endfunction

    task automatic count(input string when_seen);
        logic  [4:0] outputs;
        string names [5] = '{"TAP_OUT", "TEST_IN", "FORCE_PUSH", "LOOP_OPEN", "TDO"};

        outputs = {tdo, loop_open, force_push, test_in, tap_out};
        checks++;
        for (int i = 0; i < 5; i++)
            if ($isunknown(outputs[i])) begin
                unknowns++;
                $display("%s, %s: %s is %b", CASE_NAME, when_seen, names[i], outputs[i]);
            end
    endtask

    // TCK at 10 ns once running
    always begin
        #5;
        if (running)
            tck = ~tck;
    end

    initial begin
        case (CASE_NAME)
            "driven": begin
                {tck, tdi, ten, trst_n, q1, q2} = 6'b001111;
                running = 1'b1;
                #43.3;
            end
            "unknown": begin
                #43.3;
            end
            "toggling": begin
                tck = 1'b0;
                running = 1'b1;
                repeat (40) begin
                    #3.7;
                    {tdi, ten, trst_n, q1, q2} = {any_level(), any_level(), any_level(),
                                                  any_level(), any_level()};
                end
                trst_n = 1'b1;
                #2.1;
            end
            "clock_unknown": begin
                {tdi, ten, trst_n, q1, q2} = 5'b11111;
                repeat (12) begin
                    #4.1 tck = any_level();
                end
                #1.1;
            end
        endcase

        // assert TRST_N, then drive every other input within 15 ns
        trst_n = 1'b0;
        #1 count("1 ns after TRST_N fell");
        #15;
        if (tck === 1'bx || tck === 1'bz)
            tck = 1'b0;
        {tdi, ten, q1, q2} = 4'b0010;
        running = 1'b1;
        repeat (4) @(negedge tck) count("TCK running under reset");

        // release, then load LOOP_OPEN and TEST_IN with the detector inputs moving
        @(negedge tck) trst_n = 1'b1;
        repeat (4) @(negedge tck) count("after release");
        for (int i = 0; i < 5; i++) begin
            @(negedge tck);
            ten = 1'b1;
            tdi = (i == 0 || i == 2);
            q1  = ~q1;
            count("while shifting");
        end
        @(negedge tck) ten = 1'b0;
        repeat (6) begin
            @(negedge tck);
            q1 = ~q1;
            q2 = ~q2;
            count("after the load");
        end
    end

endmodule

module test_ctrl_reset_tb;

    reset_case #(.CASE_NAME("driven"),        .SEED(11)) driven ();
    reset_case #(.CASE_NAME("unknown"),       .SEED(12)) unknown ();
    reset_case #(.CASE_NAME("toggling"),      .SEED(13)) toggling ();
    reset_case #(.CASE_NAME("clock_unknown"), .SEED(14)) clock_unknown ();

    initial begin
        #1000;
        if (driven.checks + unknown.checks + toggling.checks + clock_unknown.checks != 4 * 20)
            $fatal(1, "a reset case did not reach all of its checks");
        $display("reset_unknowns = %0d",
                 driven.unknowns + unknown.unknowns + toggling.unknowns + clock_unknown.unknowns);
        $finish;
    end

endmodule
