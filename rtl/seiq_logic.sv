// seiq control logic, clocked at ref/4. After the bias has started, the sequencer turns the ring on,
// finds the band by counting, closes the loop and, once 32 reference cycles pass without a lockdet
// miss, runs the trim calibration and raises lock. A failed lock or a vctrl that leaves its window
// reruns the search once before band_err, and a search that counts no edges turns the ring off for a
// logic cycle and counts again first. A lost reference switches the pump off at once and holds the
// sequencer until the reference is back, when an unfinished search or calibration restarts.
module seiq_logic (
    input  logic       ref_clk,
    input  logic       por_n,
    input  logic       enable,
    input  logic       stby,
    input  logic       cnt_clk,
    input  logic       vlow,
    input  logic       vhigh,
    input  logic       ref_lost,
    input  logic       miss,
    input  logic       cmp,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [4:0] band,
    output logic       osc_en,
    output logic       cp_en,
    output logic       pre,
    output logic       div_rst_n,
    output logic       bias_fast,
    output logic       qed_en,
    output logic [2:0] mode,
    output logic       cmp_clk,
    output logic       chop,
    output logic       clr,
    output logic [4:0] duty_i,
    output logic [4:0] duty_ib,
    output logic [4:0] duty_q,
    output logic [4:0] duty_qb,
    output logic [4:0] delay_q,
    output logic [4:0] delay_ib,
    output logic [4:0] delay_qb,
    output logic       lock,
    output logic       band_err,
    output logic       cal_err,
    output logic [7:0] rdata
);
    localparam int BIAS_WAIT = 22;   // 1.17 us, the slowest bias start is 1.03 us
    localparam int RING_WAIT = 3;
    localparam int LOCK_WAIT = 94;   // 5 us
    localparam int QUIET     = 4;

    localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, RING = 4'd2, SEARCH = 4'd3, CLOSE = 4'd4,
        ACQUIRE = 4'd5, CAL = 4'd6, LOCKED = 4'd7, HOLD = 4'd8, ERROR = 4'd9, RESTART = 4'd10;
    logic [3:0] state, state_next;

    // clocks and resets
    logic clk, rst_n, clr_enable, miss_taken;
    seiq_clock clock (
        .ref_clk(ref_clk), .por_n(por_n), .clr_enable(clr_enable), .miss(miss),
        .clk_logic(clk), .clr(clr), .miss_taken(miss_taken)
    );
    seiq_sync reset_sync (.clk(clk), .rst_n(por_n), .d(1'b1), .q(rst_n));

    // pins from outside the logic clock
    logic enable_s, stby_s, miss_s, vlow_s, vhigh_s, ref_lost_s, we_s, busy_s;
    seiq_sync enable_sync   (.clk(clk), .rst_n(rst_n), .d(enable),     .q(enable_s));
    seiq_sync stby_sync     (.clk(clk), .rst_n(rst_n), .d(stby),       .q(stby_s));
    seiq_sync miss_sync     (.clk(clk), .rst_n(rst_n), .d(miss_taken), .q(miss_s));
    seiq_sync vlow_sync     (.clk(clk), .rst_n(rst_n), .d(vlow),       .q(vlow_s));
    seiq_sync vhigh_sync    (.clk(clk), .rst_n(rst_n), .d(vhigh),      .q(vhigh_s));
    seiq_sync ref_lost_sync (.clk(clk), .rst_n(rst_n), .d(ref_lost),   .q(ref_lost_s));
    seiq_sync we_sync       (.clk(clk), .rst_n(rst_n), .d(we),         .q(we_s));

    // The logic clock stops with the reference, and refdet may drop ref_lost again before the
    // clock has run twice, so ref_lost sets this flag asynchronously and the flag is synchronized.
    // Reset sets it too, and it is cleared in OFF, HOLD and ERROR, where the pump and the lock
    // flag are already off.
    logic lost, lost_set, lost_s, lost_clear;
    assign lost_set = ref_lost || !rst_n;
    always_ff @(posedge clk or posedge lost_set)
        if (lost_set)        lost <= 1'b1;
        else if (lost_clear) lost <= 1'b0;
    seiq_sync lost_sync     (.clk(clk), .rst_n(rst_n), .d(lost),       .q(lost_s));

    // band search counter
    logic        gate, busy;
    logic [11:0] count;
    seiq_counter counter (.cnt_clk(cnt_clk), .por_n(por_n), .gate(gate), .busy(busy), .count(count));
    seiq_sync busy_sync     (.clk(clk), .rst_n(rst_n), .d(busy),       .q(busy_s));

    logic       search_start, search_done, out_of_range, silent;
    logic [4:0] band_found;
    seiq_search search (
        .clk(clk), .rst_n(rst_n), .start(search_start), .busy(busy_s), .count(count),
        .gate(gate), .band(band_found), .done(search_done), .out_of_range(out_of_range),
        .silent(silent), .error()
    );

    // lock watch
    logic watch, clean, missing, drifted;
    seiq_lock lock_watch (
        .clk(clk), .rst_n(rst_n), .watch(watch), .miss(miss_s), .outside(vlow_s || vhigh_s),
        .clean(clean), .missing(missing), .drifted(drifted)
    );

    // calibration
    logic       cal_start, cal_run, cal_finished, cal_failed;
    logic [4:0] cal_duty_i, cal_duty_ib, cal_duty_q, cal_duty_qb, cal_delay_q, cal_delay_ib, cal_delay_qb;
    seiq_cal cal (
        .clk(clk), .rst_n(rst_n), .start(cal_start), .run(cal_run), .cmp(cmp),
        .duty_i(cal_duty_i), .duty_ib(cal_duty_ib), .duty_q(cal_duty_q), .duty_qb(cal_duty_qb),
        .delay_q(cal_delay_q), .delay_ib(cal_delay_ib), .delay_qb(cal_delay_qb),
        .mode(mode), .chop(chop), .cmp_clk(cmp_clk), .qed_en(qed_en),
        .done(cal_finished), .error(cal_failed)
    );

    // registers
    logic       write, we_d;
    logic       cal_en, band_override, trim_override, stby_request;
    logic [4:0] band_written, duty_i_written, duty_ib_written, duty_q_written, duty_qb_written;
    logic [4:0] delay_q_written, delay_ib_written, delay_qb_written;
    logic       ref_lost_flag;
    logic [7:0] status;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) we_d <= 1'b0;
        else        we_d <= we_s;
    assign write  = we_s && !we_d;
    assign status = {state, ref_lost_flag || ref_lost_s, cal_err, band_err, lock};

    seiq_regs regs (
        .clk(clk), .rst_n(rst_n), .write(write), .addr(addr), .wdata(wdata), .status(status),
        .band(band), .duty_i(duty_i), .duty_ib(duty_ib), .duty_q(duty_q), .duty_qb(duty_qb),
        .delay_q(delay_q), .delay_ib(delay_ib), .delay_qb(delay_qb),
        .cal_en(cal_en), .band_override(band_override), .trim_override(trim_override),
        .stby_request(stby_request), .band_written(band_written),
        .duty_i_written(duty_i_written), .duty_ib_written(duty_ib_written),
        .duty_q_written(duty_q_written), .duty_qb_written(duty_qb_written),
        .delay_q_written(delay_q_written), .delay_ib_written(delay_ib_written),
        .delay_qb_written(delay_qb_written), .rdata(rdata)
    );

    // codes in use
    assign band     = band_override ? band_written     : band_found;
    assign duty_i   = trim_override ? duty_i_written   : cal_duty_i;
    assign duty_ib  = trim_override ? duty_ib_written  : cal_duty_ib;
    assign duty_q   = trim_override ? duty_q_written   : cal_duty_q;
    assign duty_qb  = trim_override ? duty_qb_written  : cal_duty_qb;
    assign delay_q  = trim_override ? delay_q_written  : cal_delay_q;
    assign delay_ib = trim_override ? delay_ib_written : cal_delay_ib;
    assign delay_qb = trim_override ? delay_qb_written : cal_delay_qb;

    // sequencer
    logic [6:0] timer;
    logic       band_held, calibrated, retried, restarted, ring_on;
    logic       active, cal_wanted, standby;

    assign active     = state != OFF && state != HOLD && state != ERROR;
    assign cal_wanted = cal_en && !trim_override && !calibrated;
    assign standby    = stby_s || stby_request;

    // a failed lock or a lost window reruns the search once, then gives up
    logic [3:0] retry_state, searched_state;
    assign retry_state = retried || band_override ? ERROR : SEARCH;

    // a silent search turns the ring off and on once, since en starts it in its differential mode
    assign searched_state = silent ? (restarted ? retry_state : RESTART) :
                            !out_of_range ? CLOSE : retry_state;

    always_comb begin
        state_next = state;
        if (!enable_s) state_next = OFF;
        else if (active && lost_s) state_next = HOLD;
        else
            case (state)
                OFF:     if (!ref_lost_s && !lost_s) state_next = BIAS;
                BIAS:    if (timer == 0) state_next = RING;
                RING:    if (timer == 0) state_next = band_override || band_held ? CLOSE : SEARCH;
                SEARCH:  if (search_done) state_next = searched_state;
                RESTART: state_next = RING;
                CLOSE:   state_next = ACQUIRE;
                ACQUIRE: if (clean) state_next = cal_wanted ? CAL : LOCKED;
                         else if (drifted || timer == 0) state_next = retry_state;
                CAL:     if (drifted) state_next = retry_state;
                         else if (missing || cal_finished) state_next = ACQUIRE;
                LOCKED:  if (standby) state_next = LOCKED;
                         else if (drifted) state_next = retry_state;
                         else if (missing) state_next = ACQUIRE;
                HOLD:    if (timer == 0)
                             state_next = !ring_on ? BIAS : band_override || band_held ? CLOSE : SEARCH;
                default: ;
            endcase
    end

    assign search_start = state_next == SEARCH && (state != SEARCH || search_done);
    assign cal_start    = state_next == CAL && state != CAL;
    assign cal_run      = state == CAL;
    assign watch        = (state == ACQUIRE || state == CAL || state == LOCKED);
    assign clr_enable   = watch || state == CLOSE;
    assign lost_clear   = !active;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= OFF;
            timer <= '0;
            {band_held, calibrated, retried, restarted, ring_on, band_err, cal_err, ref_lost_flag} <= '0;
        end else begin
            state <= state_next;

            case (state_next)
                BIAS:    if (state != BIAS) timer <= 7'(BIAS_WAIT - 1); else timer <= timer - 7'd1;
                RING:    if (state != RING) timer <= 7'(RING_WAIT - 1); else timer <= timer - 7'd1;
                ACQUIRE: if (state != ACQUIRE) timer <= 7'(LOCK_WAIT - 1); else timer <= timer - 7'd1;
                HOLD:    if (state != HOLD || ref_lost_s || lost_s) timer <= 7'(QUIET - 1);
                         else timer <= timer - 7'd1;
                default: timer <= '0;
            endcase

            if (state_next == OFF)
                {band_held, calibrated, retried, restarted, ring_on, band_err, cal_err, ref_lost_flag} <= '0;
            if (state_next == RING) ring_on <= 1'b1;
            if (search_start) begin
                band_held <= 1'b0;
                if (state != RING && state != HOLD) retried <= 1'b1;
            end
            if (state == SEARCH && state_next == CLOSE) band_held <= 1'b1;
            if (state_next == RESTART) restarted <= 1'b1;
            else if (search_start && state != RING) restarted <= 1'b0;
            if (state_next == ERROR && state != ERROR) band_err <= 1'b1;
            if (cal_start) cal_err <= 1'b0;
            if (state == CAL && cal_finished) begin
                calibrated <= 1'b1;
                cal_err    <= cal_failed;
            end
            if (state_next == HOLD) ref_lost_flag <= 1'b1;
            if (state_next == LOCKED) begin
                retried       <= 1'b0;
                ref_lost_flag <= 1'b0;
            end
        end

    // analog controls, registered so that they never glitch
    logic cp_on, locked, counting, closed;
    assign counting = state_next == RING || state_next == SEARCH;
    assign closed   = state_next == ACQUIRE || state_next == CAL || state_next == LOCKED;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            osc_en    <= 1'b0;
            bias_fast <= 1'b1;
            pre       <= 1'b1;
            div_rst_n <= 1'b0;
            cp_on     <= 1'b0;
            locked    <= 1'b0;
        end else begin
            osc_en    <= counting || state_next == CLOSE || closed || (state_next == HOLD && ring_on);
            bias_fast <= counting || state_next == RESTART || state_next == OFF || state_next == BIAS ||
                         state_next == ERROR || (state_next == HOLD && !band_held);
            pre       <= !closed;
            div_rst_n <= counting || closed;
            cp_on     <= closed;
            locked    <= state_next == LOCKED;
        end

    // The lost flag acts on these two at once, because the clock has stopped by the time ref_lost
    // rises. It is held until the sequencer has left the closed loop, because refdet drops ref_lost
    // on the first returning edge, some nine reference cycles before the state leaves LOCKED.
    assign cp_en = cp_on && !lost;
    assign lock  = locked && !lost;
endmodule
