// Reset test of joniq_ctrl: every output known at every clock edge after reset release.

`timescale 1ns/1ps

module joniq_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clk_div = 1'b0;
    logic       i_sign = 1'b0;
    logic       q_sign = 1'b0;
    logic       pd_sign = 1'b0;
    logic       vctrl_high = 1'b0;
    logic       vctrl_low = 1'b0;
    logic       reg_write = 1'b0;
    logic [2:0] reg_addr = '0;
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

    localparam int OUTPUT_BITS = 32;
    localparam int RUN_PERIODS = 400;       // 8 us at 50 MHz

    // Icarus 13 reads a concatenation as unknown, so the outputs go through one vector.
    logic [OUTPUT_BITS-1:0] outputs;

    assign outputs = {reg_rdata, en_bias, en_ring, ring_range, band, beta, mode_fd, fd_gate_up, fd_gate_dn,
                      fd_force_up, fd_force_dn, pd_up, pd_dn, pump_rst, lock, lol, cal_fail, ring_fault};

    always #10 clk = ~clk;                  // 50 MHz
    always #4.937 clk_div = ~clk_div;       // 101.3 MHz, asynchronous to clk

    // STIMULUS
    // One LFSR drives every input; the quadrant holds still for long stretches so that PD mode
    // and lock are reached as well as the search and FD.
    logic [15:0] lfsr = 16'hace1;

    always @(negedge clk) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        pd_sign = lfsr[0];
        if (lfsr[7:2] == 6'd0) begin
            i_sign = lfsr[8];
            q_sign = lfsr[9];
        end
        if (lfsr[15:10] == 6'd1) vctrl_high = ~vctrl_high;
        if (lfsr[15:10] == 6'd2) vctrl_low = ~vctrl_low;
        reg_addr  = lfsr[5:3];
        reg_write = (lfsr[14:11] == 4'd0) && lfsr[5:3] != 3'd4;
        reg_wdata = lfsr[15:8];
    end

    // CHECK
    logic checking = 1'b0;
    int   unknown_outputs = 0;
    int   edges_checked = 0;

    task automatic check_outputs();
        if (checking) begin
            edges_checked++;
            for (int k = 0; k < OUTPUT_BITS; k++)
                if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                    unknown_outputs++;
        end
    endtask

    logic [7:0] states_seen = '0;
    logic       lock_seen = 1'b0;

    always @(posedge clk) begin
        check_outputs();
        states_seen[dut.state] = 1'b1;
        if (lock === 1'b1) lock_seen = 1'b1;
    end

    always @(negedge clk) check_outputs();

    task automatic release_and_run();
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        checking = 1'b1;
        repeat (RUN_PERIODS) @(posedge clk);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        release_and_run();

        // second reset, asserted between edges mid-operation
        #3.3;
        checking = 1'b0;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        release_and_run();

        // restart of the sequence through CONTROL
        @(negedge clk);
        force reg_write = 1'b1;
        force reg_addr = 3'd4;
        force reg_wdata = 8'h01;
        @(negedge clk);
        release reg_write;
        release reg_addr;
        release reg_wdata;
        repeat (RUN_PERIODS) @(posedge clk);

        $display("edges checked %0d, states seen %b, lock seen %b", edges_checked, states_seen, lock_seen);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs > 0)
            $fatal(1, "joniq_ctrl drives unknown outputs after reset");
        $finish;
    end

endmodule
