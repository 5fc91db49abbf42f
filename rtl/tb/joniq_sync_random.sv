// Two-flop synchroniser for simulation whose first flop resolves at random when d moves inside its aperture.

`timescale 1ns/1ps

module joniq_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    parameter realtime APERTURE = 0.1;   // ns each side of the clock edge

    // SEED AND TIMES
    integer  seed;
    realtime last_change;
    realtime last_edge;
    logic    first;
    integer  metastable;                 // edges resolved at random, for the bench's record

    initial begin
        if (!$value$plusargs("sync_seed=%d", seed))
            seed = 1;
        last_change = -1.0e9;
        last_edge   = -1.0e9;
        metastable  = 0;
    end

    // FIRST FLOP
    // A change of d just before the edge may or may not be caught, and one just after it may still be.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= 1'b0;
        end else if ($realtime - last_change < APERTURE) begin
            metastable = metastable + 1;
            first <= ($random(seed) & 1) ? d : ~d;
        end else begin
            first <= d;
        end
        last_edge = $realtime;
    end

    always @(d) begin
        last_change = $realtime;
        if (rst_n && $realtime - last_edge < APERTURE) begin
            metastable = metastable + 1;
            if ($random(seed) & 1)
                first <= d;
        end
    end

    // SECOND FLOP
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= 1'b0;
        else
            q <= first;
    end

endmodule
