// The band counter before its count was split into 2-bit segments (a 4-bit low part whose registered
// carry feeds an 8-bit increment), kept as the reference of make counter-timing
module seiq_counter (
    input  logic        cnt_clk,
    input  logic        por_n,
    input  logic        gate,
    output logic        busy,
    output logic [11:0] count
);
    logic rst_n;
    logic gate_seen;

    seiq_sync reset_sync (.clk(cnt_clk), .rst_n(por_n), .d(1'b1), .q(rst_n));
    seiq_sync gate_sync (.clk(cnt_clk), .rst_n(rst_n), .d(gate), .q(busy));

    always_ff @(posedge cnt_clk or negedge rst_n)
        if (!rst_n) gate_seen <= 1'b0;
        else        gate_seen <= busy;

    // cnt_clk reaches about 510 MHz on the top band at ff_cold, so the carry out of the low four bits is
    // registered and the high bits take it one clock later. The count is whole one clock after busy
    // falls, long before the logic reads it.
    logic [3:0] low;
    logic [7:0] high;
    logic       carry;

    always_ff @(posedge cnt_clk or negedge rst_n)
        if (!rst_n) {high, low, carry} <= '0;
        else if (busy && !gate_seen) {high, low, carry} <= {8'd0, 4'd1, 1'b0};
        else begin
            low   <= busy ? low + 4'd1 : low;
            carry <= busy && low == 4'd15;
            high  <= high + {7'd0, carry};
        end

    assign count = {high, low};
endmodule
