// Calibration and lock sequence of the delay-locked loop, run on ck_div.
`timescale 1ns / 1ps

module gq_sequencer #(
  parameter int BIAS_WAIT   = 16,
  parameter int BLANK       = 8,
  parameter int VOTES       = 7,
  parameter int SETTLE      = 8,
  parameter int SAMPLES     = 3,
  parameter int LOCK_WAIT   = 60,
  parameter int PRESET_WAIT = 16,
  parameter int RETRY_WAIT  = 1024,
  parameter int RAIL_READINGS = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,           // one-cycle pulse from the register block
  input  logic       comp,              // synchronised comparator decision
  input  logic       s0,
  input  logic       s90,
  input  logic       s180,
  input  logic       force_band,
  input  logic [2:0] forced_band,
  input  logic       force_dtrim,
  input  logic [7:0] forced_dtrim,
  input  logic       skip_calibration,
  output logic [2:0] band,
  output logic [7:0] dtrim,
  output logic       cp_en,
  output logic       preset,
  output logic       comp_en,
  output logic [2:0] mon_sel,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail,
  output logic       search_fail,
  output logic       duty_b_high,
  output logic [3:0] step,
  output logic [2:0] losses             // wrapping count of losses of lock
);

  // STATES
  // Codes 1 to 7 are the steps of the sequence. The preset wait after a stuck band reads as
  // step 5 and the duty B reading as step 6 in the state register.
  localparam logic [3:0] NONE     = 4'd0;
  localparam logic [3:0] BIAS     = 4'd1;
  localparam logic [3:0] PRETRIM  = 4'd2;
  localparam logic [3:0] SEARCH   = 4'd3;
  localparam logic [3:0] LOCK     = 4'd4;
  localparam logic [3:0] STUCK    = 4'd5;
  localparam logic [3:0] TRIM     = 4'd6;
  localparam logic [3:0] LOCKED   = 4'd7;
  localparam logic [3:0] RETRY    = 4'd8;
  localparam logic [3:0] CAL_FAIL = 4'd9;
  localparam logic [3:0] PRESET   = 4'd10;
  localparam logic [3:0] DUTY_B   = 4'd11;

  localparam int READ = BLANK + VOTES;  // cycles of one comparator reading
  localparam int COUNT_BITS = $clog2(RETRY_WAIT + 1);

  // MONITOR SELECTIONS
  // The stuck check reads the acquisition pair (vctrl at 0.25 and 0.55 VDD), the checks in
  // lock the loss pair (vctrl at 0.2 and 0.8 VDD).
  localparam logic [2:0] DUTY_A           = 3'b000;
  localparam logic [2:0] DUTY_B_SEL       = 3'b001;
  localparam logic [2:0] LOSS_LOW         = 3'b010;
  localparam logic [2:0] LOSS_HIGH        = 3'b011;
  localparam logic [2:0] ACQUISITION_LOW  = 3'b110;
  localparam logic [2:0] ACQUISITION_HIGH = 3'b111;

  logic [COUNT_BITS-1:0] count, count_next;
  logic [3:0] state, state_next;
  logic [2:0] bit_index, bit_index_next;
  logic [7:0] code, code_next;          // bits kept so far by a successive approximation
  logic [7:0] pretrim, pretrim_next;
  logic [7:0] base, base_next;
  logic [2:0] votes, votes_next;
  logic [1:0] check, check_next;        // reading within the stuck check or the locked loop
  logic [7:0] tried, tried_next;
  logic [2:0] band_r, band_r_next;
  logic [7:0] dtrim_r, dtrim_r_next;
  logic       cp_en_next, preset_next, comp_en_next;
  logic [2:0] mon_sel_next;
  logic       locked_next, lol_next, cal_fail_next, search_fail_next, duty_b_high_next;
  logic [2:0] losses_next;
  logic [1:0] watch, watch_next;        // phase watch, the last two cycles out of the lock pattern
  logic [$clog2(RAIL_READINGS)-1:0] rail, rail_next;   // tracking readings in a row that push past a rail

  logic       calibrate;
  logic [3:0] go;                       // state entered at the next edge
  logic [2:0] lock_target;
  logic [2:0] vote_sum;                 // at most VOTES, so three bits hold it
  logic       majority, sample_majority, phase_majority;
  logic       phase_ok, watch_fail;
  logic       lost;                     // a check of step 7 failed in this cycle
  logic [7:0] kept;
  logic [7:0] trim_base;
  logic [2:0] band_out;
  logic [7:0] dtrim_out;

  assign calibrate = !force_dtrim && !skip_calibration;

  // MAJORITIES
  // The last decision of a reading is counted in the same cycle, so that a reading acts on
  // its final edge.
  always_comb begin
    vote_sum          = votes + {2'b00, comp};
    majority          = vote_sum > 3'(VOTES / 2);
    sample_majority   = votes + {2'b00, s90} > 3'(SAMPLES / 2);
    phase_ok          = !s0 && s180;
    phase_majority    = votes + {2'b00, phase_ok} > 3'(SAMPLES / 2);
    watch_fail        = {1'b0, watch[0]} + {1'b0, watch[1]} + {1'b0, !phase_ok} >= 2'd2;
    kept              = majority ? code : code | (8'd1 << bit_index);
    trim_base         = pretrim < 8'd64 ? 8'd0 : (pretrim > 8'd192 ? 8'd128 : pretrim - 8'd64);
  end

  // NEXT STATE
  always_comb begin
    state_next       = state;
    count_next       = count + 1'b1;
    bit_index_next   = bit_index;
    code_next        = code;
    pretrim_next     = pretrim;
    base_next        = base;
    votes_next       = votes;
    check_next       = check;
    tried_next       = tried;
    band_r_next      = band_r;
    dtrim_r_next     = dtrim_r;
    cp_en_next       = cp_en;
    preset_next      = preset;
    comp_en_next     = comp_en;
    mon_sel_next     = mon_sel;
    locked_next      = locked;
    lol_next         = lol;
    cal_fail_next    = cal_fail;
    search_fail_next = search_fail;
    duty_b_high_next = duty_b_high;
    losses_next      = losses;
    watch_next       = '0;
    rail_next        = rail;
    lost             = 1'b0;
    go               = NONE;
    lock_target      = band_r;

    case (state)
      BIAS: begin
        if (count == COUNT_BITS'(BIAS_WAIT - 1)) go = PRETRIM;
      end

      // A new dtrim or band code reaches the line a cycle after a new mon_sel would reach the
      // comparator, so these readings discard one decision more than a window reading.
      PRETRIM, TRIM: begin
        if (count > COUNT_BITS'(BLANK)) votes_next = vote_sum;
        if (count == COUNT_BITS'(READ)) begin
          // comp low reads duty A below 50%, so the trial bit is kept
          code_next  = kept;
          count_next = '0;
          votes_next = '0;
          if (bit_index != 3'd0) begin
            bit_index_next = bit_index - 1'b1;
            dtrim_r_next   = (state == PRETRIM ? 8'd0 : base) + (kept | (8'd1 << (bit_index - 1'b1)));
          end else if (state == PRETRIM) begin
            pretrim_next = kept;
            dtrim_r_next = kept;
            go           = SEARCH;
          end else begin
            dtrim_r_next = base + kept;
            go           = (kept == 8'd0 || kept == 8'd127) ? CAL_FAIL : DUTY_B;
          end
        end
      end

      SEARCH: begin
        if (count > COUNT_BITS'(SETTLE)) votes_next = votes + {2'b00, s90};
        if (count == COUNT_BITS'(SETTLE + SAMPLES)) begin
          // The first band with D beyond T is one too slow, so the lock starts below it.
          if (sample_majority) begin
            go          = LOCK;
            lock_target = band_r == 3'd0 ? 3'd0 : band_r - 1'b1;
          end else if (band_r == 3'd7) begin
            go          = LOCK;
            lock_target = 3'd7;
          end else begin
            band_r_next = band_r + 1'b1;
            count_next  = '0;
            votes_next  = '0;
          end
        end
      end

      LOCK: begin
        if (count == COUNT_BITS'(LOCK_WAIT - 1)) go = STUCK;
      end

      PRESET: begin
        if (count == COUNT_BITS'(PRESET_WAIT - 1)) go = LOCK;
      end

      STUCK: begin
        if (count >= COUNT_BITS'(BLANK)) votes_next = vote_sum;
        if (count == COUNT_BITS'(READ - 1)) begin
          count_next = '0;
          votes_next = '0;
          if (check == 2'd0 && majority) begin
            check_next   = 2'd1;
            mon_sel_next = ACQUISITION_HIGH;
          end else if (check != 2'd0 && !majority) begin
            go = calibrate ? TRIM : LOCKED;
          end else if (force_band) begin
            go = RETRY;
          end else if (check == 2'd0) begin
            // vctrl under the acquisition window: the band is too fast, try the slower one above
            if (band_r == 3'd7 || tried[band_r + 1'b1]) go = RETRY;
            else begin
              band_r_next = band_r + 1'b1;
              go          = PRESET;
            end
          end else begin
            // vctrl over the acquisition window: the band is too slow, try the faster one below
            if (band_r == 3'd0 || tried[band_r - 1'b1]) go = RETRY;
            else begin
              band_r_next = band_r - 1'b1;
              go          = PRESET;
            end
          end
        end
      end

      DUTY_B: begin
        if (count > COUNT_BITS'(BLANK)) votes_next = vote_sum;
        if (count == COUNT_BITS'(READ)) begin
          duty_b_high_next = majority;
          go               = LOCKED;
        end
      end

      LOCKED: begin
        case (check)
          2'd0, 2'd1: begin
            if (count >= COUNT_BITS'(BLANK)) votes_next = vote_sum;
            if (count == COUNT_BITS'(READ - 1)) begin
              count_next   = '0;
              votes_next   = '0;
              if (check == 2'd0 ? !majority : majority) begin
                lost = 1'b1;
              end else begin
                check_next = check + 1'b1;
                if (check == 2'd0) mon_sel_next = LOSS_HIGH;
              end
            end
          end

          2'd2: begin
            votes_next = votes + {2'b00, phase_ok};
            if (count == COUNT_BITS'(SAMPLES - 1)) begin
              count_next = '0;
              votes_next = '0;
              if (!phase_majority) begin
                lost = 1'b1;
              end else begin
                // locked rises only at the end of a first full round, so that a forced band
                // held on a harmonic never reads as locked
                locked_next      = 1'b1;
                lol_next         = 1'b0;
                search_fail_next = 1'b0;
                check_next       = calibrate ? 2'd3 : 2'd0;
                mon_sel_next     = calibrate ? DUTY_A : LOSS_LOW;
              end
            end
          end

          default: begin
            if (count >= COUNT_BITS'(BLANK)) votes_next = vote_sum;
            if (count == COUNT_BITS'(READ - 1)) begin
              // One code a reading, so the tracker cannot outrun the detector. The tracker keeps
              // to the trim's own 128 codes, and RAIL_READINGS readings in a row that push past
              // either end are a cal_fail, as an end code is in the trim.
              if (majority ? dtrim_r == base : dtrim_r == base + 8'd127) begin
                rail_next = rail + 1'b1;
                if (rail == ($bits(rail))'(RAIL_READINGS - 1)) go = CAL_FAIL;
              end else begin
                rail_next    = '0;
                dtrim_r_next = majority ? dtrim_r - 1'b1 : dtrim_r + 1'b1;
              end
              count_next   = '0;
              votes_next   = '0;
              check_next   = 2'd0;
              mon_sel_next = LOSS_LOW;
            end
          end
        endcase

        // PHASE WATCH
        // s0 and s180 are also watched every cycle, a majority of the last three. After a gap
        // too short for the clock monitor the pump can bring vctrl back into the window before
        // a window reading ends; the watch then sees the gap only if the line stops passing
        // edges while vctrl is low.
        watch_next = {watch[0], !phase_ok};
        if (!lost && watch_fail) begin
          lost       = 1'b1;
          check_next = 2'd2;
        end

        // A loss returns to the pre-trim, because the duty correction depends on the period.
        if (lost) begin
          go          = calibrate ? PRETRIM : SEARCH;
          watch_next  = '0;
          locked_next = 1'b0;
          lol_next    = 1'b1;
          losses_next = losses + 1'b1;
        end
      end

      RETRY: begin
        if (count == COUNT_BITS'(RETRY_WAIT - 1)) go = BIAS;
      end

      CAL_FAIL: begin
        count_next = count;
      end

      default: go = BIAS;
    endcase

    if (restart) begin
      go               = BIAS;
      locked_next      = 1'b0;
      cal_fail_next    = 1'b0;
      search_fail_next = 1'b0;
    end

    // SKIPPED STEPS
    if (go == PRETRIM && !calibrate) go = SEARCH;
    if (go == SEARCH && force_band) begin
      go          = state == LOCKED ? PRESET : LOCK;
      lock_target = forced_band;
    end

    // STATE ENTRY
    case (go)
      BIAS: begin
        count_next   = '0;
        band_r_next  = 3'd0;
        dtrim_r_next = 8'd128;
        preset_next  = 1'b1;
        cp_en_next   = 1'b0;
        comp_en_next = 1'b0;
        mon_sel_next = DUTY_A;
      end
      PRETRIM: begin
        count_next     = '0;
        votes_next     = '0;
        bit_index_next = 3'd7;
        code_next      = 8'd0;
        band_r_next    = 3'd0;
        dtrim_r_next   = 8'd128;
        preset_next    = 1'b1;
        cp_en_next     = 1'b0;
        comp_en_next   = 1'b1;
        mon_sel_next   = DUTY_A;
      end
      SEARCH: begin
        count_next   = '0;
        votes_next   = '0;
        band_r_next  = 3'd0;
        tried_next   = 8'd0;
        preset_next  = 1'b1;
        cp_en_next   = 1'b0;
        comp_en_next = 1'b0;
      end
      LOCK: begin
        count_next   = '0;
        band_r_next  = lock_target;
        tried_next   = (state == PRESET ? tried : 8'd0) | (8'd1 << lock_target);
        preset_next  = 1'b0;
        cp_en_next   = 1'b1;
        comp_en_next = 1'b0;
      end
      STUCK: begin
        count_next   = '0;
        votes_next   = '0;
        check_next   = 2'd0;
        comp_en_next = 1'b1;
        mon_sel_next = ACQUISITION_LOW;
      end
      PRESET: begin
        count_next   = '0;
        preset_next  = 1'b1;
        cp_en_next   = 1'b0;
        comp_en_next = 1'b0;
      end
      TRIM: begin
        count_next     = '0;
        votes_next     = '0;
        bit_index_next = 3'd6;
        code_next      = 8'd0;
        base_next      = trim_base;
        dtrim_r_next   = trim_base + 8'd64;
        comp_en_next   = 1'b1;
        mon_sel_next   = DUTY_A;
      end
      DUTY_B: begin
        count_next   = '0;
        votes_next   = '0;
        comp_en_next = 1'b1;
        mon_sel_next = DUTY_B_SEL;
      end
      LOCKED: begin
        count_next   = '0;
        votes_next   = '0;
        check_next   = 2'd0;
        rail_next    = '0;
        comp_en_next = 1'b1;
        mon_sel_next = LOSS_LOW;
      end
      CAL_FAIL: begin
        count_next    = '0;
        comp_en_next  = 1'b0;
        locked_next   = 1'b0;
        cal_fail_next = 1'b1;
      end
      RETRY: begin
        count_next       = '0;
        band_r_next      = 3'd0;
        preset_next      = 1'b1;
        cp_en_next       = 1'b0;
        comp_en_next     = 1'b0;
        search_fail_next = 1'b1;
      end
      default: ;
    endcase

    if (go != NONE) state_next = go;

    // BLANKING
    // A forced code written in the middle of a reading or a wait starts its count again,
    // as a change made by the sequence does.
    band_out  = force_band ? forced_band : band_r_next;
    dtrim_out = force_dtrim ? forced_dtrim : dtrim_r_next;
    if ((band_out != band || dtrim_out != dtrim || mon_sel_next != mon_sel)
        && state_next != RETRY && state_next != CAL_FAIL) begin
      count_next = '0;
      votes_next = '0;
    end
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= BIAS;
      step        <= BIAS;
      count       <= '0;
      bit_index   <= 3'd7;
      code        <= 8'd0;
      pretrim     <= 8'd128;
      base        <= 8'd64;
      votes       <= '0;
      check       <= 2'd0;
      tried       <= 8'd0;
      band_r      <= 3'd0;
      dtrim_r     <= 8'd128;
      band        <= 3'd0;
      dtrim       <= 8'd128;
      cp_en       <= 1'b0;
      preset      <= 1'b1;
      comp_en     <= 1'b0;
      mon_sel     <= DUTY_A;
      locked      <= 1'b0;
      lol         <= 1'b0;
      cal_fail    <= 1'b0;
      search_fail <= 1'b0;
      duty_b_high <= 1'b0;
      losses      <= '0;
      watch       <= '0;
      rail        <= '0;
    end else begin
      state       <= state_next;
      step        <= state_next == PRESET ? STUCK : (state_next == DUTY_B ? TRIM : state_next);
      count       <= count_next;
      bit_index   <= bit_index_next;
      code        <= code_next;
      pretrim     <= pretrim_next;
      base        <= base_next;
      votes       <= votes_next;
      check       <= check_next;
      tried       <= tried_next;
      band_r      <= band_r_next;
      dtrim_r     <= dtrim_r_next;
      band        <= band_out;
      dtrim       <= dtrim_out;
      cp_en       <= cp_en_next;
      preset      <= preset_next;
      comp_en     <= comp_en_next;
      mon_sel     <= mon_sel_next;
      locked      <= locked_next;
      lol         <= lol_next;
      cal_fail    <= cal_fail_next;
      search_fail <= search_fail_next;
      duty_b_high <= duty_b_high_next;
      losses      <= losses_next;
      watch       <= watch_next;
      rail        <= rail_next;
    end
  end

endmodule
