// Band search by counting. Five windows decide the band code bit by bit from the top, the first three
// short and the last two long, then the neighbour across the target is counted with a long window and
// the nearer of the two is kept. Each window gates the counter on cnt_clk (f_vco/2, so four counts a
// reference cycle in lock) and the count is read once the counter's busy flag has come back low. A
// window that the counter never answers (no cnt_clk edges, the ring held at a balanced point) ends
// the search at once with silent set.
module seiq_search #(
    parameter int SHORT  = 4,   // logic cycles, 16 reference cycles
    parameter int LONG   = 32,  // logic cycles, 128 reference cycles, 0.2% a count
    parameter int SETTLE = 2,
    parameter int DRAIN  = 8,
    parameter int LIMIT  = 16   // counts of a long window, 3.1%
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        busy,
    input  logic [11:0] count,
    output logic        gate,
    output logic [4:0]  band,
    output logic        done,
    output logic        out_of_range,
    output logic        silent,
    output logic [11:0] error
);
    localparam logic [2:0] IDLE = 3'd0, SETTLING = 3'd1, WINDOW = 3'd2, DRAINING = 3'd3,
        FINISH = 3'd4, DONE = 3'd5;
    logic [2:0] state;

    logic [5:0]  timer;
    logic [2:0]  trial;
    logic [4:0]  result;
    logic [4:0]  last_band;
    logic [11:0] last_error;
    logic        seen;

    // count read at the end of a window
    logic        answered;
    logic [11:0] target, deviation;
    logic        slow;

    assign answered  = seen && !busy;
    assign target    = trial < 3'd3 ? 12'(SHORT * 16) : 12'(LONG * 16);
    assign slow      = count < target;
    assign deviation = slow ? target - count : count - target;
    assign gate      = state == WINDOW;
    assign done      = state == DONE;
    assign out_of_range = error > 12'(LIMIT);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            trial      <= '0;
            result     <= '0;
            band       <= 5'd16;
            last_band  <= '0;
            last_error <= '0;
            error      <= '0;
            seen       <= 1'b0;
            silent     <= 1'b0;
        end else if (start) begin
            state  <= SETTLING;
            timer  <= 6'(SETTLE - 1);
            trial  <= '0;
            result <= '0;
            band   <= 5'd16;
            error  <= '0;
            silent <= 1'b0;
        end else begin
            case (state)
                SETTLING:
                    if (timer == 0) begin
                        state <= WINDOW;
                        timer <= trial < 3'd3 ? 6'(SHORT - 1) : 6'(LONG - 1);
                    end else timer <= timer - 6'd1;

                WINDOW:
                    if (timer == 0) begin
                        state <= DRAINING;
                        timer <= 6'(DRAIN - 1);
                        seen  <= 1'b0;
                    end else timer <= timer - 6'd1;

                DRAINING: begin
                    if (busy) seen <= 1'b1;
                    if (!answered && timer == 0) begin
                        state  <= DONE;
                        silent <= 1'b1;
                    end else if (answered) begin
                        state <= SETTLING;
                        timer <= 6'(SETTLE - 1);
                        trial <= trial + 3'd1;

                        // binary steps: keep the trial bit while the ring is slow
                        if (trial < 3'd4) begin
                            result <= slow ? band : result;
                            band   <= (slow ? band : result) | (5'd8 >> trial);
                        end

                        // last binary step: count the other code of the pair across the target
                        else if (trial == 3'd4) begin
                            last_band  <= band;
                            last_error <= deviation;
                            result     <= slow ? band : result;
                            if (slow && band == 5'd31) begin
                                state <= FINISH;
                                error <= deviation;
                            end else band <= slow ? band + 5'd1 : result;
                        end

                        // neighbour counted: keep the nearer
                        else begin
                            state <= FINISH;
                            if (deviation < last_error) error <= deviation;
                            else begin
                                band  <= last_band;
                                error <= last_error;
                            end
                        end
                    end else timer <= timer - 6'd1;
                end

                // the band may have moved back, so let its bias settle before the code is held
                FINISH:
                    if (timer == 0) state <= DONE;
                    else timer <= timer - 6'd1;

                default: ;
            endcase
        end
endmodule
