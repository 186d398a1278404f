// Band-search counter on cnt_clk: counts while the synchronized gate is high, and returns the gate
// as its acknowledge, so the logic reads a count that has stopped
module seiq_counter #(
    parameter int WIDTH = 12
) (
    input  logic             cnt_clk,
    input  logic             por_n,
    input  logic             gate,
    output logic             busy,
    output logic [WIDTH-1:0] count
);
    logic rst_n;
    logic gate_seen;

    seiq_sync reset_sync (.clk(cnt_clk), .rst_n(por_n), .d(1'b1), .q(rst_n));
    seiq_sync gate_sync (.clk(cnt_clk), .rst_n(rst_n), .d(gate), .q(busy));

    always_ff @(posedge cnt_clk or negedge rst_n)
        if (!rst_n) gate_seen <= 1'b0;
        else        gate_seen <= busy;

    always_ff @(posedge cnt_clk or negedge rst_n)
        if (!rst_n)                  count <= '0;
        else if (busy && !gate_seen) count <= WIDTH'(1);
        else if (busy)               count <= count + WIDTH'(1);
endmodule
