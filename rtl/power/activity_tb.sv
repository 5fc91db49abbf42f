// Activity of joniq_ctrl held in lock, written as a VCD for the power report.

`timescale 1ns/1ps

module joniq_ctrl_activity_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clk_div = 1'b0;
    logic       i_sign = 1'b0;
    logic       q_sign = 1'b0;
    logic       pd_sign = 1'b0;
    logic       vctrl_high = 1'b0;
    logic       vctrl_low = 1'b0;
    logic       reg_write = 1'b0;
    logic [2:0] reg_addr = 3'd5;
    logic [7:0] reg_wdata = '0;
    logic [7:0] reg_rdata;
    logic       en_bias;
    logic       en_ring;
    logic [1:0] ring_range;
    logic [4:0] band;
    logic [2:0] beta;
    logic       mode_fd;
    logic       fd_gate_up;
    logic       fd_gate_dn;
    logic       fd_force_up;
    logic       fd_force_dn;
    logic       pd_up;
    logic       pd_dn;
    logic       pump_rst;
    logic       lock;
    logic       lol;
    logic       cal_fail;
    logic       ring_fault;

    joniq_ctrl dut (.*);

    localparam int LOCK_LIMIT     = 1000;   // periods from reset release
    localparam int WINDOW_PERIODS = 125;    // 2.5 us in lock

    always #10 clk = ~clk;

    // A ring at exactly 800 MHz gives 64 counts a window at M = 16, offset from the reference
    // edges so that no clk_div edge meets a window edge.
    initial begin
        #2.5;
        forever #5 clk_div = ~clk_div;
    end

    // PD DITHER
    // In lock the held I rests on its zero crossing, so pd_sign is taken from an LFSR and the
    // quadrant (rising crossing, q_sign low) holds still.
    logic [15:0] lfsr = 16'h1d2b;

    always @(negedge clk) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        pd_sign = lfsr[0];
    end

    initial begin
        int periods;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        periods = 0;
        while (lock !== 1'b1 && periods < LOCK_LIMIT) begin
            @(posedge clk);
            periods++;
        end
        if (lock !== 1'b1)
            $fatal(1, "no lock within %0d periods", LOCK_LIMIT);
        $display("lock after %0d periods, range %0d band %0d", periods, ring_range, band);

        repeat (10) @(posedge clk);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        repeat (WINDOW_PERIODS) begin
            @(posedge clk);
            if (lock !== 1'b1 || mode_fd !== 1'b0)
                $fatal(1, "left lock or PD mode in the power window");
        end
        $dumpoff;
        $display("vcd window %0d periods in lock", WINDOW_PERIODS);
        $finish;
    end

endmodule
