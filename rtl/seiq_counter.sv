// Band-search counter on cnt_clk: counts the edges while the synchronized gate is high, and returns
// the gate as its acknowledge, so the logic reads a count that has stopped. The count is kept in
// 2-bit segments, each stepped by the registered carry of the one below, so no path at cnt_clk is
// longer than a flip-flop and a 2-bit increment (cnt_clk reaches 831 MHz on the top band at ff_cold).
// The acknowledge stays high until the last carry has landed, so busy low means the count is whole.
module seiq_counter (
    input  logic        cnt_clk,
    input  logic        por_n,
    input  logic        gate,
    output logic        busy,
    output logic [11:0] count
);
    localparam int WIDTH = 2;
    localparam int SEGMENTS = 12 / WIDTH;

    logic rst_n, gate_s, counting;

    seiq_sync reset_sync (.clk(cnt_clk), .rst_n(por_n), .d(1'b1), .q(rst_n));
    seiq_sync gate_sync (.clk(cnt_clk), .rst_n(rst_n), .d(gate), .q(gate_s));

    logic [WIDTH-1:0]    segment [SEGMENTS];
    logic [SEGMENTS-1:0] carry, step, clear, drain;

    assign step = {carry[SEGMENTS-2:0], counting};

    // Segment i is cleared i clocks after the first counted edge, well before its first carry, so
    // each clear drives one segment rather than the whole count. busy is the end of a chain that the
    // gate fills at once and that empties one clock a stage, so it falls a clock after the last
    // carry can have reached the top.
    always_ff @(posedge cnt_clk or negedge rst_n)
        if (!rst_n) {counting, clear, busy, drain} <= '0;
        else begin
            counting      <= gate_s;
            clear         <= {clear[SEGMENTS-2:0], gate_s && !counting};
            {busy, drain} <= {drain, 1'b0} | {(SEGMENTS + 1){gate_s}};
        end

    // segments, the first counted edge loading 1
    for (genvar i = 0; i < SEGMENTS; i++) begin : segments
        always_ff @(posedge cnt_clk or negedge rst_n)
            if (!rst_n) {segment[i], carry[i]} <= '0;
            else if (clear[i]) {segment[i], carry[i]} <= {WIDTH'(i == 0), 1'b0};
            else begin
                segment[i] <= segment[i] + WIDTH'(step[i]);
                carry[i]   <= step[i] && &segment[i];
            end

        assign count[i * WIDTH +: WIDTH] = segment[i];
    end
endmodule
