//------------------------------------------------------------------------------
// ilcm_ctrl.sv  Sequencer, calibration, align loop, FTL and lock
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

module ilcm_ctrl #(
    parameter int FRAC_BITS          = 6,
    parameter int RESET_CONTROL      = 'h0078,
    parameter int RESET_BAND         = 8,
    parameter int RESET_DAC          = 512,
    parameter int RESET_FRAC         = 0,
    parameter int RESET_DTC          = 512,
    parameter int RESET_WCODE        = 0,
    parameter int RESET_LFSR         = 'h53,
    parameter int RESET_SLIP_CODES   = 770,
    parameter int RESET_SLIP_MARGIN  = 77,
    parameter int RESET_DIV_RELEASE  = 2,
    parameter int RESET_TRACK_CYCLE  = 0,
    parameter int RESET_RELOCK_LIMIT = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        cnt,

    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    output logic [14:0] band,
    output logic [9:0]  dac,
    output logic [9:0]  dtc,
    output logic [1:0]  wcode,
    output logic        inj_en,
    output logic        slip,
    output logic        div_rst,
    output logic        en,
    output logic        lock,
    output logic        cal_fail
);

    //--------------------------------------------------------------------------
    // Constants
    //--------------------------------------------------------------------------

    localparam int ACC_BITS       = 10 + FRAC_BITS;
    localparam int DTC_MAX        = 1023;
    localparam int DAC_MAX        = 1023;
    localparam int DAC_MID        = 512;
    localparam int SLIPS_UP       = 15;
    localparam int SLIPS_HALF     = 8;

    // The swallow reaches div within one ref cycle of the slip edge. One more
    // cycle of decisions is dropped in case tspc16 acts a cycle late.
    localparam int SLIP_SETTLE    = 2;

    localparam int BIAS_CYCLES    = 20;
    localparam int INJECT_CYCLES  = 16;
    localparam int WAKE_CYCLES    = 16;
    localparam int SETTLE_CYCLES  = 32;

    localparam int SHORT_CYCLES   = 1024;
    localparam int LONG_CYCLES    = 4096;
    localparam int SHORT_TARGET   = 256;
    localparam int LONG_TARGET    = 1024;
    localparam int COUNT_LIMIT    = 1;

    // The DAC search is timed, not counted: 1024 cnt periods in ref cycles
    // resolve about 1 MHz where a 4096-cycle count resolves 3.9 MHz.
    localparam int SPAN_EDGES     = 1024;
    localparam int SPAN_TARGET    = 4096;
    localparam int SPAN_LIMIT     = 8191;
    localparam int ARM_CYCLES     = 64;

    localparam int RESET_CYCLES   = 4;
    localparam int RELEASE_CYCLES = 8;

    // A code set on edge n reaches refd on edge n+1, and that decision is
    // read on edge n+2. One more edge covers a detector that answers late.
    localparam int DWELL_CYCLES   = 3;

    // ALIGN only has to land near the edge, and the align loop finishes the
    // job in TRACK, so the sweep steps 8 codes at a time.
    localparam int SWEEP_STRIDE   = 8;

    localparam int WINDOW         = 64;
    localparam int BALANCE        = 16;
    localparam int RUNAWAY        = 64;

    // A DAC search that ends this close to an end leaves too little range for
    // the drift that the FTL must follow, and is run once more in the
    // neighbouring band.
    localparam int END_GUARD      = 64;

    localparam logic [3:0] STATE_BIAS     = 4'd0;
    localparam logic [3:0] STATE_BAND     = 4'd1;
    localparam logic [3:0] STATE_FINE     = 4'd2;
    localparam logic [3:0] STATE_INJECT   = 4'd3;
    localparam logic [3:0] STATE_ALIGN    = 4'd4;
    localparam logic [3:0] STATE_TRACK    = 4'd5;
    localparam logic [3:0] STATE_STANDBY  = 4'd6;
    localparam logic [3:0] STATE_WAKE     = 4'd7;
    localparam logic [3:0] STATE_CAL_FAIL = 4'd8;

    localparam bit RESET_BRINGUP = RESET_CONTROL[2];
    localparam bit RESET_SKIP_EN = RESET_CONTROL[5];

    //--------------------------------------------------------------------------
    // Reset synchroniser
    //--------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       hold;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign hold = !reset_sync[1];

    //--------------------------------------------------------------------------
    // Register block
    //--------------------------------------------------------------------------

    logic                 restart;
    logic                 standby_request;
    logic                 bringup;
    logic                 align_en;
    logic                 ftl_en;
    logic                 skip_en;
    logic                 slip_en;
    logic [3:0]           band_preset;
    logic [9:0]           dac_preset;
    logic [FRAC_BITS-1:0] frac_preset;
    logic [9:0]           dtc_preset;
    logic [7:0]           lfsr_preset;
    logic [9:0]           slip_codes;
    logic [9:0]           slip_margin;
    logic [7:0]           div_release;
    logic [7:0]           track_cycle;
    logic [7:0]           relock_limit;

    logic [3:0]           state_q;
    logic [3:0]           band_q;
    logic [ACC_BITS-1:0]  acc;
    logic [9:0]           dtc_code;
    logic [12:0]          count_q;
    logic                 lock_q;
    logic                 ref_lost;
    logic                 lost_event;
    logic                 recal_event;

    ilcm_regs #(
        .FRAC_BITS          (FRAC_BITS),
        .RESET_CONTROL      (RESET_CONTROL),
        .RESET_BAND         (RESET_BAND),
        .RESET_DAC          (RESET_DAC),
        .RESET_FRAC         (RESET_FRAC),
        .RESET_DTC          (RESET_DTC),
        .RESET_WCODE        (RESET_WCODE),
        .RESET_LFSR         (RESET_LFSR),
        .RESET_SLIP_CODES   (RESET_SLIP_CODES),
        .RESET_SLIP_MARGIN  (RESET_SLIP_MARGIN),
        .RESET_DIV_RELEASE  (RESET_DIV_RELEASE),
        .RESET_TRACK_CYCLE  (RESET_TRACK_CYCLE),
        .RESET_RELOCK_LIMIT (RESET_RELOCK_LIMIT)
    ) registers (
        .clk             (clk),
        .rst_n           (rst_n),
        .write           (reg_write),
        .address         (reg_address),
        .write_data      (reg_write_data),
        .read_data       (reg_read_data),
        .restart         (restart),
        .standby         (standby_request),
        .bringup         (bringup),
        .align_en        (align_en),
        .ftl_en          (ftl_en),
        .skip_en         (skip_en),
        .slip_en         (slip_en),
        .band_preset     (band_preset),
        .dac_preset      (dac_preset),
        .frac_preset     (frac_preset),
        .dtc_preset      (dtc_preset),
        .wcode           (wcode),
        .lfsr_preset     (lfsr_preset),
        .slip_codes      (slip_codes),
        .slip_margin     (slip_margin),
        .div_release     (div_release),
        .track_cycle     (track_cycle),
        .relock_limit    (relock_limit),
        .lock            (lock),
        .cal_fail        (cal_fail),
        .ref_lost        (ref_lost),
        .state           (state_q),
        .lost_event      (lost_event),
        .recal_event     (recal_event),
        .band_live       (band_q),
        .dac_live        (acc[ACC_BITS-1 -: 10]),
        .frac_live       (acc[FRAC_BITS-1:0]),
        .dtc_live        (dtc_code),
        .count_live      (count_q)
    );

    //--------------------------------------------------------------------------
    // Watchdog
    //--------------------------------------------------------------------------

    ilcm_watchdog watchdog (
        .clk      (clk),
        .cnt      (cnt),
        .rst_n    (rst_n),
        .ref_lost (ref_lost)
    );

    logic [1:0] ref_lost_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            ref_lost_sync <= 2'b00;
        else
            ref_lost_sync <= {ref_lost_sync[0], ref_lost};

    //--------------------------------------------------------------------------
    // Clock gate
    //--------------------------------------------------------------------------

    // The enable moves on the falling edge, so the gated clock never glitches.
    // Standby stops every register below; the register block, the reset
    // synchroniser, the watchdog and this enable keep the ungated clock.
    logic gate_q;
    logic gclk;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            gate_q <= 1'b1;
        else
            gate_q <= !(state_q == STATE_STANDBY && standby_request && !restart);

    assign gclk = clk & gate_q;

    //--------------------------------------------------------------------------
    // Count of cnt edges
    //--------------------------------------------------------------------------

    logic [2:0]  cnt_sync;
    logic        cnt_rise;
    logic [12:0] timer_q;
    logic [12:0] edges_q;
    logic [12:0] count_value;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n)
            cnt_sync <= 3'b000;
        else
            cnt_sync <= {cnt_sync[1:0], cnt};

    assign cnt_rise    = cnt_sync[1] && !cnt_sync[2];
    assign count_value = edges_q + 13'(cnt_rise);

    function automatic logic [12:0] distance(input logic [12:0] value, input logic [12:0] target);
        return (value >= target) ? value - target : target - value;
    endfunction

    //--------------------------------------------------------------------------
    // Sequencer
    //--------------------------------------------------------------------------

    localparam logic [1:0] PHASE_SETTLE       = 2'd0;
    localparam logic [1:0] PHASE_COUNT        = 2'd1;
    localparam logic [1:0] PHASE_ARM          = 2'd2;
    localparam logic [1:0] PHASE_SPAN         = 2'd3;

    localparam logic       FINE_SEARCH        = 1'b0;
    localparam logic       FINE_VERIFY        = 1'b1;

    localparam logic [2:0] ALIGN_RESET    = 3'd0;
    localparam logic [2:0] ALIGN_RELEASE  = 3'd1;
    localparam logic [2:0] ALIGN_SWEEP    = 3'd2;
    localparam logic [2:0] ALIGN_RESLIP   = 3'd3;
    localparam logic [2:0] ALIGN_FINISH   = 3'd4;

    logic [3:0] state_next;
    logic       enter_band;
    logic       enter_fine;
    logic       enter_inject;
    logic       enter_align;
    logic       enter_track;
    logic       enter_cal_fail;
    logic       enter_wake;
    logic       bringup_load;

    logic       band_done;
    logic       fine_done;
    logic       fine_fail;
    logic       align_done;
    logic       loss;
    logic       ref_lost_event;
    logic       recalibrate;

    always_comb begin
        state_next     = state_q;
        enter_band     = 1'b0;
        enter_fine     = 1'b0;
        enter_inject   = 1'b0;
        enter_align    = 1'b0;
        enter_track    = 1'b0;
        enter_cal_fail = 1'b0;
        enter_wake     = 1'b0;
        bringup_load   = 1'b0;

        if (hold) begin
            state_next = state_q;
        end else if (restart) begin
            if (bringup) begin
                state_next   = STATE_TRACK;
                enter_track  = 1'b1;
                bringup_load = 1'b1;
            end else begin
                state_next = STATE_BIAS;
            end
        end else begin
            case (state_q)
                STATE_BIAS: begin
                    if (timer_q == 13'd0) begin
                        state_next = STATE_BAND;
                        enter_band = 1'b1;
                    end
                end
                STATE_BAND: begin
                    if (band_done) begin
                        state_next = STATE_FINE;
                        enter_fine = 1'b1;
                    end
                end
                STATE_FINE: begin
                    if (fine_fail) begin
                        state_next     = STATE_CAL_FAIL;
                        enter_cal_fail = 1'b1;
                    end else if (fine_done) begin
                        state_next   = STATE_INJECT;
                        enter_inject = 1'b1;
                    end
                end
                STATE_INJECT: begin
                    if (timer_q == 13'd0) begin
                        state_next  = STATE_ALIGN;
                        enter_align = 1'b1;
                    end
                end
                STATE_ALIGN, STATE_TRACK: begin
                    if (standby_request) begin
                        state_next = STATE_STANDBY;
                    end else if (recalibrate) begin
                        state_next = STATE_BAND;
                        enter_band = 1'b1;
                    end else if (ref_lost_event || loss) begin
                        state_next  = STATE_ALIGN;
                        enter_align = 1'b1;
                    end else if (state_q == STATE_ALIGN && align_done) begin
                        state_next  = STATE_TRACK;
                        enter_track = 1'b1;
                    end
                end
                STATE_STANDBY: begin
                    if (!standby_request) begin
                        state_next = STATE_WAKE;
                        enter_wake = 1'b1;
                    end
                end
                STATE_WAKE: begin
                    if (timer_q == 13'd0) begin
                        state_next  = STATE_ALIGN;
                        enter_align = 1'b1;
                    end
                end
                default: begin
                    state_next = STATE_CAL_FAIL;
                end
            endcase
        end
    end

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n)
            state_q <= RESET_BRINGUP ? STATE_TRACK : STATE_BIAS;
        else
            state_q <= state_next;

    //--------------------------------------------------------------------------
    // Calibration
    //--------------------------------------------------------------------------

    logic [1:0]  phase_q;
    logic        fine_mode_q;
    logic [3:0]  bit_q;
    logic [9:0]  sar_q;
    logic        pick_q;
    logic [12:0] last_count_q;
    logic [3:0]  last_trial_q;
    logic [3:0]  other_band_q;
    logic [12:0] span_q;

    logic        settle_end;
    logic        count_end;
    logic        timed;
    logic        arm_timeout;
    logic        span_end;
    logic [12:0] span_value;
    logic        measure_end;
    logic [9:0]  trial;
    logic [3:0]  band_trial;
    logic        band_kept;
    logic [3:0]  band_sar_next;
    logic [3:0]  band_other;
    logic [3:0]  band_pick;
    logic        fine_kept;
    logic [9:0]  fine_sar_next;
    logic        fine_verified;
    logic        fine_moved_q;
    logic        fine_near_top;
    logic        fine_near_bottom;
    logic        fine_move;

    assign settle_end    = phase_q == PHASE_SETTLE && timer_q == 13'd0;
    assign count_end     = phase_q == PHASE_COUNT && timer_q == 13'd0;
    assign trial         = sar_q | (10'd1 << bit_q);
    assign band_trial    = trial[3:0];

    // Timed windows: wait for a cnt edge, then count ref cycles over
    // SPAN_EDGES cnt periods. A dead oscillator reads as the slowest one.
    assign timed       = fine_mode_q != FINE_VERIFY;
    assign arm_timeout = phase_q == PHASE_ARM && !cnt_rise && timer_q == 13'd0;
    assign span_end    = arm_timeout
                         || phase_q == PHASE_SPAN && (edges_q + 13'(cnt_rise) == 13'(SPAN_EDGES)
                                                      || span_q == 13'(SPAN_LIMIT - 1));
    assign span_value  = (arm_timeout || edges_q + 13'(cnt_rise) != 13'(SPAN_EDGES))
                         ? 13'(SPAN_LIMIT) : span_q + 13'd1;
    assign measure_end = state_q == STATE_FINE && (timed ? span_end : count_end);

    // Band index up means more capacitance, so a fast count keeps the bit
    assign band_kept     = count_value > 13'(SHORT_TARGET);
    assign band_sar_next = band_kept ? band_trial : sar_q[3:0];
    assign band_other    = !band_kept ? band_sar_next : (band_trial == 4'd15 ? 4'd15 : band_trial + 4'd1);

    // Closer of the last two bands: the long count of one against four times
    // the short count of the other
    assign band_pick     = distance(count_value, 13'(LONG_TARGET))
                           <= distance({last_count_q[10:0], 2'b00}, 13'(LONG_TARGET))
                           ? other_band_q : last_trial_q;

    // DAC search: a slow span keeps the bit
    assign fine_kept     = span_value >= 13'(SPAN_TARGET);
    assign fine_sar_next = fine_kept ? trial : sar_q;
    assign fine_verified = distance(count_value, 13'(LONG_TARGET)) <= 13'(COUNT_LIMIT);

    // Band index down is faster, so a result near the top moves to index - 1
    assign fine_near_top    = fine_sar_next >= 10'(DAC_MAX - END_GUARD) && band_q != 4'd0;
    assign fine_near_bottom = fine_sar_next <= 10'(END_GUARD) && band_q != 4'd15;
    assign fine_move        = measure_end && fine_mode_q == FINE_SEARCH && bit_q == 4'd0 && !fine_moved_q
                              && (fine_near_top || fine_near_bottom);

    assign band_done = state_q == STATE_BAND && count_end && pick_q;
    assign fine_fail = measure_end && fine_mode_q == FINE_VERIFY && !fine_verified;
    assign fine_done = measure_end && fine_mode_q == FINE_VERIFY && fine_verified;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            phase_q          <= PHASE_SETTLE;
            fine_mode_q      <= FINE_SEARCH;
            bit_q            <= 4'd0;
            sar_q            <= 10'd0;
            pick_q           <= 1'b0;
            last_count_q     <= 13'd0;
            last_trial_q     <= 4'd0;
            other_band_q     <= 4'd0;
            span_q           <= 13'd0;
            fine_moved_q     <= 1'b0;
        end else if (enter_band) begin
            phase_q <= PHASE_SETTLE;
            bit_q   <= 4'd3;
            sar_q   <= 10'd0;
            pick_q  <= 1'b0;
        end else if (enter_fine) begin
            phase_q      <= PHASE_SETTLE;
            fine_mode_q  <= FINE_SEARCH;
            fine_moved_q <= 1'b0;
            bit_q        <= 4'd9;
            sar_q        <= 10'd0;
        end else if (fine_move) begin
            phase_q      <= PHASE_SETTLE;
            fine_moved_q <= 1'b1;
            bit_q        <= 4'd9;
            sar_q        <= 10'd0;
        end else if (state_q == STATE_BAND || state_q == STATE_FINE) begin
            span_q <= span_q + 13'd1;
            if (settle_end)
                phase_q <= (state_q == STATE_FINE && timed) ? PHASE_ARM : PHASE_COUNT;
            if (phase_q == PHASE_ARM && cnt_rise) begin
                phase_q <= PHASE_SPAN;
                span_q  <= 13'd0;
            end

            // band search
            if (count_end && state_q == STATE_BAND && !pick_q) begin
                phase_q      <= PHASE_SETTLE;
                sar_q        <= {6'd0, band_sar_next};
                last_count_q <= count_value;
                last_trial_q <= band_trial;
                if (bit_q == 4'd0) begin
                    pick_q       <= 1'b1;
                    other_band_q <= band_other;
                end else begin
                    bit_q <= bit_q - 4'd1;
                end
            end

            // DAC search and its check
            if (measure_end && fine_mode_q == FINE_SEARCH) begin
                phase_q <= PHASE_SETTLE;
                sar_q   <= fine_sar_next;
                if (bit_q != 4'd0)
                    bit_q <= bit_q - 4'd1;
                else
                    fine_mode_q <= FINE_VERIFY;
            end
        end
    end

    //--------------------------------------------------------------------------
    // Slip engine
    //--------------------------------------------------------------------------

    localparam logic [1:0] JUMP_NONE = 2'd0;
    localparam logic [1:0] JUMP_UP   = 2'd1;
    localparam logic [1:0] JUMP_DOWN = 2'd2;

    logic       slip_start;
    logic [3:0] slip_count;
    logic [1:0] slip_jump;

    logic [3:0] slips_left;
    logic [1:0] blank;
    logic [1:0] jump_q;
    logic       slip_q;
    logic       slip_last;
    logic [1:0] slip_last_jump;
    logic       slip_idle;

    assign slip_last      = (slip_start && slips_left == 4'd0 && slip_count == 4'd1)
                            || (slips_left == 4'd1 && !slip_q);
    assign slip_last_jump = (slips_left == 4'd0) ? slip_jump : jump_q;
    assign slip_idle      = slips_left == 4'd0 && blank == 2'd0 && !slip_q;

    // One ref cycle high and one low for each swallowed 2 GHz cycle
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            slips_left <= 4'd0;
            blank      <= 2'd0;
            jump_q     <= JUMP_NONE;
            slip_q     <= 1'b0;
        end else if (!hold) begin
            slip_q <= 1'b0;
            if (blank != 2'd0)
                blank <= blank - 2'd1;

            if (slips_left != 4'd0) begin
                if (!slip_q) begin
                    slip_q     <= 1'b1;
                    slips_left <= slips_left - 4'd1;
                    if (slips_left == 4'd1)
                        blank <= 2'(SLIP_SETTLE);
                end
            end else if (slip_start) begin
                slip_q     <= 1'b1;
                slips_left <= slip_count - 4'd1;
                jump_q     <= slip_jump;
                if (slip_count == 4'd1)
                    blank <= 2'(SLIP_SETTLE);
            end
        end
    end

    //--------------------------------------------------------------------------
    // Tracking cycle count
    //--------------------------------------------------------------------------

    logic [7:0] cycle;
    logic [7:0] start_cycle_q;
    logic [7:0] start_cycle_load;
    logic       track;
    logic       track_next;

    assign start_cycle_load = bringup_load ? track_cycle : 8'd0;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            cycle         <= 8'd0;
            start_cycle_q <= 8'(RESET_TRACK_CYCLE);
        end else if (enter_track) begin
            cycle         <= 8'd0;
            start_cycle_q <= start_cycle_load;
        end else if (!hold && cycle != 8'hff) begin
            cycle <= cycle + 8'd1;
        end
    end

    // Decisions and skips start at start_cycle_q. A bring-up start sets it,
    // since div must run and the DTC must meet its edge first.
    assign track      = !hold && state_q == STATE_TRACK && cycle >= start_cycle_q;
    assign track_next = state_next == STATE_TRACK && !enter_track
                        && {1'b0, cycle} + 9'd1 >= {1'b0, start_cycle_q};

    //--------------------------------------------------------------------------
    // Skip slot selection
    //--------------------------------------------------------------------------

    // Registers below describe the cycle that follows the current ref edge, so
    // inj_en is low for exactly the cycle before a skipped pulse.
    logic [3:0] index;
    logic [7:0] lfsr;
    logic [1:0] skip_pipe;

    logic [3:0] index_next;
    logic [7:0] lfsr_next;
    logic [7:0] lfsr_seed;
    logic       skip_next;
    logic       skip_first;

    function automatic logic [7:0] lfsr_step(input logic [7:0] state);
        // x^8 + x^6 + x^5 + x^4 + 1, period 255
        return {state[6:0], state[7] ^ state[5] ^ state[4] ^ state[3]};
    endfunction

    localparam logic [7:0] RESET_SEED       = (RESET_LFSR % 256 == 0) ? 8'd1 : 8'(RESET_LFSR);
    localparam bit         RESET_SKIP_FIRST = RESET_BRINGUP && RESET_SKIP_EN && RESET_TRACK_CYCLE == 0
                                              && RESET_SEED[3:0] == 4'd0;

    // An all-zero seed would lock the LFSR, so it is replaced by 1
    assign lfsr_seed  = (lfsr_preset == 8'd0) ? 8'd1 : lfsr_preset;
    assign skip_first = skip_en && start_cycle_load == 8'd0 && lfsr_seed[3:0] == 4'd0;

    assign index_next = index + 4'd1;
    assign lfsr_next  = (index == 4'd15) ? lfsr_step(lfsr) : lfsr;
    assign skip_next  = skip_en && track_next && (index_next == lfsr_next[3:0]);

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            index     <= 4'd0;
            lfsr      <= RESET_SEED;
            skip_pipe <= {1'b0, RESET_SKIP_FIRST};
        end else if (enter_track) begin
            index     <= 4'd0;
            lfsr      <= lfsr_seed;
            skip_pipe <= {1'b0, skip_first};
        end else if (!hold) begin
            index     <= index_next;
            lfsr      <= lfsr_next;
            skip_pipe <= {skip_pipe[0], skip_next};
        end
    end

    //--------------------------------------------------------------------------
    // Decision routing
    //--------------------------------------------------------------------------

    logic decide;
    logic ftl_decision;
    logic align_decision;

    // The skipped edge's sample, taken one edge later, carries the drift
    assign ftl_decision   = skip_pipe[1];
    assign decide         = track && slips_left == 4'd0 && blank == 2'd0;
    assign align_decision = decide && align_en && !ftl_decision;

    //--------------------------------------------------------------------------
    // DAC range
    //--------------------------------------------------------------------------

    // TRACK never hops a band, because vtune settles far slower than a band
    // switch. An FTL code at either DAC end recalibrates instead.
    logic [9:0] dac_code;
    logic       dac_end;

    assign dac_code = acc[ACC_BITS-1 -: 10];
    assign dac_end  = track && ftl_en && (dac_code == 10'd0 || dac_code == 10'(DAC_MAX));

    //--------------------------------------------------------------------------
    // DTC ends
    //--------------------------------------------------------------------------

    logic [10:0] code_up;
    logic [10:0] code_down;
    logic        near_low;
    logic        near_high;
    logic        slip_trigger_low;
    logic        slip_trigger_high;

    assign code_up   = {1'b0, dtc_code} + {1'b0, slip_codes};
    assign code_down = {1'b0, dtc_code} - {1'b0, slip_codes};
    assign near_low  = dtc_code <= slip_margin;
    assign near_high = {1'b0, dtc_code} + {1'b0, slip_margin} >= 11'(DTC_MAX);

    // Low end takes one slip, div moving 500 ps later. High end takes fifteen,
    // which move div 500 ps earlier modulo the ref period.
    assign slip_trigger_low  = decide && slip_en && near_low;
    assign slip_trigger_high = decide && slip_en && near_high && !near_low;

    //--------------------------------------------------------------------------
    // Alignment
    //--------------------------------------------------------------------------

    logic [2:0]  align_phase_q;
    logic        level_q;
    logic        dwell_end;
    logic        found;
    logic        falling;
    logic        swept;
    logic [10:0] mid_stay;
    logic [10:0] mid_up;
    logic [10:0] mid_down;
    logic        choose_up;
    logic        choose_down;

    function automatic logic [10:0] from_mid(input logic [10:0] code);
        return (code >= 11'(DAC_MID)) ? code - 11'(DAC_MID) : 11'(DAC_MID) - code;
    endfunction

    assign dwell_end = state_q == STATE_ALIGN && align_phase_q == ALIGN_SWEEP && timer_q == 13'd0;
    assign found     = dwell_end && !level_q && early;
    assign falling   = dwell_end && level_q && !early;
    assign swept     = dwell_end && !found && !falling && dtc_code > 10'(DTC_MAX - SWEEP_STRIDE);

    // Of the found edge and its copies one slip either way, keep the one
    // nearest the middle of the DTC
    assign mid_stay    = from_mid({1'b0, dtc_code});
    assign mid_up      = from_mid(code_up);
    assign mid_down    = from_mid(code_down);
    assign choose_down = !code_down[10] && mid_down < mid_stay && (code_up[10] || mid_down < mid_up);
    assign choose_up   = !code_up[10] && mid_up < mid_stay && !choose_down;

    assign align_done  = state_q == STATE_ALIGN && align_phase_q == ALIGN_FINISH && slip_idle;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            align_phase_q <= ALIGN_RESET;
            level_q       <= 1'b0;
        end else if (enter_align) begin
            align_phase_q <= ALIGN_RESET;
        end else if (state_q == STATE_ALIGN) begin
            case (align_phase_q)
                ALIGN_RESET: begin
                    if (timer_q == 13'd0)
                        align_phase_q <= ALIGN_RELEASE;
                end
                ALIGN_RELEASE: begin
                    if (timer_q == 13'd0) begin
                        align_phase_q <= ALIGN_SWEEP;
                        level_q       <= early;
                    end
                end
                ALIGN_SWEEP: begin
                    if (found)
                        align_phase_q <= ALIGN_FINISH;
                    else if (falling || swept)
                        align_phase_q <= ALIGN_RESLIP;
                    else if (dwell_end)
                        level_q <= early;
                end
                ALIGN_RESLIP: begin
                    if (slip_idle)
                        align_phase_q <= ALIGN_RELEASE;
                end
                default: begin
                end
            endcase
        end
    end

    // Slip requests of the align sweep and of tracking
    always_comb begin
        slip_start = 1'b0;
        slip_count = 4'd1;
        slip_jump  = JUMP_NONE;
        if (found && (choose_up || choose_down)) begin
            slip_start = 1'b1;
            slip_count = choose_up ? 4'd1 : 4'(SLIPS_UP);
            slip_jump  = choose_up ? JUMP_UP : JUMP_DOWN;
        end else if (falling) begin
            slip_start = 1'b1;
            slip_count = 4'(SLIPS_HALF);
        end else if (swept) begin
            // A level that stays high puts the edge before the window, so div
            // moves 500 ps later; a low level needs it 500 ps earlier.
            slip_start = 1'b1;
            slip_count = level_q ? 4'd1 : 4'(SLIPS_UP);
        end else if (slip_trigger_low) begin
            slip_start = 1'b1;
            slip_jump  = JUMP_UP;
        end else if (slip_trigger_high) begin
            slip_start = 1'b1;
            slip_count = 4'(SLIPS_UP);
            slip_jump  = JUMP_DOWN;
        end
    end

    //--------------------------------------------------------------------------
    // DTC code
    //--------------------------------------------------------------------------

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n)
            dtc_code <= 10'(RESET_DTC);
        else if (bringup_load)
            dtc_code <= dtc_preset;
        else if (enter_align || falling || swept)
            dtc_code <= 10'd0;
        else if (state_q == STATE_ALIGN && align_phase_q == ALIGN_SWEEP && dwell_end && !found)
            dtc_code <= dtc_code + 10'(SWEEP_STRIDE);
        else if (slip_last && slip_last_jump == JUMP_UP)
            dtc_code <= code_up[10] ? 10'(DTC_MAX) : code_up[9:0];
        else if (slip_last && slip_last_jump == JUMP_DOWN)
            dtc_code <= code_down[10] ? 10'd0 : code_down[9:0];
        else if (align_decision && !slip_trigger_high) begin
            if (early && dtc_code != 10'd0)
                dtc_code <= dtc_code - 10'd1;
            else if (!early && dtc_code != 10'(DTC_MAX))
                dtc_code <= dtc_code + 10'd1;
        end
    end

    // The DTC must not change while the rising edge is still inside it
    logic [9:0] dtc_q;

    always_ff @(negedge gclk or negedge rst_n)
        if (!rst_n)
            dtc_q <= 10'(RESET_DTC);
        else
            dtc_q <= dtc_code;

    //--------------------------------------------------------------------------
    // Lock detection
    //--------------------------------------------------------------------------

    logic [5:0] align_count_q;
    logic [7:0] align_sum_q;
    logic       align_ok_q;
    logic       run_early_q;
    logic [6:0] run_q;
    logic [5:0] ftl_count_q;
    logic [7:0] ftl_sum_q;
    logic [1:0] ftl_ok_q;
    logic       count_ok_q;
    logic       disturbed_q;
    logic       steady_q;
    logic       count_miss;
    logic       dtc_clear;
    logic       runaway;
    logic       window_end;
    logic [7:0] align_sum_next;
    logic [7:0] ftl_sum_next;

    function automatic logic balanced(input logic [7:0] sum);
        return $signed(sum) <= BALANCE && $signed(sum) >= -BALANCE;
    endfunction

    assign align_sum_next = align_sum_q + (early ? 8'hff : 8'h01);
    assign ftl_sum_next   = ftl_sum_q + (early ? 8'hff : 8'h01);
    assign window_end     = state_q == STATE_TRACK && timer_q == 13'd0;
    assign count_miss     = window_end && distance(count_value, 13'(LONG_TARGET)) > 13'(COUNT_LIMIT);
    assign dtc_clear      = !near_low && !near_high;
    assign runaway        = run_q >= 7'(RUNAWAY);
    assign loss           = state_q == STATE_TRACK && lock_q && (runaway || count_miss);

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            align_count_q <= 6'd0;
            align_sum_q   <= 8'd0;
            align_ok_q    <= 1'b0;
            run_early_q   <= 1'b0;
            run_q         <= 7'd0;
            ftl_count_q   <= 6'd0;
            ftl_sum_q     <= 8'd0;
            ftl_ok_q      <= 2'b00;
            count_ok_q    <= 1'b0;
            disturbed_q   <= 1'b0;
            steady_q      <= 1'b0;
            lock_q        <= 1'b0;
        end else if (enter_track || state_next != STATE_TRACK) begin
            align_count_q <= 6'd0;
            align_sum_q   <= 8'd0;
            align_ok_q    <= 1'b0;
            run_q         <= 7'd0;
            ftl_count_q   <= 6'd0;
            ftl_sum_q     <= 8'd0;
            ftl_ok_q      <= 2'b00;
            count_ok_q    <= 1'b0;
            disturbed_q   <= 1'b0;
            steady_q      <= 1'b0;
            lock_q        <= 1'b0;
        end else begin
            if (align_decision) begin
                align_count_q <= align_count_q + 6'd1;
                align_sum_q   <= align_sum_next;
                if (align_count_q == 6'(WINDOW - 1)) begin
                    align_ok_q  <= balanced(align_sum_next);
                    align_sum_q <= 8'd0;
                end
                if (run_q != 7'd0 && early == run_early_q) begin
                    if (run_q != 7'h7f)
                        run_q <= run_q + 7'd1;
                end else begin
                    run_early_q <= early;
                    run_q       <= 7'd1;
                end
            end

            if (decide && ftl_decision) begin
                ftl_count_q <= ftl_count_q + 6'd1;
                ftl_sum_q   <= ftl_sum_next;
                if (ftl_count_q == 6'(WINDOW - 1)) begin
                    ftl_ok_q  <= {ftl_ok_q[0], balanced(ftl_sum_next)};
                    ftl_sum_q <= 8'd0;
                end
            end

            // Out of the lock range the decisions come in long one-way runs,
            // and a window can still balance by chance, so a count window
            // with a runaway or a slip in it never qualifies.
            if (window_end) begin
                count_ok_q  <= !count_miss;
                steady_q    <= !disturbed_q && !runaway && !slip_start;
                disturbed_q <= 1'b0;
            end else if (runaway || slip_start) begin
                disturbed_q <= 1'b1;
            end

            if (loss || ref_lost_event)
                lock_q <= 1'b0;
            else if (align_ok_q && ftl_ok_q == 2'b11 && count_ok_q && steady_q && dtc_clear)
                lock_q <= 1'b1;
        end
    end

    assign lost_event = (loss || ref_lost_event || dac_end) && lock_q;

    //--------------------------------------------------------------------------
    // Reference loss
    //--------------------------------------------------------------------------

    logic ref_lost_seen_q;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n)
            ref_lost_seen_q <= 1'b0;
        else
            ref_lost_seen_q <= ref_lost_sync[1];

    assign ref_lost_event = !hold && ref_lost_sync[1] && !ref_lost_seen_q
                            && (state_q == STATE_ALIGN || state_q == STATE_TRACK);

    //--------------------------------------------------------------------------
    // Relock time
    //--------------------------------------------------------------------------

    logic [11:0] relock_cycles_q;
    logic [7:0]  relock_units_q;

    assign recalibrate = relock_limit != 8'd0 && relock_units_q == relock_limit && !lock_q || dac_end;
    assign recal_event = recalibrate && !hold && !standby_request && !restart
                         && (state_q == STATE_ALIGN || state_q == STATE_TRACK);

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            relock_cycles_q <= 12'd0;
            relock_units_q  <= 8'd0;
        end else if (enter_align || enter_track && bringup_load || lock_q
                     || !(state_q == STATE_ALIGN || state_q == STATE_TRACK)) begin
            relock_cycles_q <= 12'd0;
            relock_units_q  <= 8'd0;
        end else if (!hold) begin
            relock_cycles_q <= relock_cycles_q + 12'd1;
            if (relock_cycles_q == 12'hfff && relock_units_q != 8'hff)
                relock_units_q <= relock_units_q + 8'd1;
        end
    end

    //--------------------------------------------------------------------------
    // Phase timer and window count
    //--------------------------------------------------------------------------

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            timer_q <= RESET_BRINGUP ? 13'(LONG_CYCLES - 1) : 13'(BIAS_CYCLES - 1);
            edges_q <= 13'd0;
            count_q <= 13'd0;
        end else if (!hold) begin
            edges_q <= edges_q + 13'(cnt_rise);
            if (timer_q != 13'd0)
                timer_q <= timer_q - 13'd1;

            if (restart && !bringup) begin
                timer_q <= 13'(BIAS_CYCLES - 1);
            end else if (enter_inject) begin
                timer_q <= 13'(INJECT_CYCLES - 1);
                count_q <= count_value;
            end else if (enter_wake) begin
                timer_q <= 13'(WAKE_CYCLES - 1);
            end else if (enter_align) begin
                timer_q <= 13'(RESET_CYCLES - 1);
            end else if (enter_track) begin
                timer_q <= 13'(LONG_CYCLES - 1);
                edges_q <= 13'd0;
            end else if (enter_band || enter_fine || measure_end) begin
                timer_q <= 13'(SETTLE_CYCLES - 1);
                if (!timed)
                    count_q <= count_value;
            end else if (state_q == STATE_BAND && count_end) begin
                timer_q <= 13'(SETTLE_CYCLES - 1);
                count_q <= count_value;
            end else if ((state_q == STATE_BAND || state_q == STATE_FINE) && settle_end) begin
                if (state_q == STATE_FINE && timed)
                    timer_q <= 13'(ARM_CYCLES - 1);
                else
                    timer_q <= (state_q == STATE_BAND && !pick_q) ? 13'(SHORT_CYCLES - 1) : 13'(LONG_CYCLES - 1);
                edges_q <= 13'd0;
            end else if (state_q == STATE_FINE && phase_q == PHASE_ARM && cnt_rise) begin
                edges_q <= 13'd0;
            end else if (state_q == STATE_ALIGN) begin
                if (align_phase_q == ALIGN_RESLIP)
                    timer_q <= 13'(RELEASE_CYCLES - 1);
                else if (align_phase_q == ALIGN_RESET && timer_q == 13'd0)
                    timer_q <= 13'(RELEASE_CYCLES - 1);
                else if ((align_phase_q == ALIGN_RELEASE || align_phase_q == ALIGN_SWEEP) && timer_q == 13'd0)
                    timer_q <= 13'(DWELL_CYCLES - 1);
            end else if (window_end) begin
                timer_q <= 13'(LONG_CYCLES - 1);
                edges_q <= 13'd0;
                count_q <= count_value;
            end

        end
    end

    //--------------------------------------------------------------------------
    // FTL accumulator and band
    //--------------------------------------------------------------------------

    logic [ACC_BITS-1:0] good_acc_q;
    logic [3:0]          good_band_q;

    localparam logic [FRAC_BITS-1:0] FRAC_MID = FRAC_BITS'(1) << (FRAC_BITS - 1);

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            acc         <= {10'(RESET_DAC), FRAC_BITS'(RESET_FRAC)};
            band_q      <= 4'(RESET_BAND);
            good_acc_q  <= {10'(RESET_DAC), FRAC_BITS'(RESET_FRAC)};
            good_band_q <= 4'(RESET_BAND);
        end else if (!hold) begin
            if (restart) begin
                good_acc_q  <= {dac_preset, frac_preset};
                good_band_q <= band_preset;
            end else if (lock_q) begin
                good_acc_q  <= acc;
                good_band_q <= band_q;
            end

            if (bringup_load) begin
                acc    <= {dac_preset, frac_preset};
                band_q <= band_preset;
            end else if (enter_band) begin
                acc    <= {dac_preset, {FRAC_BITS{1'b0}}};
                band_q <= 4'd8;
            end else if (enter_fine) begin
                acc    <= {10'(DAC_MID), {FRAC_BITS{1'b0}}};
                band_q <= band_pick;
            end else if (enter_cal_fail) begin
                acc    <= good_acc_q;
                band_q <= good_band_q;
            end else if (state_q == STATE_BAND && count_end && !pick_q) begin
                band_q <= (bit_q == 4'd0) ? band_other : (band_sar_next | (4'd1 << (bit_q - 4'd1)));
            end else if (fine_done) begin
                acc[FRAC_BITS-1:0] <= FRAC_MID;
            end else if (fine_move) begin
                acc    <= {10'(DAC_MID), {FRAC_BITS{1'b0}}};
                band_q <= fine_near_top ? band_q - 4'd1 : band_q + 4'd1;
            end else if (measure_end && fine_mode_q == FINE_SEARCH) begin
                if (bit_q != 4'd0)
                    acc <= {fine_sar_next | (10'd1 << (bit_q - 4'd1)), {FRAC_BITS{1'b0}}};
                else
                    acc <= {fine_sar_next, {FRAC_BITS{1'b0}}};
            end else if (decide && ftl_en && ftl_decision) begin
                if (early && acc != '0)
                    acc <= acc - 1'b1;
                else if (!early && acc != '1)
                    acc <= acc + 1'b1;
            end
        end
    end

    //--------------------------------------------------------------------------
    // Analog controls
    //--------------------------------------------------------------------------

    logic inj_en_q;
    logic div_rst_q;
    logic en_q;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            inj_en_q  <= RESET_BRINGUP ? !RESET_SKIP_FIRST : 1'b0;
            div_rst_q <= 1'b1;
            en_q      <= RESET_BRINGUP;
        end else if (!hold) begin
            // en follows inj_en by one cycle out of standby, because pulsegen
            // takes inj_en on the falling edge and the first pulse must meet
            // the starting oscillator.
            en_q <= state_next != STATE_STANDBY && state_q != STATE_STANDBY;

            case (state_next)
                STATE_TRACK:                    inj_en_q <= enter_track ? !skip_first : !skip_next;
                STATE_INJECT, STATE_ALIGN,
                STATE_WAKE, STATE_CAL_FAIL:     inj_en_q <= 1'b1;
                default:                        inj_en_q <= 1'b0;
            endcase

            // tspc16 launches div's first rising edge on the first 2 GHz edge
            // after release, so releasing on a ref edge puts div just after it.
            if (bringup_load || enter_align || state_next == STATE_BIAS || state_next == STATE_STANDBY
                || state_next == STATE_WAKE)
                div_rst_q <= 1'b1;
            else if (enter_band)
                div_rst_q <= 1'b0;
            else if (state_q == STATE_ALIGN && align_phase_q == ALIGN_RESET && timer_q == 13'd0)
                div_rst_q <= 1'b0;
            else if (state_q == STATE_TRACK && cycle == div_release)
                div_rst_q <= 1'b0;
        end
    end

    //--------------------------------------------------------------------------
    // Outputs
    //--------------------------------------------------------------------------

    function automatic logic [14:0] thermometer(input logic [3:0] count);
        for (int i = 0; i < 15; i++)
            thermometer[i] = (i < count);
    endfunction

    assign band     = thermometer(band_q);
    assign dac      = dac_code;
    assign dtc      = dtc_q;
    assign inj_en   = inj_en_q;
    assign slip     = slip_q;
    assign div_rst  = div_rst_q;
    assign en       = en_q;
    assign lock     = lock_q && !ref_lost;
    assign cal_fail = state_q == STATE_CAL_FAIL;

endmodule
