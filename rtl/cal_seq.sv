// -----------------------------------------------------------------------------
// cal_seq.sv   start-up, ring trim, band search, lock detect
// -----------------------------------------------------------------------------
// Times and windows are in clk_half cycles (15 ns). Counts are in quarter ring cycles
// (ring_meter): in lock the ring runs RATIO quarters a clk_half cycle, so a window of W
// cycles should count RATIO x W. A quarter keeps design review R1's resolution in a quarter
// of the window (R27): 1 in 160 in a trim window of 4, 1 in 640 in a band window of 16.

module cal_seq #(
  parameter int RATIO      = 40,
  parameter int T_BIAS     = 28,
  parameter int GAP        = 0,
  parameter int W_TRIM     = 4,
  parameter int T_VCO      = 4,
  parameter int W_COARSE   = 8,
  parameter int W_FINE     = 16,
  parameter int W_PROBE    = 8,
  parameter int SPAN       = 16,    // codes over which the free run's rise sizes the probe step
  parameter int STEP_AIM   = 15,    // of 640 (2.3 %): the free-run rise a probe step is sized to
  parameter int STEP_MAX   = 16,
  parameter int PROOF_TOL  = 6,
  parameter int BAND_TOL   = 40,
  parameter int BAND_NEAR  = 8,     // of 640 (1.25 %): about the tuning window's reach
  parameter int FREE_DROP  = 16,
  parameter int T_ALIGN    = 4,
  parameter int T_SETTLE   = 30,
  parameter int W_LOCK     = 4,
  parameter int N_LOCK     = 4,
  parameter int M_ACQ      = 16,
  parameter int LOCK_TOL   = 1,
  parameter int MISS_LIMIT = 3,
  parameter int LOSS_LIMIT = 3,
  parameter int ACQ_TRIES  = 6
) (
  input  logic        clk,
  input  logic        rst_n,

  // ---- registers
  input  logic        enable,
  input  logic        restart,
  input  logic        ring_ovr,
  input  logic        band_ovr,
  input  logic [7:0]  trim_offset,

  // ---- plant
  input  logic        lks,
  output logic [6:0]  ring_code,
  output logic [3:0]  band,
  output logic        bias_en,
  output logic        vco_en,
  output logic        cp_en,
  output logic        preset,
  output logic        div_rstb,

  // ---- meter
  output logic        meas_start,
  output logic        meas_clear,
  output logic [6:0]  meas_len,
  input  logic        meas_done,
  input  logic [12:0] meas_count,

  // ---- status
  output logic [2:0]  state_code,
  output logic        locked,
  output logic        lol,
  output logic        cal_fail,
  output logic [4:0]  fail_cause,
  output logic [1:0]  losses,
  output logic        loss_event,
  output logic        recal_event
);

  localparam logic [6:0] RING_TOP = 7'd127;
  localparam logic [3:0] BAND_TOP = 4'd15;

  // fixed-point targets: trim error is 1024 x count - RATIO x W_TRIM x (1024 + offset)
  localparam int TRIM_UNIT  = RATIO * W_TRIM;
  localparam int TRIM_TOL   = TRIM_UNIT * 64;
  localparam int BAND_AIM   = RATIO * W_FINE;
  localparam int PROBE_GAIN = W_FINE / W_PROBE;
  localparam int LOCK_AIM   = RATIO * W_LOCK;

  // fail causes
  localparam int F_TRIM_RAIL = 0;
  localparam int F_BAND_RAIL = 1;
  localparam int F_INJECTION = 2;
  localparam int F_TOLERANCE = 3;
  localparam int F_NO_LOCK   = 4;

  typedef enum logic [3:0] {
    IDLE, BIAS, TRIM, TRIM_END, STEP, STEP_END, VCO_START, BAND, BAND_END, REMEASURE, NEAREST,
    ALIGN, SETTLE, ACQUIRE, LOCKED, FAIL
  } state_t;

  typedef enum logic [1:0] {M_IDLE, M_GAP, M_RUN} meas_t;

  state_t state;
  meas_t  mphase;

  logic [9:0] dwell;
  logic [1:0] gap_left;
  logic [2:0] bit_idx;
  logic       have_keep, have_rej, keep_coarse, rej_coarse;
  logic       remeasure_rej, probe_trial, probe_second, probe_low, lks_seen, reacquire;
  logic       keep_free, rej_free, have_lock, lock_keep, second, step_top;
  logic [12:0] trial_cnt;
  logic [4:0] probe_step;
  logic [12:0] free_cnt;
  logic [6:0] ring_base;
  logic [3:0] band_cal, band_alt, band_prev;
  logic [3:0] windows;
  logic [2:0] good_run;
  logic [1:0] misses;
  logic [2:0] attempts;

  logic signed [24:0] trim_err, trim_keep, trim_rej;
  logic signed [15:0] band_err, band_keep, band_rej, band_fin, lock_err, err_sum;

  function automatic logic [24:0] mag25(input logic signed [24:0] v);
    return v < 0 ? -v : v;
  endfunction

  function automatic logic [15:0] mag16(input logic signed [15:0] v);
    return v < 0 ? -v : v;
  endfunction

  // ---- errors of the count just measured -------------------------------------------
  // a band trial counts at the trimmed code (trial_cnt, kept) and then at the probe code
  // (meas_count); its error is the first count's
  logic        coarse;
  logic [24:0] trim_aim;

  assign coarse   = (state == BAND) && (bit_idx >= 2);
  // the aim follows its register one cycle late: no product in the count's path
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trim_aim <= '0;
    else        trim_aim <= 25'(TRIM_UNIT) * (25'd1024 + 25'(trim_offset));

  assign trim_err = $signed({2'b00, meas_count, 10'd0}) - $signed(trim_aim);
  assign lock_err  = $signed({3'b000, meas_count}) - 16'(LOCK_AIM);

  // ---- a band trial at two codes: does the ring follow the oscillator? -----------------
  // A ring locked to the oscillator counts the same at the trimmed code and at a probe code
  // the probe step away; a ring running free counts the step's rise apart. With the trim
  // offset at 0 the free run sits on the aim, so the count alone cannot tell the two apart
  // (design review R9): the codes can, and the band kept last is the injection's proof.
  // Budget, in 640ths: a ring that follows counts within 2 at both codes (the band count in
  // W_COARSE doubled or W_FINE, the probe's in W_PROBE doubled: one quarter each, doubled) and
  // within 1 more as its phase moves across the lock range with the code; the step rises a
  // free ring STEP_AIM (15), less 2 for the chord's own counts on the flattest code (26 over
  // 16 codes, the drawn divider at slow) and 2 for this trial's. PROOF_TOL (6, 0.94 %) lies
  // between 3 and 11; the step's rise is at least twice it. A free count says nothing
  // of the band's side: it takes the side opposite the last locked count's; with none yet,
  // fast in the first pass and slow in the second (the bank's order: a band slower than a
  // locked one is slower still).
  logic [13:0] band_cnt;
  logic signed [15:0] probe_diff;
  logic        band_free, band_up;

  assign band_cnt  = coarse ? {trial_cnt, 1'b0} : {1'b0, trial_cnt};
  assign band_err  = $signed({2'b00, band_cnt}) - 16'(BAND_AIM);
  assign probe_diff = $signed(16'(PROBE_GAIN) * {3'b000, meas_count}) - $signed({2'b00, band_cnt});
  assign band_free = mag16(probe_diff) > 16'(PROOF_TOL);
  assign band_up   = band_free ? (have_lock ? !lock_keep : !second) : (band_err >= 0);

  // ---- the probe step (STEP, VCO off): the free run counted in W_PROBE at the trimmed code
  // and SPAN codes above it (fewer at the rail); the step is the least of 1..STEP_MAX codes
  // whose share of that rise reaches STEP_AIM of 640: step x rise >= span x STEP_AIM. A
  // flatter code fails as a rail: it can't move the ring far enough to prove the injection.
  // The probe codes lie the step above the trimmed code and as far below; the second is
  // tried only where the ring differs at the first (a lock range may reach further on one
  // side of the free run than on the other; a free ring differs at both).
  logic [6:0] step_span;
  logic signed [15:0] step_rise;
  logic [7:0] rise_sat, rise_q, step_need;
  logic [4:0] step_calc;
  logic       step_found;
  logic [6:0] probe_code, probe_dn_code;

  assign step_span = (RING_TOP - ring_base > 7'(SPAN)) ? 7'(SPAN) : RING_TOP - ring_base;
  assign step_rise = $signed(16'(PROBE_GAIN) * {3'b000, meas_count}) -
                     $signed(16'(PROBE_GAIN) * {3'b000, trial_cnt});
  // SPAN x STEP_AIM (240) fits 8 bits; a rise of 255 or more needs one code
  assign step_need = 8'(step_span) * 8'(STEP_AIM);
  assign rise_sat  = (step_rise <= 0) ? 8'd0 : (step_rise > 16'sd255) ? 8'd255 : step_rise[7:0];
  // the rise is registered (rise_q, STEP_END) before the step is found: no product in the
  // count's path
  always_comb begin
    step_found = 1'b0;
    step_calc  = 5'd1;
    for (int j = STEP_MAX; j >= 1; j--)
      if (rise_q != 0 && 13'(j) * {5'd0, rise_q} >= {5'd0, step_need}) begin
        step_found = 1'b1;
        step_calc  = 5'(j);
      end
  end

  assign probe_code    = (RING_TOP - ring_base > 7'(probe_step)) ? ring_base + 7'(probe_step)
                                                                 : RING_TOP;
  assign probe_dn_code = (ring_base > 7'(probe_step)) ? ring_base - 7'(probe_step) : 7'd0;

  // the first probe goes toward the count from the free run's: a count under it (a slower
  // oscillator) is held by a lock range that the code below moves toward it
  logic [13:0] first_cnt;
  logic        count_low;
  assign first_cnt = coarse ? {meas_count, 1'b0} : {1'b0, meas_count};
  assign count_low = first_cnt < 14'(PROBE_GAIN) * {1'b0, free_cnt};

  logic probe_next;
  assign probe_next = (state == BAND || state == REMEASURE) && mphase == M_RUN && meas_done &&
                      (!probe_trial || (band_free && !probe_second));

  // ---- nearest of the two codes that straddle the target ----------------------------
  logic       trim_next, band_next;
  logic [6:0] trim_final;
  logic [3:0] band_final;
  logic signed [24:0] trim_fin;

  assign trim_next  = mag25(trim_rej) < mag25(trim_keep);
  assign trim_final = trim_next ? ring_code + 1'b1 : ring_code;
  assign trim_fin   = trim_next ? trim_rej : trim_keep;
  // a bound at the free run is never the nearest
  assign band_next  = rej_free ? 1'b0 : keep_free ? 1'b1 : mag16(band_rej) < mag16(band_keep);
  assign band_final = band_next ? band + 1'b1 : band;

  // A failed attempt steps the band toward the count's sign. With no sign, or a sign that
  // would return to the band just left (a lock point at the window's edge, where vctrl winds
  // up on a rail), it goes back to the searched band, or from there to the other band that
  // straddles the target.
  logic signed [15:0] attempt_err;
  logic [3:0]         band_toward, band_step;

  assign attempt_err = err_sum + lock_err;
  assign band_toward = (attempt_err > 0) ? band + 1'b1 : band - 1'b1;
  always_comb
    if (attempt_err != 0 && band_toward != band_prev) band_step = band_toward;
    else if (band != band_cal)                         band_step = band_cal;
    else                                               band_step = band_alt;

  logic lock_ok;
  assign lock_ok = (mag16(lock_err) <= 16'(LOCK_TOL)) && !lks_seen && !lks;

  // ---- sequencer --------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      mphase       <= M_IDLE;
      dwell        <= '0;
      gap_left     <= '0;
      bit_idx      <= '0;
      ring_code    <= '0;
      ring_base    <= '0;
      band         <= '0;
      band_cal     <= '0;
      band_alt     <= '0;
      band_prev    <= '0;
      have_keep    <= 1'b0;
      have_rej     <= 1'b0;
      keep_coarse  <= 1'b0;
      rej_coarse   <= 1'b0;
      remeasure_rej <= 1'b0;
      keep_free    <= 1'b0;
      rej_free     <= 1'b0;
      have_lock    <= 1'b0;
      lock_keep    <= 1'b0;
      second       <= 1'b0;
      step_top     <= 1'b0;
      probe_step   <= 5'd1;
      rise_q       <= '0;
      free_cnt     <= '0;
      probe_low    <= 1'b0;
      trial_cnt    <= '0;
      probe_trial  <= 1'b0;
      probe_second <= 1'b0;
      trim_keep    <= '0;
      trim_rej     <= '0;
      band_keep    <= '0;
      band_rej     <= '0;
      band_fin     <= '0;
      err_sum      <= '0;
      lks_seen     <= 1'b0;
      reacquire    <= 1'b0;
      windows      <= '0;
      good_run     <= '0;
      misses       <= '0;
      attempts     <= '0;
      losses       <= '0;
      lol          <= 1'b0;
      fail_cause   <= '0;
      meas_start   <= 1'b0;
      meas_clear   <= 1'b0;
      meas_len     <= '0;
      loss_event   <= 1'b0;
      recal_event  <= 1'b0;
    end else begin
      meas_start  <= 1'b0;
      meas_clear  <= 1'b0;
      loss_event  <= 1'b0;
      recal_event <= 1'b0;
      dwell       <= dwell + 1'b1;

      // measurement: settle, then one window
      if (mphase == M_GAP) begin
        if (gap_left == 0) begin
          meas_start <= 1'b1;
          mphase     <= M_RUN;
          lks_seen   <= 1'b0;
        end else begin
          gap_left <= gap_left - 1'b1;
        end
      end
      if (mphase == M_RUN && lks) lks_seen <= 1'b1;

      // a window left open by a restart must not end a later state's measurement
      if (!enable) begin
        state      <= IDLE;
        mphase     <= M_IDLE;
        meas_clear <= 1'b1;
      end else if (restart) begin
        meas_clear <= 1'b1;
        state      <= BIAS;
        dwell      <= '0;
        mphase     <= M_IDLE;
        fail_cause <= '0;
        losses     <= '0;
        reacquire  <= 1'b0;
        lol        <= 1'b0;
      end else if (probe_next) begin
        // a band trial's probe windows, in BAND and REMEASURE alike: after the trimmed
        // code's count the probe code toward it, the other where the ring differed there
        if (!probe_trial) begin
          trial_cnt    <= meas_count;
          probe_trial  <= 1'b1;
          probe_low    <= count_low;
          ring_code    <= count_low ? probe_dn_code : probe_code;
        end else begin
          probe_second <= 1'b1;
          ring_code    <= probe_low ? probe_code : probe_dn_code;
        end
        mphase   <= M_GAP;
        gap_left <= 2'(GAP);
        meas_len <= 7'(W_PROBE);
      end else begin
        case (state)

          IDLE: begin
            state      <= BIAS;
            dwell      <= '0;
            fail_cause <= '0;
          end

          // ---- bias start-up
          BIAS:
            if (dwell == 10'(T_BIAS - 1)) begin
              if (ring_ovr) begin
                state    <= VCO_START;
              end else begin
                state     <= TRIM;
                bit_idx   <= 3'd6;
                ring_code <= 7'b100_0000;
                have_keep <= 1'b0;
                have_rej  <= 1'b0;
                mphase    <= M_GAP;
                gap_left  <= 2'(GAP);
                meas_len  <= 7'(W_TRIM);
              end
              dwell <= '0;
            end

          // ---- ring trim: SAR, a bit kept while the ring is not faster than the aim
          TRIM:
            if (mphase == M_RUN && meas_done) begin
              if (trim_err <= 0) begin
                trim_keep     <= trim_err;
                have_keep     <= 1'b1;
              end else begin
                trim_rej      <= trim_err;
                have_rej      <= 1'b1;
                ring_code[bit_idx] <= 1'b0;
              end
              if (bit_idx == 0) begin
                state  <= TRIM_END;
                mphase <= M_IDLE;
              end else begin
                ring_code[bit_idx - 1'b1] <= 1'b1;
                bit_idx  <= bit_idx - 1'b1;
                mphase   <= M_GAP;
                gap_left <= 2'(GAP);
              end
            end

          TRIM_END: begin
            dwell <= '0;
            if (!have_keep || !have_rej || trim_final == 0 || trim_final == RING_TOP) begin
              state <= FAIL;
              fail_cause[F_TRIM_RAIL] <= 1'b1;
            end else if (mag25(trim_fin) > 25'(TRIM_TOL)) begin
              state <= FAIL;
              fail_cause[F_TOLERANCE] <= 1'b1;
            end else begin
              ring_code <= trim_final;
              ring_base <= trim_final;
              state     <= STEP;
              step_top  <= 1'b0;
              mphase    <= M_GAP;
              gap_left  <= 2'(GAP);
              meas_len  <= 7'(W_PROBE);
            end
          end

          // ---- the probe step, VCO off: the trimmed code's count, then the span's
          STEP:
            if (mphase == M_RUN && meas_done) begin
              if (!step_top) begin
                trial_cnt <= meas_count;
                free_cnt  <= meas_count;
                step_top  <= 1'b1;
                ring_code <= ring_base + step_span;
                mphase    <= M_GAP;
                gap_left  <= 2'(GAP);
              end else begin
                ring_code <= ring_base;
                rise_q    <= rise_sat;
                mphase    <= M_IDLE;
                state     <= STEP_END;
              end
            end

          STEP_END: begin
            dwell <= '0;
            if (step_found) begin
              probe_step <= step_calc;
              state      <= VCO_START;
            end else begin
              state <= FAIL;
              fail_cause[F_TRIM_RAIL] <= 1'b1;
            end
          end

          // ---- oscillator start, preset held
          VCO_START:
            if (dwell == 10'(T_VCO - 1)) begin
              dwell     <= '0;
              ring_base <= ring_code;
              have_keep <= 1'b0;
              have_rej  <= 1'b0;
              have_lock <= 1'b0;
              second    <= 1'b0;
              probe_trial <= 1'b0;
              probe_second <= 1'b0;
              mphase    <= M_GAP;
              gap_left  <= 2'(GAP);
              if (band_ovr) begin
                state         <= REMEASURE;
                remeasure_rej <= 1'b0;
                meas_len      <= 7'(W_FINE);
              end else begin
                state    <= BAND;
                bit_idx  <= 3'd3;
                band     <= 4'b1000;
                meas_len <= 7'(W_COARSE);
              end
            end

          // ---- band search: SAR, a bit kept while the oscillator is not slower than 15 f_ref;
          // each trial counts at the trimmed code, then W_PROBE at the probe code (and below)
          BAND:
            if (mphase == M_RUN && meas_done) begin
              probe_trial <= 1'b0;
              probe_second <= 1'b0;
              ring_code <= ring_base;
              if (band_free && !have_lock && !second && bit_idx == 3'd2 &&
                  band_err + $signed(16'(FREE_DROP)) > band_keep) begin
                // bands 8 and 12 both at the free run, 12 not FREE_DROP slower: the lock
                // range lies below band 8; bands 0-7 in a second pass, band 8 the bound above
                second     <= 1'b1;
                band       <= 4'b0100;
                have_keep  <= 1'b0;
                have_rej   <= 1'b1;
                rej_free   <= 1'b1;
                rej_coarse <= 1'b0;
                mphase     <= M_GAP;
                gap_left   <= 2'(GAP);
                meas_len   <= 7'(W_COARSE);
              end else begin
                if (!band_free) begin
                  have_lock <= 1'b1;
                  lock_keep <= band_up;
                end
                if (band_up) begin
                  band_keep   <= band_err;
                  keep_coarse <= coarse;
                  keep_free   <= band_free;
                  have_keep   <= 1'b1;
                end else begin
                  band_rej   <= band_err;
                  rej_coarse <= coarse;
                  rej_free   <= band_free;
                  have_rej   <= 1'b1;
                  band[bit_idx] <= 1'b0;
                end
                if (bit_idx == 0) begin
                  state  <= BAND_END;
                  mphase <= M_IDLE;
                end else begin
                  band[bit_idx - 1'b1] <= 1'b1;
                  bit_idx  <= bit_idx - 1'b1;
                  mphase   <= M_GAP;
                  gap_left <= 2'(GAP);
                  meas_len <= (bit_idx - 1'b1 >= 2) ? 7'(W_COARSE) : 7'(W_FINE);
                end
              end
            end

          // a neighbour last measured in a short window is measured again in a long one
          BAND_END:
            if (!have_keep || !have_rej) begin
              state <= FAIL;
              fail_cause[F_BAND_RAIL] <= 1'b1;
            end else if (keep_coarse || rej_coarse) begin
              state         <= REMEASURE;
              remeasure_rej <= rej_coarse;
              if (rej_coarse) band <= band + 1'b1;
              mphase   <= M_GAP;
              gap_left <= 2'(GAP);
              meas_len <= 7'(W_FINE);
            end else begin
              state <= NEAREST;
            end

          REMEASURE:
            if (mphase == M_RUN && meas_done) begin
              probe_trial <= 1'b0;
              probe_second <= 1'b0;
              mphase    <= M_IDLE;
              ring_code <= ring_base;
              if (band_ovr) begin
                band_fin <= band_err;
                dwell    <= '0;
                attempts <= '0;
                if (band_free && !ring_ovr) begin
                  // the overridden band's ring runs free: injection not proven
                  state <= FAIL;
                  fail_cause[F_INJECTION] <= 1'b1;
                end else begin
                  state <= ALIGN;
                end
              end else begin
                state <= NEAREST;
                if (remeasure_rej) begin
                  band_rej <= band_err;
                  rej_free <= band_free;
                  band     <= band - 1'b1;
                end else begin
                  band_keep <= band_err;
                  keep_free <= band_free;
                end
              end
            end

          NEAREST: begin
            dwell <= '0;
            if (band_final == 0 || band_final == BAND_TOP) begin
              state <= FAIL;
              fail_cause[F_BAND_RAIL] <= 1'b1;
            end else if ((keep_free && rej_free) ||
                         ((band_next ? keep_free : rej_free) &&
                          mag16(band_next ? band_rej : band_keep) > 16'(BAND_NEAR))) begin
              // neither band about the target follows the oscillator at both codes, or the
              // one that does lies beyond the tuning window's reach and the other runs
              // free: the injection is not proven (design review R9)
              state <= FAIL;
              fail_cause[F_INJECTION] <= 1'b1;
            end else if (mag16(band_next ? band_rej : band_keep) > 16'(BAND_TOL)) begin
              state <= FAIL;
              fail_cause[F_TOLERANCE] <= 1'b1;
            end else begin
              // the band kept counted alike at both codes: that is the injection's proof
              band      <= band_final;
              band_cal  <= band_final;
              band_prev <= band_final;
              band_alt  <= band_next ? band : band + 1'b1;
              band_fin  <= band_next ? band_rej : band_keep;
              state     <= ALIGN;
              attempts  <= '0;
            end
          end

          // ---- div5 held in reset under preset; both released together
          ALIGN:
            if (dwell == 10'(T_ALIGN - 1)) begin
              state <= SETTLE;
              dwell <= '0;
            end

          SETTLE:
            if (dwell == 10'(T_SETTLE - 1)) begin
              state      <= ACQUIRE;
              windows    <= '0;
              good_run   <= '0;
              err_sum    <= '0;
              mphase     <= M_GAP;
              gap_left   <= '0;
              meas_len   <= 7'(W_LOCK);
            end

          // ---- lock: the loop stays closed while windows run back to back; N_LOCK good
          // windows in a row (within LOCK_TOL of the aim, lks low throughout) within M_ACQ
          // windows lock it. A bad window only restarts the run (design review R27): no
          // re-preset while the phase still converges.
          ACQUIRE:
            if (mphase == M_RUN && meas_done) begin
              err_sum <= err_sum + lock_err;
              if (lock_ok && good_run == 3'(N_LOCK - 1)) begin
                state     <= LOCKED;
                misses    <= '0;
                lol       <= 1'b0;
                reacquire <= 1'b0;
                mphase    <= M_GAP;
                gap_left  <= '0;
              end else if (windows != 4'(M_ACQ - 1)) begin
                windows  <= windows + 1'b1;
                good_run <= lock_ok ? good_run + 1'b1 : 3'd0;
                mphase   <= M_GAP;
                gap_left <= '0;
              end else begin
                mphase <= M_IDLE;
                dwell  <= '0;
                if (attempts == 3'(ACQ_TRIES - 1) ||
                    !band_ovr && (band_step == 0 || band_step == BAND_TOP)) begin
                  // a first acquisition fails; a re-acquisition re-calibrates (drift)
                  if (reacquire) begin
                    reacquire   <= 1'b0;
                    losses      <= '0;
                    recal_event <= 1'b1;
                    state       <= TRIM;
                    bit_idx     <= 3'd6;
                    ring_code   <= 7'b100_0000;
                    have_keep   <= 1'b0;
                    have_rej    <= 1'b0;
                    mphase      <= M_GAP;
                    gap_left    <= 2'(GAP);
                    meas_len    <= 7'(W_TRIM);
                  end else if (attempts == 3'(ACQ_TRIES - 1)) begin
                    state <= FAIL;
                    fail_cause[F_NO_LOCK] <= 1'b1;
                  end else begin
                    state <= FAIL;
                    fail_cause[F_BAND_RAIL] <= 1'b1;
                  end
                end else begin
                  state     <= ALIGN;
                  attempts  <= attempts + 1'b1;
                  if (!band_ovr) begin
                    band      <= band_step;
                    band_prev <= band;
                  end
                end
              end
            end

          // ---- lock kept: MISS_LIMIT windows missed in a row lose it
          LOCKED:
            if (mphase == M_RUN && meas_done) begin
              mphase   <= M_GAP;
              gap_left <= '0;
              if (lock_ok) begin
                misses <= '0;
              end else if (misses != 2'(MISS_LIMIT - 1)) begin
                misses <= misses + 1'b1;
              end else begin
                loss_event <= 1'b1;
                lol        <= 1'b1;
                mphase     <= M_IDLE;
                dwell      <= '0;
                if (losses == 2'(LOSS_LIMIT - 1)) begin
                  losses      <= '0;
                  recal_event <= 1'b1;
                  state       <= TRIM;
                  bit_idx     <= 3'd6;
                  ring_code   <= 7'b100_0000;
                  have_keep   <= 1'b0;
                  have_rej    <= 1'b0;
                  mphase      <= M_GAP;
                  gap_left    <= 2'(GAP);
                  meas_len    <= 7'(W_TRIM);
                end else begin
                  losses    <= losses + 1'b1;
                  reacquire <= 1'b1;
                  attempts  <= '0;
                  band_prev <= band;
                  state     <= ALIGN;
                end
              end
            end

          FAIL: ;

          default: state <= IDLE;
        endcase
      end
    end

  // ---- controls and status by state ---------------------------------------------------
  always_comb begin
    bias_en  = 1'b1;
    vco_en   = 1'b1;
    cp_en    = 1'b0;
    preset   = 1'b1;
    div_rstb = 1'b1;
    case (state)
      IDLE:                 begin bias_en = 1'b0; vco_en = 1'b0; div_rstb = 1'b0; end
      BIAS:                 begin vco_en = 1'b0; div_rstb = 1'b0; end
      TRIM, TRIM_END, STEP, STEP_END: vco_en = 1'b0;
      ALIGN:                div_rstb = 1'b0;
      SETTLE, ACQUIRE, LOCKED: begin cp_en = 1'b1; preset = 1'b0; end
      FAIL:                 begin vco_en = 1'b0; div_rstb = 1'b0; end
      default: ;
    endcase
  end

  always_comb
    case (state)
      IDLE:                                              state_code = 3'd0;
      BIAS:                                              state_code = 3'd1;
      TRIM, TRIM_END, STEP, STEP_END:                    state_code = 3'd2;
      VCO_START, BAND, BAND_END, REMEASURE, NEAREST:        state_code = 3'd3;
      ALIGN, SETTLE, ACQUIRE:                            state_code = 3'd4;
      LOCKED:                                            state_code = 3'd5;
      default:                                           state_code = 3'd6;
    endcase

  assign locked   = (state == LOCKED);
  assign cal_fail = (state == FAIL);

endmodule
