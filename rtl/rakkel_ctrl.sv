// Rakkel loop controller, start-up and lock detection
//
// After reset the controller holds the ring and the loop for 128 REF cycles
// while the bias settles and starts the ring. Four cycles later it releases
// the divider and closes the loop with the acquisition prescale on the same
// REF edge. Code and saturation flags are sampled on the falling edge of REF
// and used only when two successive samples agree. Lock is declared when the
// agreed code stays within two counts of its window start for 32 cycles.

module rakkel_ctrl #(
    parameter int SETTLE_CYCLES = 128,
    parameter int START_CYCLES  = 4,
    parameter int LOCK_CYCLES   = 32,
    parameter int LOCK_SPAN     = 2,
    parameter int FB_COUNT_BITS = 8
) (
    input  logic       ref_clock,  // REF; ref is a SystemVerilog keyword
    input  logic       rst_n,
    input  logic       fb,
    input  logic [5:0] code,
    input  logic       sat_hi,
    input  logic       sat_lo,
    input  logic [2:0] op_n,
    input  logic [2:0] op_band,
    input  logic [5:0] op_preset,
    input  logic [1:0] p_acq,
    input  logic [1:0] p_lock,
    output logic [2:0] band,
    output logic [5:0] preset,
    output logic       load,
    output logic [1:0] psel,
    output logic       hold,
    output logic [2:0] msel,
    output logic       ring_rst,
    output logic       div_rst,
    output logic       locked,
    output logic [5:0] code_seen,
    output logic       fb_active
);

    // Sequence states
    // Band search, relock and failure states take the free encodings.
    typedef enum logic [2:0] {
        SETTLE  = 3'd0,
        START   = 3'd1,
        ACQUIRE = 3'd2,
        LOCKED  = 3'd3
    } state_type;

    // The reset synchroniser uses two of the settle edges and the first
    // state edge follows it, so the settle count stops three edges early.
    localparam int SETTLE_LAST = SETTLE_CYCLES - 3;
    localparam int START_LAST  = START_CYCLES - 1;
    localparam int LOCK_LAST   = LOCK_CYCLES - 1;
    localparam int WINDOW_BITS = $clog2(LOCK_CYCLES);
    localparam logic signed [6:0] SPAN_HIGH = 7'(LOCK_SPAN);
    localparam logic signed [6:0] SPAN_LOW  = 7'(-LOCK_SPAN);

    state_type  state;
    logic [7:0] step_count;
    logic [WINDOW_BITS-1:0] window_count;
    logic [5:0] window_base;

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
    logic       sat_hi_seen;
    logic       sat_lo_seen;

    always_ff @(negedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            sample_recent  <= '0;
            sample_earlier <= '0;
            sample_agreed  <= 1'b0;
            sat_hi_seen    <= 1'b0;
            sat_lo_seen    <= 1'b0;
            code_seen      <= '0;
        end else begin
            sample_recent  <= {sat_hi, sat_lo, code};
            sample_earlier <= sample_recent;
            sample_agreed  <= (sample_recent == sample_earlier);
            if (sample_recent == sample_earlier)
                {sat_hi_seen, sat_lo_seen, code_seen} <= sample_recent;
        end
    end

    // Lock window test
    logic signed [6:0] code_offset;
    logic              code_in_window;
    logic              code_saturated;

    assign code_offset    = $signed({1'b0, code_seen}) - $signed({1'b0, window_base});
    assign code_in_window = (code_offset <= SPAN_HIGH) && (code_offset >= SPAN_LOW);
    assign code_saturated = sat_hi_seen || sat_lo_seen;

    // Start-up and lock sequence
    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            state        <= SETTLE;
            step_count   <= '0;
            ring_rst     <= 1'b1;
            div_rst      <= 1'b1;
            load         <= 1'b1;
            hold         <= 1'b1;
            psel         <= 2'b01;
            locked       <= 1'b0;
            window_base  <= '0;
            window_count <= '0;
        end else begin
            case (state)
                SETTLE: begin
                    psel       <= p_acq;
                    step_count <= step_count + 8'd1;
                    if (step_count == SETTLE_LAST[7:0]) begin
                        ring_rst   <= 1'b0;
                        step_count <= '0;
                        state      <= START;
                    end
                end
                START: begin
                    psel       <= p_acq;
                    step_count <= step_count + 8'd1;
                    // Hold falls with the divider release, so the next REF
                    // edge is the first one the detector sees and it pairs
                    // with the first FB edge, N output cycles later.
                    if (step_count == START_LAST[7:0]) begin
                        load         <= 1'b0;
                        div_rst      <= 1'b0;
                        hold         <= 1'b0;
                        window_base  <= code_seen;
                        window_count <= '0;
                        step_count   <= '0;
                        state        <= ACQUIRE;
                    end
                end
                // Cycles whose samples disagree neither count nor restart
                // the window, since the code was moving at the sample.
                ACQUIRE: begin
                    psel <= p_acq;
                    if (sample_agreed) begin
                        if (code_saturated || !code_in_window) begin
                            window_base  <= code_seen;
                            window_count <= '0;
                        end else if (window_count == WINDOW_BITS'(LOCK_LAST)) begin
                            locked <= 1'b1;
                            psel   <= p_lock;
                            state  <= LOCKED;
                        end else begin
                            window_count <= window_count + 1'b1;
                        end
                    end
                end
                LOCKED: begin
                    psel <= p_lock;
                end
                default: begin
                    state <= SETTLE;
                end
            endcase
        end
    end

    // Operating point
    // Band, preset and N follow the inputs while the counter is loaded and
    // are frozen once the loop runs.
    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            band   <= '0;
            preset <= '0;
            msel   <= '0;
        end else if (state == SETTLE || state == START) begin
            band   <= op_band;
            preset <= op_preset;
            msel   <= op_n;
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

endmodule
