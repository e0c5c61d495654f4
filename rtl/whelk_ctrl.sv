// whelk controller: sequencer, calibrations, loop filter, DVFS table and registers.
// After reset it waits for the bias, starts the DCO, searches the band, places
// the fine code roughly from a chord count, measures the TDC step, chooses the
// band, counts the DCO gain over a fine step about the code where the loop will
// lock, normalizes the loop gains and releases the divider into acquisition,
// and opens the output gate once lock is flagged at the requested point.
// From lock it moves between points and enters and leaves
// standby from the codes stored in the DVFS table, and it searches again from
// the live codes when lock is lost or a restart does not lock within 5 us.
// Standby is taken in every state, a search or calibration included, through
// the gate drain to sleep. Only in the bias wait after reset does it park in
// restore instead, where saved calibration results and table entries can be
// written, and the wake then starts from the stored codes of the requested point.
module whelk_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        standby,
  input  logic        reg_valid,
  input  logic        reg_write,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  input  logic        div,
  input  logic        sign,
  input  logic [15:0] q,
  output logic        bias_en,
  output logic        dco_en,
  output logic        dco_byp,
  output logic [4:0]  coarse,
  output logic [7:0]  fine,
  output logic        div_run,
  output logic [3:0]  ratio,
  output logic [2:0]  dither,
  output logic        gate,
  output logic        lock,
  output logic        cal_fail,
  output logic        tdc_en
);

  // Step lengths in reference cycles (10 ns). The bias settles in 1 us, and the
  // fine reference behind it, charged through the bypass, within 2 us. The
  // divider stays held for 160 ns after the DCO's enable and at least 40 ns
  // after a code change. A new band also holds the release until coarse_bypass
  // reports it settled, 32 cycles after the change, and a restart or a move 80. Four cycles
  // of a closed gate cover clkbuf's two DCO-clocked flops and latch at the
  // slowest point. A release that has not locked within 500 cycles (5 us)
  // searches again, and the third such time-out in a row raises cal_fail.
  localparam logic [9:0] BIAS_CYCLES       = 10'd200;
  localparam logic [9:0] DCO_START_CYCLES  = 10'd16;
  localparam logic [9:0] HOLD_CYCLES       = 10'd4;
  localparam logic [9:0] GATE_DRAIN_CYCLES = 10'd4;
  localparam logic [9:0] TABLE_WAIT_CYCLES = 10'd2;
  localparam logic [9:0] RELOCK_LIMIT      = 10'd500;
  localparam logic [1:0] RETRY_LIMIT       = 2'd3;

  // design r and c, as in gain_norm, for a run with uncalibrated gains
  localparam logic [15:0] R_DESIGN = 16'd3146;
  localparam logic [15:0] C_DESIGN = 16'd9395;

  // middle of the fine range, for the band choice
  localparam logic signed [11:0] FINE_MIDDLE = 12'sd128;

  // always-on standby handshake and clock gate
  logic standby_meta, standby_sync, clock_on, asleep, clk;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      standby_meta <= 1'b0;
      standby_sync <= 1'b0;
      clock_on     <= 1'b1;
    end else begin
      standby_meta <= standby;
      standby_sync <= standby_meta;
      if (!standby_sync)
        clock_on <= 1'b1;
      else if (asleep)
        clock_on <= 1'b0;
    end

  clock_gate u_clock_gate (
    .clk    (clk_ref),
    .enable (clock_on),
    .gated  (clk)
  );

  // sequencer state
  typedef enum logic [3:0] {
    BIAS_WAIT, DCO_START, CAL_START, SEARCH, GAIN_CAL, TDC_CAL, NORMALIZE, NORM_WAIT,
    HOLD, ACQUIRE, LOCKED, LEAVE, SLEEP, TABLE_READ, FAIL, RESTORE
  } state_t;

  typedef enum logic [1:0] {FOR_STANDBY, FOR_MOVE, FOR_FILL} purpose_t;

  state_t   state;
  purpose_t purpose;
  logic [9:0] timer;
  logic [2:0] point, fill_home;
  logic [1:0] retries;
  logic       linear_search, skip_tdc, filling, offset_down, stepping, step_go, retrack;
  logic [9:0] acquired;
  logic       band_fail, gain_fail, lock_fail, bias_ready;

  logic [4:0]  coarse_reg, band;
  logic [7:0]  fine_reg;
  logic        fine_from_filter;
  logic [3:0]  ratio_reg;
  logic        bias_en_reg, dco_en_reg, div_run_reg, gate_reg, lock_reg, cal_fail_reg, tdc_en_reg;
  logic [15:0] r_live, c_live;
  logic [8:0]  spacing_live;
  logic [8:0]  spacing_store [6];
  logic [19:0] kp_live, ki_live;
  logic signed [10:0] preset_raw;
  logic [27:0] load_acc;
  logic        table_write, table_clear;
  logic [2:0]  write_point;
  logic [11:0] release_snapshot;
  logic        word_fresh;

  // registers
  logic [2:0] requested, table_select;
  logic       dither_enable, sd_enable, design_gains, gate_open, fill_command, recal_command;

  // restore writes
  logic        restoring, load_r, load_c, load_spacing, load_entry;
  logic [15:0] load_data;
  logic [4:0]  entry_coarse;
  logic [27:0] entry_acc;
  logic [19:0] entry_kp, entry_ki;
  assign restoring = state == BIAS_WAIT || state == RESTORE;

  // submodule outputs
  logic [11:0] edges;
  logic [4:0]  search_coarse, search_band;
  logic [11:0] search_count;
  logic        search_done;
  logic [7:0]  gain_fine;
  logic [11:0] count_low, count_high;
  logic signed [10:0] chord_preset;
  logic        chord_valid, chord_done;
  logic [7:0]  step_low;
  logic [11:0] step_count_low, step_count_high;
  logic signed [11:0] step_centre;
  logic [15:0] gain_c;
  logic signed [10:0] gain_preset;
  logic        gain_valid, gain_done;
  logic [7:0]  tdc_fine;
  logic [15:0] tdc_r;
  logic [13:0] tdc_hits;
  logic [10:0] tdc_samples;
  logic [8:0]  tdc_spacing;
  logic        tdc_done;
  logic [19:0] norm_kp, norm_ki;
  logic        norm_ready, norm_fail;
  logic [7:0]  filter_fine;
  logic [27:0] filter_state;
  logic [4:0]  word_count;
  logic        word_sign;
  logic signed [9:0] word_error;
  logic        filter_rail, filter_boost;
  logic        locked_now;
  logic        track_up, track_down;
  logic [2:0]  dth;
  logic [4:0]  table_coarse;
  logic [27:0] table_acc;
  logic [19:0] table_kp, table_ki;
  logic        table_valid;

  function automatic logic [3:0] ratio_of(input logic [2:0] index);
    return 4'(index) + 4'd5;
  endfunction

  // DCO drive
  logic [4:0] coarse_next;
  logic       coarse_settled;

  // loop activity
  // A tracking step in lock is quiet: the band moves through the coarse
  // filter and the integrator follows it in track_shift.
  logic filter_active, filter_enable, filter_load, nudge, quiet;
  assign filter_active = state == ACQUIRE || state == LOCKED;
  assign filter_enable = filter_active && word_fresh;
  assign filter_load = state == HOLD && timer == 0;
  assign nudge = filter_enable && ((track_up && coarse_reg != 5'd31) || (track_down && coarse_reg != 5'd0));
  assign quiet = state == LOCKED;

  logic               shift_nudge, quiet_step, gliding;
  logic signed [31:0] shift, shift_pending;

  track_shift u_track_shift (
    .clk        (clk),
    .rst_n      (rst_n),
    .active     (filter_active),
    .step       (nudge),
    .up         (track_up),
    .quiet      (quiet),
    .spacing    (spacing_live),
    .nudge      (shift_nudge),
    .shift      (shift),
    .pending    (shift_pending),
    .quiet_step (quiet_step),
    .gliding    (gliding)
  );

  // band choice from the chord preset
  // The preset moves into the next band, by the measured spacing, when it
  // lands nearer the middle of the fine range there, or when it leaves the
  // fine range and the moved one does not. A move that would leave the fine
  // range is not made. With a fine range narrower than the band spacing, the
  // band that holds the target may hold it only near one end, and its
  // neighbour not at all. The chord reads a code above the one that hits the
  // target wherever the fine gain falls along the range, so a rule with a
  // narrower window put codes near 192 at the very bottom of the next band.
  logic signed [11:0] preset_wide, preset_moved, half_spacing, moved_up, moved_down;
  logic [4:0]  band_moved;
  logic        band_bad;

  always_comb begin
    preset_wide  = 12'(preset_raw);
    half_spacing = $signed({4'b0, spacing_live[8:1]});
    moved_up     = preset_wide - $signed({3'b0, spacing_live});
    moved_down   = preset_wide + $signed({3'b0, spacing_live});
    preset_moved = preset_wide;
    band_moved   = band;
    if ((preset_wide < FINE_MIDDLE - half_spacing || preset_wide < 12'sd0) && band != 5'd0 && moved_down <= 12'sd255) begin
      preset_moved = moved_down;
      band_moved   = band - 1'b1;
    end else if ((preset_wide > FINE_MIDDLE + half_spacing || preset_wide > 12'sd255) && band != 5'd31 &&
                 moved_up >= 12'sd0) begin
      preset_moved = moved_up;
      band_moved   = band + 1'b1;
    end
    band_bad = preset_wide < 12'sd0 || preset_wide > 12'sd255;
  end

  // integrator of a tracking step in acquisition, shifted by the spacing
  logic signed [29:0] retrack_sum;
  logic [27:0]        retrack_acc;
  assign retrack_sum = $signed({2'b0, filter_state}) +
                       (track_up ? -$signed({1'b0, spacing_live, 20'b0}) : $signed({1'b0, spacing_live, 20'b0}));
  assign retrack_acc = retrack_sum < 0 ? '0
                     : retrack_sum > $signed({2'b0, 28'(255) << 20}) ? 28'(255) << 20
                     : retrack_sum[27:0];

  // fill order: the next point above, skipping the home point
  logic [2:0] fill_next;
  logic       fill_more;

  always_comb begin
    fill_next = point;
    fill_more = 1'b0;
    for (int i = 5; i >= 0; i--)
      if (3'(i) > point && 3'(i) != fill_home) begin
        fill_next = 3'(i);
        fill_more = 1'b1;
      end
  end

  logic [2:0] fill_first;

  always_comb begin
    fill_first = 3'd0;
    for (int i = 5; i >= 0; i--)
      if (3'(i) != point)
        fill_first = 3'(i);
  end

  // starts
  logic search_start, gain_start, tdc_start, norm_start, cancel;
  assign search_start = state == CAL_START;
  assign gain_start = state == SEARCH && search_done;
  assign tdc_start = state == GAIN_CAL && !stepping && chord_done && chord_valid && !skip_tdc;
  assign norm_start = state == NORMALIZE && stepping && !band_bad;
  assign cancel = state == LEAVE;

  // Standby is taken in every running state. After reset the bias wait parks
  // in restore instead, with the DCO still off, so that a saved calibration
  // can be written before the wake.
  logic standby_take;
  assign standby_take = standby_sync && !(state == LEAVE || state == SLEEP || state == RESTORE ||
                                          (state == BIAS_WAIT && !bias_ready));

  // no lock 5 us after a release: search again from the live codes, or give up
  task automatic time_out;
    if (retries == RETRY_LIMIT - 1'b1) begin
      lock_fail <= 1'b1;
      state     <= FAIL;
    end else begin
      retries       <= retries + 1'b1;
      linear_search <= 1'b1;
      skip_tdc      <= 1'b1;
      state         <= CAL_START;
    end
  endtask

  // sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= BIAS_WAIT;
      purpose          <= FOR_STANDBY;
      timer            <= '0;
      point            <= 3'd5;
      fill_home        <= 3'd5;
      retries          <= '0;
      linear_search    <= 1'b0;
      skip_tdc         <= 1'b0;
      filling          <= 1'b0;
      offset_down      <= 1'b0;
      stepping         <= 1'b0;
      step_go          <= 1'b0;
      retrack          <= 1'b0;
      acquired         <= '0;
      step_centre      <= '0;
      band_fail        <= 1'b0;
      gain_fail        <= 1'b0;
      lock_fail        <= 1'b0;
      bias_ready       <= 1'b0;
      coarse_reg       <= 5'd16;
      band             <= 5'd16;
      fine_reg         <= 8'd128;
      fine_from_filter <= 1'b0;
      ratio_reg        <= 4'd10;
      bias_en_reg      <= 1'b0;
      dco_en_reg       <= 1'b0;
      div_run_reg      <= 1'b0;
      gate_reg         <= 1'b0;
      lock_reg         <= 1'b0;
      cal_fail_reg     <= 1'b0;
      asleep           <= 1'b0;
      r_live           <= R_DESIGN;
      c_live           <= C_DESIGN;
      spacing_live     <= '0;
      for (int i = 0; i < 6; i++)
        spacing_store[i] <= '0;
      kp_live          <= '0;
      ki_live          <= '0;
      preset_raw       <= '0;
      load_acc         <= 28'd128 << 20;
      table_write      <= 1'b0;
      write_point      <= 3'd5;
      table_clear      <= 1'b0;
      release_snapshot <= '0;
      word_fresh       <= 1'b0;
    end else begin
      timer       <= timer + 1'b1;
      gate_reg    <= 1'b0;
      lock_reg    <= 1'b0;
      table_write <= 1'b0;
      table_clear <= 1'b0;
      write_point <= point;
      step_go     <= 1'b0;

      // fresh words after a release
      if (filter_active && edges != release_snapshot)
        word_fresh <= 1'b1;

      // band tracking
      if (nudge)
        coarse_reg <= track_up ? coarse_reg + 1'b1 : coarse_reg - 1'b1;

      case (state)
        BIAS_WAIT: begin
          bias_en_reg <= 1'b1;
          if (standby_sync) begin
            state <= RESTORE;
          end else if (timer == BIAS_CYCLES - 1'b1) begin
            bias_ready <= 1'b1;
            timer      <= '0;
            state      <= DCO_START;
          end
        end

        // Software times the bias here: the wake does not wait for it.
        RESTORE: begin
          timer <= '0;
          if (!standby_sync) begin
            point <= requested;
            state <= TABLE_READ;
          end
        end

        DCO_START: begin
          dco_en_reg       <= 1'b1;
          div_run_reg      <= 1'b0;
          coarse_reg       <= 5'd16;
          fine_reg         <= 8'd128;
          fine_from_filter <= 1'b0;
          point            <= requested;
          linear_search    <= 1'b0;
          skip_tdc         <= 1'b0;
          stepping         <= 1'b0;
          if (timer == DCO_START_CYCLES - 1'b1)
            state <= CAL_START;
        end

        CAL_START: begin
          ratio_reg        <= ratio_of(point);
          div_run_reg      <= 1'b1;
          fine_reg         <= 8'd128;
          fine_from_filter <= 1'b0;
          stepping         <= 1'b0;
          state            <= SEARCH;
        end

        SEARCH:
          if (search_done) begin
            band       <= search_band;
            coarse_reg <= search_band;
            ratio_reg  <= 4'd5;
            state      <= GAIN_CAL;
          end

        // The chord places the step, and the step gives c and the preset.
        GAIN_CAL:
          if (!stepping && chord_done) begin
            preset_raw <= chord_preset;
            ratio_reg  <= ratio_of(point);
            timer      <= '0;
            if (!chord_valid) begin
              gain_fail <= 1'b1;
              state     <= FAIL;
            end else if (skip_tdc) begin
              state <= NORMALIZE;
            end else begin
              offset_down <= band > 5'd29;
              coarse_reg  <= band > 5'd29 ? band - 5'd2 : band + 5'd2;
              state       <= TDC_CAL;
            end
          end else if (stepping && gain_done) begin
            c_live     <= gain_c;
            preset_raw <= gain_preset;
            ratio_reg  <= ratio_of(point);
            timer      <= '0;
            if (!gain_valid) begin
              gain_fail <= 1'b1;
              state     <= FAIL;
            end else begin
              state <= NORMALIZE;
            end
          end

        TDC_CAL:
          if (tdc_done) begin
            r_live       <= tdc_r;
            spacing_live <= tdc_spacing;
            coarse_reg   <= band;
            state        <= NORMALIZE;
          end

        // First the band is chosen from the chord preset and the step is
        // counted there, at N = 5. Then the DCO goes to the step's preset with
        // the divider held while the gains are computed, so it has settled by
        // the release. A step preset outside the fine range has no band.
        NORMALIZE:
          if (!stepping) begin
            band        <= band_moved;
            coarse_reg  <= band_moved;
            step_centre <= preset_moved;
            ratio_reg   <= 4'd5;
            stepping    <= 1'b1;
            step_go     <= 1'b1;
            state       <= GAIN_CAL;
          end else if (band_bad) begin
            band_fail <= 1'b1;
            stepping  <= 1'b0;
            state     <= FAIL;
          end else begin
            fine_reg         <= 8'(preset_wide);
            load_acc         <= {8'(preset_wide), 20'd0};
            fine_from_filter <= 1'b0;
            div_run_reg      <= 1'b0;
            stepping         <= 1'b0;
            state            <= NORM_WAIT;
          end

        NORM_WAIT:
          if (norm_ready) begin
            timer <= '0;
            if (norm_fail) begin
              gain_fail <= 1'b1;
              state     <= FAIL;
            end else begin
              kp_live <= norm_kp;
              ki_live <= norm_ki;
              state   <= HOLD;
            end
          end

        // The filter loads in the first cycle and the divider is released on
        // a rising edge of ref at the end, once a new band has settled. A
        // release after a tracking step in acquisition keeps the time-out
        // running, and the time-out ends such a hold as it ends acquisition.
        HOLD: begin
          div_run_reg <= 1'b0;
          if (retrack)
            acquired <= acquired + 1'b1;
          if (timer == 0)
            fine_from_filter <= 1'b1;
          if (retrack && acquired >= RELOCK_LIMIT - 1'b1) begin
            retrack <= 1'b0;
            time_out();
          end else if (timer >= HOLD_CYCLES - 1'b1 && coarse_settled) begin
            gate_reg         <= gate_open && !filling;
            div_run_reg      <= 1'b1;
            release_snapshot <= edges;
            word_fresh       <= 1'b0;
            timer            <= '0;
            retrack          <= 1'b0;
            if (!retrack)
              acquired <= '0;
            state <= ACQUIRE;
          end
        end

        // With gate_open the output runs from the release on, lock or not.
        // A tracking step moves the band through the coarse strobe while the
        // integrator takes the whole spacing at once, which would leave
        // nanoseconds of phase error behind the settling band. The divider is
        // held instead, the filter reloaded at the shifted integrator, and the
        // loop released again once the band has settled.
        ACQUIRE: begin
          gate_reg <= gate_open && !filling;
          acquired <= acquired + 1'b1;
          if (recal_command) begin
            state <= BIAS_WAIT;
          end else if (!filling && requested != point) begin
            purpose <= FOR_MOVE;
            timer   <= '0;
            state   <= LEAVE;
          end else if (locked_now) begin
            table_write <= 1'b1;
            spacing_store[point] <= spacing_live;
            retries <= '0;
            if (!filling) begin
              gate_reg <= 1'b1;
              lock_reg <= 1'b1;
              state    <= LOCKED;
            end else if (fill_more) begin
              point         <= fill_next;
              linear_search <= 1'b0;
              skip_tdc      <= 1'b0;
              state         <= CAL_START;
            end else begin
              filling     <= 1'b0;
              point       <= requested;
              div_run_reg <= 1'b0;
              timer       <= '0;
              state       <= TABLE_READ;
            end
          end else if (acquired >= RELOCK_LIMIT - 1'b1) begin
            time_out();
          end else if (nudge) begin
            load_acc    <= retrack_acc;
            retrack     <= 1'b1;
            div_run_reg <= 1'b0;
            timer       <= '0;
            state       <= HOLD;
          end
        end

        // Write-back happens on the way out, while the codes are still live.
        LOCKED: begin
          gate_reg <= 1'b1;
          lock_reg <= 1'b1;
          timer    <= '0;
          if (standby_sync || !locked_now || recal_command || fill_command || requested != point) begin
            gate_reg <= 1'b0;
            lock_reg <= 1'b0;
          end
          if (standby_sync) begin
            table_write <= locked_now;
          end else if (!locked_now) begin
            retries       <= retries + 1'b1;
            linear_search <= 1'b1;
            skip_tdc      <= 1'b1;
            state         <= CAL_START;
          end else if (recal_command) begin
            state <= BIAS_WAIT;
          end else if (fill_command) begin
            table_write <= 1'b1;
            purpose     <= FOR_FILL;
            state       <= LEAVE;
          end else if (requested != point) begin
            table_write <= 1'b1;
            purpose     <= FOR_MOVE;
            state       <= LEAVE;
          end
        end

        // A request for standby during the drain of a move or fill wins, and
        // the move is made after the wake.
        LEAVE:
          if (timer == GATE_DRAIN_CYCLES - 1'b1) begin
            timer       <= '0;
            div_run_reg <= 1'b0;
            retries     <= '0;
            case (standby_sync ? FOR_STANDBY : purpose)
              FOR_STANDBY: begin
                dco_en_reg <= 1'b0;
                asleep     <= 1'b1;
                state      <= SLEEP;
              end
              FOR_MOVE: begin
                point <= requested;
                state <= TABLE_READ;
              end
              default: begin
                filling       <= 1'b1;
                fill_home     <= point;
                point         <= fill_first;
                linear_search <= 1'b0;
                skip_tdc      <= 1'b0;
                state         <= CAL_START;
              end
            endcase
          end

        // Wake returns to the live point, or to the parked failure.
        SLEEP: begin
          timer <= '0;
          if (!standby_sync) begin
            asleep <= 1'b0;
            if (cal_fail_reg) begin
              dco_en_reg <= 1'b1;
              state      <= FAIL;
            end else begin
              state <= TABLE_READ;
            end
          end
        end

        // A point with no stored entry is calibrated from scratch.
        TABLE_READ: begin
          if (timer == TABLE_WAIT_CYCLES) begin
            timer <= '0;
            if (table_valid) begin
              coarse_reg   <= table_coarse;
              load_acc     <= table_acc;
              kp_live      <= table_kp;
              ki_live      <= table_ki;
              spacing_live <= spacing_store[point];
              ratio_reg    <= ratio_of(point);
              dco_en_reg   <= 1'b1;
              state        <= HOLD;
            end else if (dco_en_reg) begin
              linear_search <= 1'b0;
              skip_tdc      <= 1'b0;
              state         <= CAL_START;
            end else if (bias_ready) begin
              state <= DCO_START;
            end else begin
              state <= BIAS_WAIT;
            end
          end
        end

        FAIL: begin
          cal_fail_reg     <= 1'b1;
          dco_en_reg       <= 1'b1;
          div_run_reg      <= 1'b0;
          coarse_reg       <= 5'd0;
          fine_reg         <= 8'd0;
          fine_from_filter <= 1'b0;
          filling          <= 1'b0;
          timer            <= '0;
          if (recal_command)
            state <= BIAS_WAIT;
        end

        default: state <= BIAS_WAIT;
      endcase

      // restored calibration
      if (load_r)
        r_live <= load_data;
      if (load_c)
        c_live <= load_data;
      if (load_spacing) begin
        spacing_live <= load_data[8:0];
        for (int i = 0; i < 6; i++)
          spacing_store[i] <= load_data[8:0];
      end

      // A recalibration forgets the table and every failure, and starts
      // again from the bias wait at the requested point.
      if (recal_command && (state == ACQUIRE || state == LOCKED || state == FAIL)) begin
        table_clear  <= 1'b1;
        cal_fail_reg <= 1'b0;
        band_fail    <= 1'b0;
        gain_fail    <= 1'b0;
        lock_fail    <= 1'b0;
        retries      <= '0;
        filling      <= 1'b0;
        div_run_reg  <= 1'b0;
        timer        <= '0;
      end

      // standby from any state
      // A search or calibration in progress is dropped. The wake restarts
      // from the point's stored entry, or from the DCO start when it has
      // none. A fill ends at its home point, whose entry was written when the
      // fill began.
      if (standby_take) begin
        gate_reg <= 1'b0;
        lock_reg <= 1'b0;
        purpose  <= FOR_STANDBY;
        timer    <= '0;
        stepping <= 1'b0;
        retrack  <= 1'b0;
        state    <= LEAVE;
        if (filling) begin
          filling <= 1'b0;
          point   <= fill_home;
        end
      end
    end

  // outputs
  assign bias_en  = bias_en_reg;
  assign div_run  = div_run_reg;
  assign ratio    = ratio_reg;
  assign dither   = dth;
  assign gate     = gate_reg;
  assign lock     = lock_reg;
  assign cal_fail = cal_fail_reg;
  assign tdc_en   = tdc_en_reg;

  // The TDC is enabled for its calibration and for the loop, from the hold
  // before a release on, so that it runs a few reference cycles before the
  // divider's first edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      tdc_en_reg <= 1'b0;
    else
      tdc_en_reg <= state == TDC_CAL || state == HOLD || state == ACQUIRE || state == LOCKED;

  // The code selects are registered, a cycle behind the state, and the
  // coarse code is registered once more in coarse_bypass, so that a state
  // change can't glitch the DAC codes.
  logic select_search, select_gain, select_tdc;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      select_search <= 1'b0;
      select_gain   <= 1'b0;
      select_tdc    <= 1'b0;
    end else begin
      select_search <= state == SEARCH;
      select_gain   <= state == GAIN_CAL;
      select_tdc    <= state == TDC_CAL;
    end

  assign coarse_next = select_search ? search_coarse : coarse_reg;

  coarse_bypass u_coarse_bypass (
    .clk         (clk),
    .rst_n       (rst_n),
    .coarse_next (coarse_next),
    .enable_next (dco_en_reg),
    .quiet       (quiet_step),
    .in_lock     (state == LOCKED),
    .load_next   (state == HOLD),
    .charge_next (restoring),
    .coarse      (coarse),
    .enable      (dco_en),
    .byp         (dco_byp),
    .settled     (coarse_settled)
  );

  always_comb
    if (select_gain)
      fine = gain_fine;
    else if (select_tdc)
      fine = tdc_fine;
    else if (fine_from_filter)
      fine = filter_fine;
    else
      fine = fine_reg;

  // registers
  logic busy;
  assign busy = !(state == LOCKED || state == FAIL || state == SLEEP || state == RESTORE);

  regs u_regs (
    .clk           (clk),
    .rst_n         (rst_n),
    .valid         (reg_valid),
    .write         (reg_write),
    .addr          (reg_addr),
    .wdata         (reg_wdata),
    .rdata         (reg_rdata),
    .point         (requested),
    .dither_enable (dither_enable),
    .sd_enable     (sd_enable),
    .design_gains  (design_gains),
    .gate_open     (gate_open),
    .fill          (fill_command),
    .recalibrate   (recal_command),
    .table_select  (table_select),
    .restoring     (restoring),
    .load_r        (load_r),
    .load_c        (load_c),
    .load_spacing  (load_spacing),
    .load_entry    (load_entry),
    .load_data     (load_data),
    .entry_coarse  (entry_coarse),
    .entry_acc     (entry_acc),
    .entry_kp      (entry_kp),
    .entry_ki      (entry_ki),
    .lock          (lock_reg),
    .cal_fail      (cal_fail_reg),
    .gate          (gate_reg),
    .busy          (busy),
    .boost         (filter_boost),
    .filling       (filling),
    .band_fail     (band_fail),
    .gain_fail     (gain_fail),
    .lock_fail     (lock_fail),
    .live_point    (point),
    .state_code    (state),
    .coarse        (coarse),
    .fine          (fine),
    .band          (band),
    .search_count  (search_count),
    .count_low     (count_low),
    .count_high    (count_high),
    .step_low      (step_low),
    .step_count_low  (step_count_low),
    .step_count_high (step_count_high),
    .preset        (preset_raw),
    .hits          (tdc_hits),
    .samples       (tdc_samples),
    .r_cal         (r_live),
    .c_cal         (c_live),
    .spacing       (spacing_live),
    .kp            (kp_live),
    .ki            (ki_live),
    .table_valid   (table_valid),
    .table_coarse  (table_coarse),
    .table_acc     (table_acc),
    .table_kp      (table_kp),
    .table_ki      (table_ki)
  );

  // divided edges
  edge_counter #(.WIDTH(12)) u_edge_counter (
    .clk   (clk),
    .rst_n (rst_n),
    .div   (div),
    .edges (edges)
  );

  // calibrations
  band_search u_band_search (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (search_start),
    .cancel   (cancel),
    .ready    (coarse_settled),
    .linear   (linear_search),
    .from     (coarse_reg),
    .edges    (edges),
    .coarse   (search_coarse),
    .band     (search_band),
    .measured (search_count),
    .done     (search_done)
  );

  gain_cal u_gain_cal (
    .clk             (clk),
    .rst_n           (rst_n),
    .start           (gain_start),
    .start_step      (step_go),
    .cancel          (cancel),
    .ready           (coarse_settled),
    .ratio           (ratio_of(point)),
    .edges           (edges),
    .centre          (step_centre),
    .fine            (gain_fine),
    .count_low       (count_low),
    .count_high      (count_high),
    .chord_preset    (chord_preset),
    .chord_valid     (chord_valid),
    .chord_done      (chord_done),
    .step_low        (step_low),
    .step_count_low  (step_count_low),
    .step_count_high (step_count_high),
    .c_cal           (gain_c),
    .preset          (gain_preset),
    .valid           (gain_valid),
    .done            (gain_done)
  );

  tdc_cal u_tdc_cal (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (tdc_start),
    .cancel      (cancel),
    .ready       (coarse_settled),
    .offset_down (offset_down),
    .ratio       (ratio_of(point)),
    .count       (word_count),
    .sign        (word_sign),
    .edges       (edges),
    .count_low   (count_low),
    .count_high  (count_high),
    .fine        (tdc_fine),
    .r_cal       (tdc_r),
    .hits        (tdc_hits),
    .samples     (tdc_samples),
    .spacing     (tdc_spacing),
    .done        (tdc_done)
  );

  gain_norm u_gain_norm (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (norm_start),
    .cancel   (cancel),
    .ratio    (ratio_of(point)),
    .r_cal    (design_gains ? R_DESIGN : r_live),
    .c_cal    (design_gains ? C_DESIGN : c_live),
    .kp       (norm_kp),
    .ki       (norm_ki),
    .ready    (norm_ready),
    .cal_fail (norm_fail)
  );

  // loop
  dither u_dither (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (dither_enable && filter_active),
    .dth    (dth)
  );

  pi_filter u_pi_filter (
    .clk         (clk),
    .rst_n       (rst_n),
    .enable      (filter_enable),
    .load        (filter_load),
    .gear        (1'b1),
    .preset      (load_acc),
    .kp          (kp_live),
    .ki          (ki_live),
    .sign        (sign),
    .q           (q),
    .dth         (dth),
    .sd_enable   (sd_enable && filter_active),
    .nudge       (shift_nudge),
    .nudge_shift (shift),
    .fine        (filter_fine),
    .count       (word_count),
    .count_sign  (word_sign),
    .corrected   (word_error),
    .rail        (filter_rail),
    .boost       (filter_boost),
    .state       (filter_state)
  );

  lock_detect u_lock_detect (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (filter_active),
    .div       (div),
    .count     (word_count),
    .corrected (word_error),
    .rail      (filter_rail),
    .lock      (locked_now)
  );

  // Tracking judges the fine code only once the last band step has settled,
  // which for a quiet step is the end of the glide.
  band_track u_band_track (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (filter_enable && coarse_settled && !gliding),
    .fine    (filter_fine),
    .coarse  (coarse_reg),
    .spacing (spacing_live),
    .up      (track_up),
    .down    (track_down)
  );

  // DVFS table
  // A restored entry goes in through the write-back port, so it is re-centred
  // like a stored one. The live entry pairs the applied coarse code with the
  // integrator plus the shift still to come of a quiet step, which is where
  // the integrator will sit once the band has settled.
  logic signed [32:0] settled_sum;
  logic [27:0]        settled_acc;
  assign settled_sum = $signed({5'b0, filter_state}) + 33'(shift_pending);
  assign settled_acc = settled_sum < 0 ? '0
                     : settled_sum > $signed({5'b0, 28'(255) << 20}) ? 28'(255) << 20
                     : settled_sum[27:0];

  dvfs_table u_dvfs_table (
    .clk     (clk),
    .rst_n   (rst_n),
    .write   (table_write || load_entry),
    .wpoint  (load_entry ? table_select : write_point),
    .wcoarse (load_entry ? entry_coarse : coarse),
    .wacc    (load_entry ? entry_acc : settled_acc),
    .wkp     (load_entry ? entry_kp : kp_live),
    .wki     (load_entry ? entry_ki : ki_live),
    .spacing (spacing_live),
    .rpoint  (state == TABLE_READ ? point : table_select),
    .rcoarse (table_coarse),
    .racc    (table_acc),
    .rkp     (table_kp),
    .rki     (table_ki),
    .rvalid  (table_valid),
    .clear   (table_clear)
  );

endmodule
