// Self-checking testbench of the PD filter with pulse counts worked out by hand.

`timescale 1ns/1ps

module pd_filter_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       pd_sign = 1'b0;
    logic       q_sign = 1'b0;
    logic [4:0] threshold = 5'd16;
    logic       pd_up;
    logic       pd_dn;
    logic [1:0] outputs;

    int passed = 0;
    int failed = 0;
    int unknown_cycles = 0;
    int both_cycles = 0;

    pd_filter dut (.*);

    // Icarus 13 reports a concatenation of known bits as unknown, so $isunknown reads a vector.
    assign outputs = {pd_up, pd_dn};

    always #10 clk = ~clk;  // 50 MHz

    // CHECKS AND STIMULUS
    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0d ns up=%b dn=%b", name, $time, pd_up, pd_dn);
        end
    endtask

    // Inputs change on the falling edge, half a period clear of the sampling edge.
    task automatic set_inputs(input bit pd, input bit q);
        @(negedge clk);
        pd_sign = pd;
        q_sign  = q;
    endtask

    // Runs whole periods and counts the periods in which each output is high.
    task automatic run(input int periods, output int up_count, output int dn_count,
                       output int first_up, output int first_dn);
        up_count = 0;
        dn_count = 0;
        first_up = -1;
        first_dn = -1;
        for (int k = 1; k <= periods; k++) begin
            @(posedge clk);
            #1;
            if (pd_up) begin
                if (first_up < 0) first_up = k;
                up_count++;
            end
            if (pd_dn) begin
                if (first_dn < 0) first_dn = k;
                dn_count++;
            end
        end
    endtask

    // MONITORS
    always @(posedge clk) begin
        #1;
        if (rst_n && $isunknown(outputs)) unknown_cycles++;
        if (pd_up && pd_dn) both_cycles++;
    end

    // SEQUENCE
    int up_count, dn_count, first_up, first_dn;

    initial begin
        // reset
        set_inputs(1'b0, 1'b0);
        enable = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check(!$isunknown(outputs) && !pd_up && !pd_dn, "outputs low and known in reset");
        @(negedge clk);
        rst_n = 1'b1;
        enable = 1'b0;

        // enable low holds the accumulator at zero
        run(40, up_count, dn_count, first_up, first_dn);
        check(up_count == 0 && dn_count == 0, "no pulse while enable is low");

        // N = 1 for the first 25 periods, then N = 16, direction up
        @(negedge clk);
        enable = 1'b1;
        run(25, up_count, dn_count, first_up, first_dn);
        check(up_count == 25 && dn_count == 0, "one up pulse per period at N = 1");
        run(64, up_count, dn_count, first_up, first_dn);
        check(up_count == 4 && dn_count == 0, "four up pulses in 64 periods at N = 16");
        check(first_up == 16, "first up pulse on the 16th period at N = 16");

        // direction down through q_sign (pd_sign 0, q_sign 1)
        set_inputs(1'b0, 1'b1);
        run(48, up_count, dn_count, first_up, first_dn);
        check(up_count == 0 && dn_count == 3, "three down pulses in 48 periods");
        check(first_dn == 16, "first down pulse on the 16th period");

        // the other two sign pairs
        set_inputs(1'b1, 1'b1);
        run(32, up_count, dn_count, first_up, first_dn);
        check(up_count == 2 && dn_count == 0, "pd_sign 1 with q_sign 1 pumps up");
        set_inputs(1'b1, 1'b0);
        run(32, up_count, dn_count, first_up, first_dn);
        check(up_count == 0 && dn_count == 2, "pd_sign 1 with q_sign 0 pumps down");

        // alternating direction never reaches N
        for (int k = 0; k < 32; k++) begin
            set_inputs(k[0], 1'b0);
            run(1, up_count, dn_count, first_up, first_dn);
            check(up_count == 0 && dn_count == 0, "no pulse with alternating direction");
        end

        // enable low in the middle of a count clears it, and N = 1 returns
        set_inputs(1'b0, 1'b0);
        run(10, up_count, dn_count, first_up, first_dn);
        check(up_count == 0 && dn_count == 0, "no pulse below N");
        @(negedge clk);
        enable = 1'b0;
        run(20, up_count, dn_count, first_up, first_dn);
        check(up_count == 0 && dn_count == 0, "no pulse while enable is low with a count held");
        set_inputs(1'b1, 1'b0);
        enable = 1'b1;
        run(25, up_count, dn_count, first_up, first_dn);
        check(up_count == 0 && dn_count == 25, "N = 1 again after enable rises");

        // the count restarts from zero after the N = 1 periods
        set_inputs(1'b0, 1'b0);
        run(15, up_count, dn_count, first_up, first_dn);
        check(up_count == 0 && dn_count == 0, "no pulse in 15 periods from a cleared count");
        run(1, up_count, dn_count, first_up, first_dn);
        check(up_count == 1 && dn_count == 0, "up pulse on the 16th period from a cleared count");

        // threshold input is used after the N = 1 periods
        threshold = 5'd5;
        run(20, up_count, dn_count, first_up, first_dn);
        check(up_count == 4 && first_up == 5, "threshold 5 gives a pulse every 5 periods");
        threshold = 5'd31;
        run(62, up_count, dn_count, first_up, first_dn);
        check(up_count == 2 && first_up == 31, "threshold 31 gives a pulse every 31 periods");
        set_inputs(1'b1, 1'b0);
        run(62, up_count, dn_count, first_up, first_dn);
        check(dn_count == 2 && first_dn == 31, "threshold 31 down gives a pulse every 31 periods");
        threshold = 5'd0;
        run(4, up_count, dn_count, first_up, first_dn);
        check(up_count == 0 && dn_count == 4, "threshold 0 acts as 1");
        threshold = 5'd16;

        // pulses last one period
        set_inputs(1'b0, 1'b0);
        run(15, up_count, dn_count, first_up, first_dn);
        @(posedge clk);
        #1;
        check(pd_up, "up pulse asserted at the period boundary");
        @(posedge clk);
        #1;
        check(!pd_up, "up pulse released after one period");

        // asynchronous reset clears a pulse at once
        run(14, up_count, dn_count, first_up, first_dn);
        @(posedge clk);
        #1;
        check(pd_up, "up pulse asserted before reset");
        #3;
        rst_n = 1'b0;
        #1;
        check(!pd_up && !pd_dn, "reset clears the outputs without a clock");
        @(negedge clk);
        rst_n = 1'b1;
        run(25, up_count, dn_count, first_up, first_dn);
        check(up_count == 25, "N = 1 periods restart after reset");

        // monitors
        check(unknown_cycles == 0, "no X or Z on the outputs after reset");
        check(both_cycles == 0, "never both outputs asserted");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish(0);
    end

    // watchdog
    initial begin
        #100us;
        $display("FAIL watchdog");
        $fatal(1);
    end

endmodule
