// Bang-bang PD filter that turns the sampled PD sign into single-period pump pulses.

`timescale 1ns/1ps

module pd_filter #(
    parameter logic [4:0] FAST_PERIODS = 5'd25  // 0.5 us at N = 1 after enable; 0 leaves N to threshold
) (
    input  logic       clk,        // reference, 50 MHz
    input  logic       rst_n,
    input  logic       enable,     // PD mode
    input  logic       pd_sign,
    input  logic       q_sign,
    input  logic [4:0] threshold,  // N after the first 25 periods
    output logic       pd_up,
    output logic       pd_dn
);

    // STATE
    logic signed [5:0] count;
    logic        [4:0] fast_left;

    // DIRECTION AND LIMIT
    // The signs are used at the clock edge with no synchroniser, because every
    // period of latency in the PD path enlarges its limit cycle.
    logic              direction;
    logic signed [5:0] limit;
    logic signed [5:0] next_count;

    // I below zero at the rising crossing (q_sign 0), or above it at the falling crossing
    // (q_sign 1), means a late ring, which pumps up.
    assign direction  = ~(pd_sign ^ q_sign);
    assign limit      = (fast_left != 5'd0) ? 6'sd1 : $signed({1'b0, threshold});
    assign next_count = direction ? count + 6'sd1 : count - 6'sd1;

    // ACCUMULATOR AND PULSES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count     <= '0;
            fast_left <= FAST_PERIODS;
            pd_up     <= 1'b0;
            pd_dn     <= 1'b0;
        end else if (!enable) begin
            count     <= '0;
            fast_left <= FAST_PERIODS;
            pd_up     <= 1'b0;
            pd_dn     <= 1'b0;
        end else begin
            pd_up <= 1'b0;
            pd_dn <= 1'b0;
            if (fast_left != 5'd0)
                fast_left <= fast_left - 5'd1;

            if (direction && next_count >= limit) begin
                pd_up <= 1'b1;
                count <= '0;
            end else if (!direction && next_count <= -limit) begin
                pd_dn <= 1'b1;
                count <= '0;
            end else begin
                count <= next_count;
            end
        end
    end

endmodule
