// Sign-sign calibration of the four duty codes and the three delay codes. Every search starts with
// steps of 8, 4, 2 and 1 on the comparator's sign, then dithers by one until two reversals or ten
// decisions. The comparator has no offset trim, so the first code of each kind is searched in both
// chop states and half the difference is the offset in that kind's codes, which the later searches
// of the kind, made with chop low, take off. The last search moves delay_qb and delay_q by equal and
// opposite steps, so it keeps the two spacing balances found before it.
module seiq_cal #(
    parameter int WARMUP = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic       cmp,
    output logic [4:0] duty_i,
    output logic [4:0] duty_ib,
    output logic [4:0] duty_q,
    output logic [4:0] duty_qb,
    output logic [4:0] delay_q,
    output logic [4:0] delay_ib,
    output logic [4:0] delay_qb,
    output logic [2:0] mode,
    output logic       chop,
    output logic       cmp_clk,
    output logic       qed_en,
    output logic       done,
    output logic       error
);
    localparam logic [2:0] IDLE = 3'd0, WARM = 3'd1, DECIDE = 3'd2, FINISH = 3'd3, DONE = 3'd4;
    logic [2:0] state;

    // searches in order: 0 and 1 duty_i in both chop states, 2 to 4 duty_ib, duty_q, duty_qb,
    // 5 and 6 delay_q in both chop states, 7 delay_ib, 8 delay_qb against delay_q
    logic [3:0] search;
    logic [1:0] phase;
    logic [3:0] timer;
    logic [3:0] decisions;
    logic [1:0] reversals;
    logic [3:0] step;
    logic       last_up;
    logic [4:0] code;
    logic [4:0] first;
    logic [4:0] base;
    logic signed [6:0] duty_offset;
    logic signed [6:0] delay_offset;

    // mode and comparator sense of each search: a high decision means avg_p above avg_n, which
    // asks for a smaller duty code, a smaller delay_q, and larger delay_ib and delay_qb
    function automatic logic [2:0] mode_of(input logic [3:0] which);
        case (which)
            4'd0, 4'd1: mode_of = 3'd0;
            4'd2:       mode_of = 3'd1;
            4'd3:       mode_of = 3'd2;
            4'd4:       mode_of = 3'd3;
            4'd5, 4'd6: mode_of = 3'd4;
            4'd7:       mode_of = 3'd5;
            default:    mode_of = 3'd6;
        endcase
    endfunction

    logic rising;
    assign rising = search >= 4'd7;

    // next code, held inside 0..31 and, in the last search, delay_q too
    logic              up, reversal, last_decision;
    logic signed [6:0] moved, low, high, next;
    logic              at_end;
    assign up       = cmp ^ !rising;
    assign moved    = up ? $signed({2'b00, code}) + $signed({3'b000, step})
                         : $signed({2'b00, code}) - $signed({3'b000, step});
    logic signed [6:0] paired;
    assign paired   = $signed({2'b00, base});
    assign low      = search == 4'd8 && paired > 7'sd15 ? paired - 7'sd15 : 7'sd0;
    assign high     = search == 4'd8 && paired < 7'sd15 ? paired + 7'sd16 : 7'sd31;
    assign next     = moved < low ? low : moved > high ? high : moved;
    assign reversal = decisions >= 4'd4 && up != last_up;
    assign last_decision = decisions == 4'd9 || (reversal && reversals == 2'd1);
    assign at_end   = next == low || next == high;

    // offset corrections, rounded to the nearest code
    logic signed [6:0] half_duty, quarter_delay;
    assign half_duty     = (duty_offset + 7'sd1) >>> 1;
    assign quarter_delay = (delay_offset + 7'sd2) >>> 2;

    function automatic logic [5:0] clamp(input logic signed [7:0] value);
        if (value < 0)       clamp = {1'b1, 5'd0};
        else if (value > 31) clamp = {1'b1, 5'd31};
        else                 clamp = {1'b0, value[4:0]};
    endfunction

    logic [5:0] corrected_duty, corrected_ib, corrected_qb, corrected_q;
    assign corrected_duty = clamp($signed({3'b000, code}) + half_duty);
    assign corrected_ib   = clamp($signed({3'b000, code}) - quarter_delay);
    assign corrected_qb   = clamp($signed({3'b000, code}) - quarter_delay);
    assign corrected_q    = clamp($signed({3'b000, delay_q}) + quarter_delay);

    assign done = state == DONE;

    task automatic set_code(input logic [3:0] which, input logic [4:0] value);
        case (which)
            4'd0, 4'd1: duty_i   <= value;
            4'd2:       duty_ib  <= value;
            4'd3:       duty_q   <= value;
            4'd4:       duty_qb  <= value;
            4'd5, 4'd6: delay_q  <= value;
            4'd7:       delay_ib <= value;
            default:    delay_qb <= value;
        endcase
    endtask

    // sacmp takes chop a short delay after cmp_clk falls and has no reset, so one clock during WARM
    // loads chop low before the first decision, and each search's chop is set with the last
    // decision of the search before it
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cmp_clk <= 1'b0;
        else        cmp_clk <= run && !start &&
                               (state == DECIDE ? phase == 2'd1 : state == WARM && timer == 4'd2);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) qed_en <= 1'b0;
        else        qed_en <= start ||
                              (run && state != IDLE && state != DONE && !(state == FINISH && search == 4'd8));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {state, search, phase, timer, decisions, reversals, last_up, error, chop} <= '0;
            {step, code, first, base, mode} <= {4'd8, 5'd16, 5'd16, 5'd16, 3'd7};
            {duty_offset, delay_offset} <= '0;
            {duty_i, duty_ib, duty_q, duty_qb, delay_q, delay_ib, delay_qb} <= {7{5'd16}};
        end else if (!run && !start) begin
            state <= state == DONE ? DONE : IDLE;
            mode  <= 3'd7;
            chop  <= 1'b0;
        end else if (start) begin
            {state, timer} <= {WARM, 4'(WARMUP - 1)};
            {search, phase, decisions, reversals, error, chop} <= '0;
            {step, code, mode} <= {4'd8, 5'd16, 3'd0};
            {duty_i, duty_ib, duty_q, duty_qb, delay_q, delay_ib, delay_qb} <= {7{5'd16}};
        end else begin
            case (state)
                WARM:
                    if (timer == 0) state <= DECIDE;
                    else timer <= timer - 4'd1;

                // A decision takes three logic cycles: the code settles for two, then cmp_clk is
                // high for one and the comparator's answer is taken at its end. cmp needs no
                // synchronizer because the comparator was clocked a whole logic cycle earlier.
                DECIDE:
                    if (phase != 2'd2) phase <= phase + 2'd1;
                    else begin
                        phase     <= '0;
                        code      <= next[4:0];
                        step      <= step == 4'd1 ? 4'd1 : step >> 1;
                        decisions <= decisions + 4'd1;
                        last_up   <= up;
                        if (reversal) reversals <= reversals + 2'd1;
                        set_code(search, next[4:0]);
                        if (search == 4'd8) delay_q <= 5'(base + 5'd16 - next[4:0]);
                        if (last_decision) begin
                            state <= FINISH;
                            chop  <= search == 4'd0 || search == 4'd5;
                            if (reversals == 2'd0 && !reversal && at_end) error <= 1'b1;
                        end
                    end

                // corrections, then the next search
                FINISH: begin
                    case (search)
                        4'd0: first <= code;
                        4'd1: begin
                            duty_i      <= 5'((7'(first) + 7'(code) + 7'd1) >> 1);
                            duty_offset <= $signed({2'b00, code}) - $signed({2'b00, first});
                        end
                        4'd2, 4'd3, 4'd4: begin
                            set_code(search, corrected_duty[4:0]);
                            if (corrected_duty[5]) error <= 1'b1;
                        end
                        4'd5: first <= code;
                        4'd6: begin
                            delay_q      <= 5'((7'(first) + 7'(code) + 7'd1) >> 1);
                            delay_offset <= $signed({2'b00, code}) - $signed({2'b00, first});
                        end
                        4'd7: begin
                            delay_ib <= corrected_ib[4:0];
                            if (corrected_ib[5]) error <= 1'b1;
                        end
                        default: begin
                            delay_qb <= corrected_qb[4:0];
                            delay_q  <= corrected_q[4:0];
                            if (corrected_qb[5] || corrected_q[5]) error <= 1'b1;
                        end
                    endcase

                    if (search == 4'd8) begin
                        state <= DONE;
                        mode  <= 3'd7;
                    end else begin
                        state     <= DECIDE;
                        search    <= search + 4'd1;
                        mode      <= mode_of(search + 4'd1);
                        code      <= search == 4'd0 || search == 4'd5 ? code : 5'd16;
                        base      <= delay_q;
                        step      <= 4'd8;
                        decisions <= '0;
                        reversals <= '0;
                    end
                end

                default: ;
            endcase
        end
endmodule
