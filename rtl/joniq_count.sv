// Count window of 32 reference periods over the clk_div rising edges, with a handshake back to clk.

`timescale 1ns/1ps

module joniq_count (
    input  logic       clk,          // reference
    input  logic       rst_n,        // clk domain, released synchronously
    input  logic       div_rst_n,    // asynchronous, for the clk_div domain
    input  logic       clk_div,
    input  logic       enable,       // low: window closed, no count pending
    input  logic       start,        // opens a window when idle or at done
    output logic       busy,
    output logic       done,         // count valid in this period
    output logic [7:0] count         // 0 when the ring gave no handshake
);

    localparam logic [4:0] WINDOW_LAST = 5'd31;  // 32 periods open
    localparam logic [3:0] WAIT_LIMIT  = 4'd12;  // slowest clk_div answers within 7

    // CLK_DIV DOMAIN
    // The window is low whenever rst_n is released, so every flip-flop here already holds its
    // reset value and the asynchronous release needs no synchroniser of its own.
    logic       window;
    logic       window_div;
    logic       window_div_last;
    logic [7:0] edges;

    joniq_sync window_sync (.clk(clk_div), .rst_n(div_rst_n), .d(window), .q(window_div));

    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            window_div_last <= 1'b0;
            edges           <= '0;
        end else begin
            window_div_last <= window_div;
            if (window_div && !window_div_last)
                edges <= '0;
            else if (window_div_last && edges != 8'hff)
                edges <= edges + 8'd1;
        end
    end

    // HANDSHAKE INTO CLK
    // edges stops at the clk_div edge that lowers window_div_last, so it has been still for at
    // least two reference periods when the synchronised acknowledge reads low. The bus is taken
    // without a synchroniser, and timing treats it as a false path.
    logic acknowledge;

    joniq_sync acknowledge_sync (.clk(clk), .rst_n(rst_n), .d(window_div_last), .q(acknowledge));

    // WINDOW SEQUENCE
    // done and count are combinational so that the next window and the next search code can
    // follow at the same edge.
    typedef enum logic [1:0] {IDLE, OPEN, CLOSE} phase_t;

    phase_t     phase;
    logic [4:0] periods;
    logic [3:0] wait_periods;
    logic       released;                // acknowledge seen low in this window
    logic       answered;                // and then high
    logic       settled;

    assign busy    = (phase != IDLE);
    assign settled = (phase == CLOSE) && !acknowledge;
    assign done    = (phase == CLOSE) && (!acknowledge || wait_periods == WAIT_LIMIT);
    assign count   = (settled && answered) ? edges : 8'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            window       <= 1'b0;
            periods      <= '0;
            wait_periods <= '0;
            released     <= 1'b0;
            answered     <= 1'b0;
        end else if (!enable) begin
            phase  <= IDLE;
            window <= 1'b0;
        end else begin
            case (phase)
                // An acknowledge still high from a window that timed out must fall before this one
                // counts, because edges was not cleared for it.
                OPEN: begin
                    if (!acknowledge)
                        released <= 1'b1;
                    else if (released)
                        answered <= 1'b1;
                    if (periods == WINDOW_LAST) begin
                        phase        <= CLOSE;
                        window       <= 1'b0;
                        wait_periods <= '0;
                    end else begin
                        periods <= periods + 5'd1;
                    end
                end

                CLOSE: begin
                    if (done) begin
                        phase <= IDLE;
                    end else begin
                        answered     <= released;
                        wait_periods <= wait_periods + 4'd1;
                    end
                end

                default: ;
            endcase

            if (start && (phase == IDLE || done)) begin
                phase    <= OPEN;
                window   <= 1'b1;
                periods  <= '0;
                released <= 1'b0;
                answered <= 1'b0;
            end
        end
    end

endmodule
