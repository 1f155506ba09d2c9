// Rakkel loop controller
//
// The controller runs on REF. After reset, and on every write of go, it runs
// the selected operating point: a band search with the counter held at code
// 32 if asked to calibrate, then the mode-change sequence, which releases the
// divider and closes the loop on one REF edge. Lock, loss of lock and band
// moves follow the agreed code, the saturation flags and an FB count taken
// through a Gray counter. While the loop acquires, a code that keeps
// stepping one way at the detector's top rate drops the prescaler to P = 1
// until the code turns back. The filters on the ring's references are
// bypassed from reset until just after the ring starts, and those that follow
// the band also from each hold until shortly after the loop closes. Band
// moves on loss of lock or a failed lock are counted until a lock holds for
// LOCK_HOLD_CYCLES, and the request past BAND_MOVE_LIMIT sets cal_fail in the
// band in use, so a loop that loses lock in every band stops moving.

module rakkel_ctrl #(
    parameter int SETTLE_CYCLES    = 256,
    parameter int START_CYCLES     = 4,
    parameter int LOCK_CYCLES      = 32,
    parameter int LOCK_SPAN        = 2,
    parameter int FB_COUNT_BITS    = 8,
    parameter int SEARCH_SETTLE    = 16,
    parameter int SEARCH_WINDOW    = 64,
    parameter int SATURATION_GRACE = 16,
    parameter int SATURATION_LOSS  = 4,
    parameter int SATURATION_FAIL  = 32,
    parameter int ACQUIRE_LIMIT    = 512,
    parameter int GEAR_STEPS       = 3,
    parameter int GEAR_GAP         = 2,
    parameter int GEAR_LIMIT       = 64,
    parameter int GEAR_STEP_MAX    = 2,
    parameter int FB_WINDOW        = 32,
    parameter int FB_MISS          = 2,
    parameter int CENTRE_LOW       = 9,
    parameter int CENTRE_HIGH      = 54,
    parameter int BAND_RATIO_MILLI = 1140,
    parameter int FINE_SPAN_MILLI  = 200,
    parameter int STATIC_RELEASE   = 3,
    parameter int BAND_RELEASE     = 8,
    parameter int BAND_MOVE_LIMIT  = 2,
    parameter int LOCK_HOLD_CYCLES = 1024
) (
    input  logic        ref_clock,  // REF; ref is a SystemVerilog keyword
    input  logic        rst_n,
    input  logic        fb,
    input  logic [5:0]  code,
    input  logic        sat_hi,
    input  logic        sat_lo,
    input  logic [3:0]  reg_address,
    input  logic [11:0] reg_write_data,
    input  logic        reg_write,
    output logic [11:0] reg_read_data,
    input  logic [2:0]  strap_n,
    input  logic [2:0]  strap_band,
    input  logic [5:0]  strap_preset,
    input  logic [1:0]  strap_p_lock,
    input  logic        strap_auto_band,
    input  logic        strap_calibrate,
    output logic [2:0]  band,
    output logic [5:0]  preset,
    output logic        load,
    output logic [1:0]  psel,
    output logic        hold,
    output logic [2:0]  msel,
    output logic        ring_rst,
    output logic        div_rst,
    output logic        bypass_static,
    output logic        bypass_band,
    output logic        locked,
    output logic [7:0]  status,
    output logic [5:0]  code_seen,
    output logic        fb_active
);

    typedef enum logic [2:0] {
        SETTLE  = 3'd0,
        START   = 3'd1,
        ACQUIRE = 3'd2,
        LOCKED  = 3'd3,
        SEARCH  = 3'd4,
        FAILED  = 3'd5
    } state_type;

    // Register map
    localparam logic [3:0] ADDRESS_CTRL   = 4'd5;
    localparam logic [3:0] ADDRESS_STATUS = 4'd6;
    localparam logic [1:0] PSEL_P1        = 2'b00;
    localparam logic [1:0] PSEL_P4        = 2'b01;

    // The reset synchroniser uses two of the settle edges and the first
    // state edge follows it, so the settle count stops three edges early.
    localparam int SETTLE_LAST    = SETTLE_CYCLES - 3;
    localparam int START_LAST     = START_CYCLES - 1;
    localparam int LOCK_LAST      = LOCK_CYCLES - 1;
    localparam int WINDOW_BITS    = $clog2(LOCK_CYCLES);
    localparam int SEARCH_LAST    = SEARCH_SETTLE + SEARCH_WINDOW - 1;
    localparam int FB_WINDOW_BITS = $clog2(FB_WINDOW);
    localparam int ACQUIRE_BITS   = $clog2(ACQUIRE_LIMIT);
    localparam int GEAR_BITS      = $clog2(GEAR_LIMIT);
    localparam int RUN_BITS       = $clog2(GEAR_STEPS + 1);
    localparam int GAP_BITS       = $clog2(GEAR_GAP + 1);
    localparam logic [5:0] WINDOW_WIDTH = 6'(2 * LOCK_SPAN);
    localparam int STATIC_BITS    = $clog2(STATIC_RELEASE + 1);
    localparam int MOVE_BITS      = $clog2(BAND_MOVE_LIMIT + 1);
    localparam int HOLD_BITS      = $clog2(LOCK_HOLD_CYCLES);

    // The settle count runs on the 8-bit step counter.
    if (SETTLE_CYCLES < 4 || SETTLE_LAST > 255) begin : settle_check
        $error("SETTLE_CYCLES must lie between 4 and 258");
    end

    // The band search's count starts SEARCH_SETTLE edges after the ring does
    // and reads FB two edges late. The ring must have answered the static
    // release's step through the master's lag (about 28 ns) by then, so we
    // leave it eight cycles.
    if (STATIC_RELEASE < 1 || STATIC_RELEASE + 2 + 8 > SEARCH_SETTLE) begin : static_release_check
        $error("STATIC_RELEASE leaves the band search too little settling");
    end

    // Lock takes LOCK_CYCLES agreed cycles from the release, so this keeps
    // the band filters out of bypass in lock.
    if (BAND_RELEASE < 1 || BAND_RELEASE >= LOCK_CYCLES) begin : band_release_check
        $error("BAND_RELEASE must lie between 1 and LOCK_CYCLES - 1");
    end

    // A lock that held must outlast the FB windows that judge it.
    if (BAND_MOVE_LIMIT < 1 || LOCK_HOLD_CYCLES < 2 * FB_WINDOW) begin : move_limit_check
        $error("BAND_MOVE_LIMIT must be at least 1 and LOCK_HOLD_CYCLES at least two FB windows");
    end

    // Re-preset after a band move, in units of 1/256 code.
    // Up one band:   code' = code/g + 63(1/g - 1)/F
    // Down one band: code' = g*code + 63(g - 1)/F
    // with g the band ratio and F the fine span, so the ring keeps its
    // frequency across the move. The constants come from the band plan.
    localparam longint RATIO       = longint'(BAND_RATIO_MILLI);
    localparam longint SPAN_MILLI  = longint'(FINE_SPAN_MILLI);
    localparam int UP_GAIN     = int'((256 * 1000 + RATIO / 2) / RATIO);
    localparam int UP_OFFSET   = int'((256 * 63 * 1000 * (1000 - RATIO)) / (RATIO * SPAN_MILLI));
    localparam int DOWN_GAIN   = int'((256 * RATIO + 500) / 1000);
    localparam int DOWN_OFFSET = int'((256 * 63 * (RATIO - 1000)) / SPAN_MILLI);

    // Sequence state
    state_type               state;
    logic [7:0]              step_count;
    logic [WINDOW_BITS-1:0]  window_count;
    logic [5:0]              window_low;
    logic [5:0]              window_high;
    logic [ACQUIRE_BITS-1:0] acquire_count;
    logic                    calibrating;
    logic                    centred;
    logic                    after_move;
    logic                    failed_once;
    logic [MOVE_BITS-1:0]    moves_unheld;
    logic [HOLD_BITS-1:0]    held_count;

    // Reset synchroniser
    logic [1:0] reset_chain;
    logic       reset_n;

    always_ff @(posedge ref_clock or negedge rst_n) begin
        if (!rst_n) reset_chain <= 2'b00;
        else        reset_chain <= {reset_chain[0], 1'b1};
    end

    assign reset_n = reset_chain[1];

    // Code and saturation sampling
    // The counter moves within a nanosecond after a REF edge, so the sample is
    // taken on the falling edge. The first flop may go metastable; it has a
    // whole REF cycle to settle before the comparison reads it.
    logic [7:0] sample_recent;
    logic [7:0] sample_earlier;
    logic       sample_agreed;
    logic       sample_rose;
    logic       sample_fell;
    logic       sat_hi_seen;
    logic       sat_lo_seen;
    logic [5:0] code_rise;
    logic [5:0] code_fall;

    // Unlike the agreed code, a step compares two samples straight, because at
    // P = 1 the code moves every period and no two samples agree. The counter
    // moves at most two codes a period, so a larger step is a sample taken
    // during a count and is dropped.
    assign code_rise = sample_recent[5:0] - sample_earlier[5:0];
    assign code_fall = sample_earlier[5:0] - sample_recent[5:0];

    always_ff @(negedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            sample_recent  <= '0;
            sample_earlier <= '0;
            sample_agreed  <= 1'b0;
            sample_rose    <= 1'b0;
            sample_fell    <= 1'b0;
            sat_hi_seen    <= 1'b0;
            sat_lo_seen    <= 1'b0;
            code_seen      <= '0;
        end else begin
            sample_recent  <= {sat_hi, sat_lo, code};
            sample_earlier <= sample_recent;
            sample_agreed  <= (sample_recent == sample_earlier);
            sample_rose    <= (sample_recent[5:0] > sample_earlier[5:0]) && (code_rise <= 6'(GEAR_STEP_MAX));
            sample_fell    <= (sample_recent[5:0] < sample_earlier[5:0]) && (code_fall <= 6'(GEAR_STEP_MAX));
            if (sample_recent == sample_earlier)
                {sat_hi_seen, sat_lo_seen, code_seen} <= sample_recent;
        end
    end

    // FB Gray counter
    // Released straight from rst_n: FB does not toggle while the divider is
    // held, which lasts far beyond the release.
    logic [FB_COUNT_BITS-1:0] fb_binary;
    logic [FB_COUNT_BITS-1:0] fb_binary_next;
    logic [FB_COUNT_BITS-1:0] fb_gray;

    assign fb_binary_next = fb_binary + 1'b1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end
    end

    // FB count read on REF
    logic [FB_COUNT_BITS-1:0] fb_gray_meta;
    logic [FB_COUNT_BITS-1:0] fb_gray_sync;
    logic [FB_COUNT_BITS-1:0] fb_gray_last;
    logic [FB_COUNT_BITS-1:0] fb_count;
    logic [1:0]               fb_idle;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            fb_gray_meta <= '0;
            fb_gray_sync <= '0;
            fb_gray_last <= '0;
            fb_idle      <= 2'd3;
            fb_active    <= 1'b0;
        end else begin
            fb_gray_meta <= fb_gray;
            fb_gray_sync <= fb_gray_meta;
            fb_gray_last <= fb_gray_sync;
            if (fb_gray_sync != fb_gray_last) begin
                fb_idle   <= 2'd0;
                fb_active <= 1'b1;
            end else if (fb_idle == 2'd3) begin
                fb_active <= 1'b0;
            end else begin
                fb_idle <= fb_idle + 2'd1;
            end
        end
    end

    always_comb begin
        for (int bit_index = 0; bit_index < FB_COUNT_BITS; bit_index++)
            fb_count[bit_index] = ^(fb_gray_sync >> bit_index);
    end

    // Registers
    logic [11:0] operating_point [5];
    logic [2:0]  point_select;
    logic        go;
    logic        calibrate;
    logic        auto_band;
    logic [1:0]  p_lock;
    logic        loss_of_lock;
    logic        busy;
    logic        cal_fail;
    logic        go_taken;
    logic        point_taken;
    logic        store_point;
    logic [11:0] point_in_use;
    logic [11:0] settle_point;
    logic [11:0] point_stored;

    assign point_in_use = (point_select <= 3'd4) ? operating_point[point_select] : operating_point[0];
    assign status = {1'b0, band, cal_fail, busy, loss_of_lock, locked};

    // The straps are taken on the first edge after the reset synchroniser
    // releases, the only edge at which the settle count is still zero.
    logic strap_edge;

    assign strap_edge   = (state == SETTLE) && (step_count == 8'd0);
    assign settle_point = strap_edge ? {strap_n, strap_band, strap_preset} : point_in_use;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            for (int point = 0; point < 5; point++)
                operating_point[point] <= '0;
            point_select <= '0;
            go           <= 1'b0;
            calibrate    <= 1'b0;
            auto_band    <= 1'b0;
            p_lock       <= '0;
        end else if (strap_edge) begin
            operating_point[0] <= {strap_n, strap_band, strap_preset};
            calibrate          <= strap_calibrate;
            auto_band          <= strap_auto_band;
            p_lock             <= strap_p_lock;
        end else begin
            if (reg_write && reg_address < 4'd5)
                operating_point[reg_address[2:0]] <= reg_write_data;
            if (reg_write && reg_address == ADDRESS_CTRL)
                {p_lock, auto_band, calibrate, go, point_select} <= reg_write_data[7:0];
            if (store_point && point_select <= 3'd4)
                operating_point[point_select] <= point_stored;
            if (point_taken) begin
                go        <= 1'b0;
                calibrate <= 1'b0;
            end
        end
    end

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            reg_read_data <= '0;
        end else begin
            case (reg_address)
                4'd0, 4'd1, 4'd2, 4'd3, 4'd4:
                    reg_read_data <= operating_point[reg_address[2:0]];
                ADDRESS_CTRL:   reg_read_data <= {4'd0, p_lock, auto_band, calibrate, go, point_select};
                ADDRESS_STATUS: reg_read_data <= {4'd0, status};
                default:        reg_read_data <= '0;
            endcase
        end
    end

    // Lock window and saturation tests
    logic [5:0] window_low_next;
    logic [5:0] window_high_next;
    logic       code_in_window;
    logic       code_saturated;
    logic [5:0] saturation_run;
    logic [5:0] saturation_run_next;
    logic       saturation_counted;

    // The window holds the lowest and highest agreed code since it started, so
    // a limit cycle of up to five codes fits whatever code it started on.
    assign window_low_next  = (code_seen < window_low) ? code_seen : window_low;
    assign window_high_next = (code_seen > window_high) ? code_seen : window_high;
    assign code_in_window   = (window_high_next - window_low_next) <= WINDOW_WIDTH;
    assign code_saturated   = sat_hi_seen || sat_lo_seen;

    // A healthy limit cycle next to either end visits 63 or 0, so a saturated
    // code counts only once it has stayed for the grace period.
    always_comb begin
        saturation_run_next = saturation_run;
        if (sample_agreed) begin
            if (!code_saturated)           saturation_run_next = '0;
            else if (saturation_run != '1) saturation_run_next = saturation_run + 6'd1;
        end
    end

    assign saturation_counted = saturation_run_next >= 6'(SATURATION_GRACE);

    // Acquisition gear
    // At P = 4 the code steps every two periods only while the detector gives
    // two MODIFY pulses a period, that is while the phase error exceeds one
    // gate period. GEAR_STEPS such steps one way mark a frequency error that
    // the proportional path cannot hold, and P = 1 walks it four times faster.
    // A relock from a preset up to four codes off with up to 5 ns of phase
    // error never gives two in a row in the model at any corner, so three
    // leave one step of margin. The gear drops at the first step back, at a
    // saturated code or after GEAR_LIMIT periods, and engages once a release.
    logic [RUN_BITS-1:0]  run_length;
    logic [RUN_BITS-1:0]  run_length_next;
    logic                 run_up;
    logic [GAP_BITS-1:0]  step_gap;
    logic                 step_seen;
    logic                 step_reversed;
    logic                 step_late;
    logic                 gear;
    logic                 gear_spent;
    logic [GEAR_BITS-1:0] gear_count;
    logic                 gear_engage;
    logic                 gear_release;
    logic                 gear_next;

    assign step_seen     = sample_rose || sample_fell;
    assign step_reversed = (sample_rose && !run_up) || (sample_fell && run_up);
    assign step_late     = step_gap >= GAP_BITS'(GEAR_GAP);

    always_comb begin
        run_length_next = run_length;
        if (step_seen) begin
            if (step_reversed || step_late)               run_length_next = RUN_BITS'(1);
            else if (run_length != RUN_BITS'(GEAR_STEPS)) run_length_next = run_length + 1'b1;
        end
    end

    assign gear_engage  = !gear && !gear_spent && step_seen && !code_saturated
                        && (run_length_next == RUN_BITS'(GEAR_STEPS));
    assign gear_release = gear && (step_reversed || code_saturated
                        || gear_count == GEAR_BITS'(GEAR_LIMIT - 1));
    assign gear_next    = gear_engage || (gear && !gear_release);

    // Band search count
    logic [FB_COUNT_BITS-1:0] window_fb_start;
    logic [FB_COUNT_BITS-1:0] window_fb_count;
    logic [FB_COUNT_BITS:0]   search_distance;
    logic [FB_COUNT_BITS:0]   best_distance;
    logic [2:0]               best_band;
    logic                     search_nearer;

    assign window_fb_count = fb_count - window_fb_start;
    assign search_distance = (window_fb_count >= FB_COUNT_BITS'(SEARCH_WINDOW))
                           ? {1'b0, window_fb_count - FB_COUNT_BITS'(SEARCH_WINDOW)}
                           : {1'b0, FB_COUNT_BITS'(SEARCH_WINDOW) - window_fb_count};
    assign search_nearer   = (band == 3'd0) || (search_distance < best_distance);

    // Band moves
    logic       move_up;
    logic [5:0] preset_up;
    logic [5:0] preset_down;
    logic       move_past_end;

    always_comb begin
        int scaled_up;
        int scaled_down;
        scaled_up   = (UP_GAIN * int'(code_seen) + UP_OFFSET + 128) >>> 8;
        scaled_down = (DOWN_GAIN * int'(code_seen) + DOWN_OFFSET + 128) >>> 8;
        preset_up   = (scaled_up < 0) ? 6'd0 : (scaled_up > 63) ? 6'd63 : 6'(scaled_up);
        preset_down = (scaled_down < 0) ? 6'd0 : (scaled_down > 63) ? 6'd63 : 6'(scaled_down);
    end

    assign move_past_end = move_up ? (band == 3'd7) : (band == 3'd0);

    // Preset loaded as lock is declared
    // P in lock only steps the code at the pre-counter's 4-bit boundary, and the
    // pre-counter leaves the acquisition anywhere, so the first turn after the
    // switch could take up to 15 pulses one way. Load clears the pre-counter,
    // the state just after an up step, so we load the upper code of the limit
    // cycle: the code itself after a step up, one above it after a step down.
    // The next turn, down, then steps at its first pulse.
    logic [5:0] preset_lock;

    assign preset_lock = (run_up || code_seen == 6'd63) ? code_seen : code_seen + 6'd1;

    // Lock, failed lock and loss of lock
    logic settle_end;
    logic lock_complete;
    logic saturation_failed;
    logic lock_failed;
    logic saturation_lost;
    logic fb_window_end;
    logic fb_slow;
    logic fb_fast;
    logic lock_lost;
    logic centre_up;
    logic centre_down;
    logic move_request;
    logic relock_request;
    logic fail_request;
    logic moves_spent;

    assign settle_end        = (state == SETTLE) && (step_count == SETTLE_LAST[7:0]);
    assign lock_complete     = (state == ACQUIRE) && sample_agreed && !saturation_counted
                             && code_in_window && (window_count == WINDOW_BITS'(LOCK_LAST));
    assign saturation_failed = sample_agreed && (saturation_run_next >= 6'(SATURATION_FAIL));
    assign lock_failed       = (state == ACQUIRE)
                             && (saturation_failed || acquire_count == ACQUIRE_BITS'(ACQUIRE_LIMIT - 1));
    assign saturation_lost   = saturation_run_next >= 6'(SATURATION_GRACE + SATURATION_LOSS);
    assign fb_window_end     = step_count[FB_WINDOW_BITS-1:0] == FB_WINDOW_BITS'(FB_WINDOW - 1);
    assign fb_slow           = window_fb_count <= FB_COUNT_BITS'(FB_WINDOW - FB_MISS);
    assign fb_fast           = window_fb_count >= FB_COUNT_BITS'(FB_WINDOW + FB_MISS);
    assign lock_lost         = (state == LOCKED) && (saturation_lost || (fb_window_end && (fb_slow || fb_fast)));
    assign moves_spent       = moves_unheld == MOVE_BITS'(BAND_MOVE_LIMIT);
    // Only a calibration centres. A stored code of 9 or 54 sits at the edge, and a relock
    // from it that ends its window one code beyond would otherwise move the band.
    assign centre_up         = auto_band && calibrating && !centred && (code_seen > 6'(CENTRE_HIGH))
                             && (band != 3'd7);
    assign centre_down       = auto_band && calibrating && !centred && (code_seen < 6'(CENTRE_LOW))
                             && (band != 3'd0);

    // A failed lock moves towards the saturated end, or the code's half after
    // a timeout. Loss of lock moves towards saturation, or against the FB count.
    always_comb begin
        if (lock_failed)          move_up = saturation_failed ? sat_hi_seen : (code_seen >= 6'd32);
        else if (saturation_lost) move_up = sat_hi_seen;
        else if (lock_lost)       move_up = fb_slow;
        else                      move_up = centre_up;
    end

    always_comb begin
        move_request   = 1'b0;
        relock_request = 1'b0;
        fail_request   = 1'b0;
        if (lock_failed) begin
            if (!auto_band || move_past_end || moves_spent || (after_move && failed_once))
                fail_request = 1'b1;
            else
                move_request = 1'b1;
        end else if (lock_complete && (centre_up || centre_down)) begin
            move_request = 1'b1;
        end else if (lock_lost) begin
            if (!auto_band)                        relock_request = 1'b1;
            else if (move_past_end || moves_spent) fail_request   = 1'b1;
            else                                   move_request   = 1'b1;
        end
    end

    assign point_taken  = go_taken || settle_end;
    assign go_taken     = go && (state != SETTLE);
    assign store_point  = lock_complete && !(centre_up || centre_down) && calibrating;
    assign point_stored = {msel, band, code_seen};

    // Static filter bypass
    // Released a few edges after the ring starts rather than with it, so the
    // references take the step of the ring's starting current while bypassed.
    logic [STATIC_BITS-1:0] static_count;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            bypass_static <= 1'b1;
            static_count  <= '0;
        end else if (bypass_static && !ring_rst) begin
            static_count <= static_count + 1'b1;
            if (static_count == STATIC_BITS'(STATIC_RELEASE - 1))
                bypass_static <= 1'b0;
        end
    end

    // Sequence
    // bypass_band rises with every hold and falls BAND_RELEASE edges after
    // the release, counted by acquire_count.
    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            state           <= SETTLE;
            step_count      <= '0;
            ring_rst        <= 1'b1;
            div_rst         <= 1'b1;
            bypass_band     <= 1'b1;
            load            <= 1'b1;
            hold            <= 1'b1;
            psel            <= PSEL_P4;
            band            <= '0;
            preset          <= '0;
            msel            <= '0;
            locked          <= 1'b0;
            loss_of_lock    <= 1'b0;
            busy            <= 1'b1;
            cal_fail        <= 1'b0;
            window_low      <= '0;
            window_high     <= '0;
            window_count    <= '0;
            window_fb_start <= '0;
            best_distance   <= '0;
            best_band       <= '0;
            acquire_count   <= '0;
            saturation_run  <= '0;
            run_length      <= '0;
            run_up          <= 1'b0;
            step_gap        <= '0;
            gear            <= 1'b0;
            gear_spent      <= 1'b0;
            gear_count      <= '0;
            calibrating     <= 1'b0;
            centred         <= 1'b0;
            after_move      <= 1'b0;
            failed_once     <= 1'b0;
            moves_unheld    <= '0;
            held_count      <= '0;
        end else begin
            saturation_run <= saturation_run_next;

            if (go_taken) begin
                // Mode change: hold, load and reset the divider on the edge
                // after the write, with the new point and P = 4
                hold         <= 1'b1;
                bypass_band  <= 1'b1;
                load         <= 1'b1;
                div_rst      <= 1'b1;
                psel         <= PSEL_P4;
                msel         <= point_in_use[11:9];
                locked       <= 1'b0;
                loss_of_lock <= 1'b0;
                cal_fail     <= 1'b0;
                busy         <= 1'b1;
                centred      <= 1'b0;
                after_move   <= 1'b0;
                failed_once  <= 1'b0;
                moves_unheld <= '0;
                step_count   <= '0;
                calibrating  <= calibrate;
                if (calibrate) begin
                    band   <= '0;
                    preset <= 6'd32;
                    state  <= SEARCH;
                end else begin
                    band   <= point_in_use[8:6];
                    preset <= point_in_use[5:0];
                    state  <= START;
                end
            end else if (move_request || relock_request) begin
                // Band move or relock, with the same hold and release as a mode change
                hold        <= 1'b1;
                bypass_band <= 1'b1;
                load        <= 1'b1;
                div_rst     <= 1'b1;
                psel        <= PSEL_P4;
                locked      <= 1'b0;
                busy        <= 1'b1;
                step_count  <= '0;
                state       <= START;
                if (move_request) begin
                    band       <= move_up ? band + 3'd1 : band - 3'd1;
                    preset     <= move_up ? preset_up : preset_down;
                    after_move <= 1'b1;
                end
                // a centring move follows a lock and is bounded by centred
                if (move_request && !lock_complete) moves_unheld <= moves_unheld + 1'b1;
                if (lock_failed)   failed_once  <= failed_once || after_move;
                if (lock_complete) centred      <= 1'b1;
                if (lock_lost)     loss_of_lock <= 1'b1;
            end else if (fail_request) begin
                // a failed lock may come with the gear engaged
                if (lock_failed) psel <= PSEL_P4;
                gear        <= 1'b0;
                bypass_band <= 1'b0;
                cal_fail    <= 1'b1;
                busy        <= 1'b0;
                locked      <= 1'b0;
                state       <= FAILED;
                if (lock_lost) loss_of_lock <= 1'b1;
            end else begin
                case (state)
                    SETTLE: begin
                        psel       <= PSEL_P4;
                        band       <= settle_point[8:6];
                        preset     <= settle_point[5:0];
                        msel       <= settle_point[11:9];
                        step_count <= step_count + 8'd1;
                        if (settle_end) begin
                            ring_rst    <= 1'b0;
                            step_count  <= '0;
                            calibrating <= calibrate;
                            if (calibrate) begin
                                band   <= '0;
                                preset <= 6'd32;
                                state  <= SEARCH;
                            end else begin
                                state <= START;
                            end
                        end
                    end

                    // Counter held at code 32, FB counted in each band once
                    // the band's current has settled
                    SEARCH: begin
                        div_rst    <= 1'b0;
                        step_count <= step_count + 8'd1;
                        if (step_count == 8'(SEARCH_SETTLE - 1))
                            window_fb_start <= fb_count;
                        if (step_count == 8'(SEARCH_LAST)) begin
                            step_count <= '0;
                            if (search_nearer) begin
                                best_band     <= band;
                                best_distance <= search_distance;
                            end
                            // Bands run faster as they rise, so the search
                            // stops at the first count that reaches the target.
                            if (window_fb_count >= FB_COUNT_BITS'(SEARCH_WINDOW) || band == 3'd7) begin
                                band    <= search_nearer ? band : best_band;
                                div_rst <= 1'b1;
                                state   <= START;
                            end else begin
                                band <= band + 3'd1;
                            end
                        end
                    end

                    // Hold, then release the divider and close the loop on one edge
                    START: begin
                        psel       <= PSEL_P4;
                        step_count <= step_count + 8'd1;
                        // Hold falls with the divider release, so the next REF
                        // edge is the first one the detector sees and it pairs
                        // with the first FB edge, N output cycles later.
                        if (step_count == START_LAST[7:0]) begin
                            load           <= 1'b0;
                            div_rst        <= 1'b0;
                            hold           <= 1'b0;
                            window_low     <= code_seen;
                            window_high    <= code_seen;
                            window_count   <= '0;
                            acquire_count  <= '0;
                            saturation_run <= '0;
                            run_length     <= '0;
                            run_up         <= 1'b1;
                            step_gap       <= '0;
                            gear           <= 1'b0;
                            gear_spent     <= 1'b0;
                            gear_count     <= '0;
                            step_count     <= '0;
                            state          <= ACQUIRE;
                        end
                    end

                    // Cycles whose samples disagree neither count nor restart
                    // the window, since the code was moving at the sample.
                    ACQUIRE: begin
                        psel          <= gear_next ? PSEL_P1 : PSEL_P4;
                        acquire_count <= acquire_count + 1'b1;
                        if (acquire_count == ACQUIRE_BITS'(BAND_RELEASE - 1))
                            bypass_band <= 1'b0;
                        run_length    <= run_length_next;
                        if (step_seen) begin
                            run_up   <= sample_rose;
                            step_gap <= '0;
                        end else if (!step_late) begin
                            step_gap <= step_gap + 1'b1;
                        end
                        if (gear_engage) begin
                            gear       <= 1'b1;
                            gear_spent <= 1'b1;
                            gear_count <= '0;
                        end else if (gear_release) begin
                            gear <= 1'b0;
                        end else if (gear) begin
                            gear_count <= gear_count + 1'b1;
                        end
                        if (lock_complete) begin
                            locked          <= 1'b1;
                            gear            <= 1'b0;
                            busy            <= 1'b0;
                            psel            <= p_lock;
                            load            <= 1'b1;
                            preset          <= preset_lock;
                            calibrating     <= 1'b0;
                            after_move      <= 1'b0;
                            failed_once     <= 1'b0;
                            held_count      <= '0;
                            window_fb_start <= fb_count;
                            step_count      <= '0;
                            state           <= LOCKED;
                        end else if (sample_agreed) begin
                            if (saturation_counted || !code_in_window) begin
                                window_low   <= code_seen;
                                window_high  <= code_seen;
                                window_count <= '0;
                            end else begin
                                window_low   <= window_low_next;
                                window_high  <= window_high_next;
                                window_count <= window_count + 1'b1;
                            end
                        end
                    end

                    // FB counted in windows of 32 cycles from the lock
                    LOCKED: begin
                        psel       <= p_lock;
                        load       <= 1'b0;
                        step_count <= step_count + 8'd1;
                        if (fb_window_end)
                            window_fb_start <= fb_count;
                        if (held_count == HOLD_BITS'(LOCK_HOLD_CYCLES - 1))
                            moves_unheld <= '0;
                        else
                            held_count <= held_count + 1'b1;
                    end

                    default: begin
                    end
                endcase
            end
        end
    end

endmodule
