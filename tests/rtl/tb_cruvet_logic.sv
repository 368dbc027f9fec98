// ============================================================================
// tb_cruvet_logic.sv  Self-checking testbench of the controller with the model
// ============================================================================

`timescale 1ns / 1ps

module tb_cruvet_logic;

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam int  BACKOFF      = 4;
  localparam real PERIOD       = 1000.0;
  localparam real T_CLK        = 1e-6;
  localparam int  POWERED_WAIT = 100;
  localparam int  TOP_RANGE    = 5;
  localparam real NOISE_K      = 6.0;
  localparam int  RANDOM_CASES = 60;
  localparam int  SHOWN        = 200;

  localparam int ASLEEP    = 0;
  localparam int RESETTING = 1;
  localparam int RUNNING   = 2;

  localparam int WOKEN     = 0;
  localparam int COMPLETED = 1;
  localparam int ABORTED   = 2;

  localparam int NOFIT = -1;
  localparam int EDGE  = 0;
  localparam int FIT   = 1;

  function automatic int cycles_of(input int range_sel, input bit zero_frame);
    if (zero_frame)
      return 2;
    case (range_sel)
      0, 1:    return 5;
      2:       return 40;
      3:       return 320;
      4:       return 2560;
      default: return 20480;
    endcase
  endfunction

  function automatic real min2(input real a, input real b);
    return a < b ? a : b;
  endfunction

  function automatic real abs(input real a);
    return a < 0.0 ? -a : a;
  endfunction

  // ==========================================================================
  // Clock, inputs and device
  // ==========================================================================

  logic clk     = 1'b0;
  logic rst_n   = 1'b1;
  logic en      = 1'b0;
  logic cds     = 1'b1;
  real  current = 0.0;

  logic [2:0] range;
  logic       valid, zero, hold, over, settled;
  real        vheld, vcm, out;

  always #(PERIOD / 2) clk = ~clk;

  cruvet_macro #(.BACKOFF(BACKOFF)) macro (
    .clk, .rst_n, .en, .cds, .current,
    .range, .valid, .zero, .hold, .over, .settled,
    .vheld, .vcm, .out
  );

  // The macro has no ports for the switch phases and the comparator
  // decisions, so they are read inside it.
  wire rst  = macro.rst;
  wire wide = macro.wide;
  wire trk  = macro.trk;
  wire strb = macro.strb;
  wire pd   = macro.pd;
  wire hi   = macro.hi;
  wire lo   = macro.lo;

  // ==========================================================================
  // Model parameters
  // ==========================================================================

  // The model's own values, copied once it has read its file, so every
  // tolerance follows the parameters that it runs with
  real cf5_pf           = 5.0;
  real cf40_pf          = 40.0;
  real vcm_v            = 0.9;
  real vth_hi_v         = 1.4;
  real vth_lo_v         = 0.4;
  real start5_mv        = 0.0;
  real start5_kohm      = 0.0;
  real start40_mv       = 0.0;
  real start40_kohm     = 0.0;
  real ceff5_pf         = 5.0;
  real ceff40_pf        = 40.0;
  real leak_pa          = 0.0;
  real pedestal_mv      = 0.0;
  real pedestal_slope   = 0.0;
  real pedestal_curve   = 0.0;
  real droop_mv_ms      = 0.0;
  real droop_slope      = 0.0;
  real noise_release_uv = 0.0;
  real noise_sample_uv  = 0.0;

  task automatic copy_parameters();
    cf5_pf           = macro.analog.cf5_pf;
    cf40_pf          = macro.analog.cf40_pf;
    vcm_v            = macro.analog.vcm_v;
    vth_hi_v         = macro.analog.vth_hi_v;
    vth_lo_v         = macro.analog.vth_lo_v;
    start5_mv        = macro.analog.start5_mv;
    start5_kohm      = macro.analog.start5_kohm;
    start40_mv       = macro.analog.start40_mv;
    start40_kohm     = macro.analog.start40_kohm;
    ceff5_pf         = macro.analog.ceff5_pf;
    ceff40_pf        = macro.analog.ceff40_pf;
    leak_pa          = macro.analog.leak_pa;
    pedestal_mv      = macro.analog.pedestal_mv;
    pedestal_slope   = macro.analog.pedestal_slope;
    pedestal_curve   = macro.analog.pedestal_curve;
    droop_mv_ms      = macro.analog.droop_mv_ms;
    droop_slope      = macro.analog.droop_slope;
    noise_release_uv = macro.analog.noise_release_uv;
    noise_sample_uv  = macro.analog.noise_sample_uv;
  endtask

  // Readings use the part's C_f, as the chip would
  function automatic real feedback(input logic wide_sel);
    return wide_sel ? 1e-12 * cf40_pf : 1e-12 * cf5_pf;
  endfunction

  // Range 0 follows the model's measured points where its file has them.
  function automatic real c_eff(input logic wide_sel, input real level);
    if (wide_sel && macro.analog.range0_points >= 2)
      return 1e-12 * macro.analog.range0_at(1'b0, 1e6 * level);
    return wide_sel ? 1e-12 * ceff40_pf : 1e-12 * ceff5_pf;
  endfunction

  function automatic real start_offset(input logic wide_sel, input real level);
    if (wide_sel && macro.analog.range0_points >= 2)
      return 1e-3 * macro.analog.range0_at(1'b1, 1e6 * level);
    return wide_sel ? 1e-3 * start40_mv + 1e3 * start40_kohm * level
                    : 1e-3 * start5_mv + 1e3 * start5_kohm * level;
  endfunction

  function automatic real pedestal(input real level);
    real offset;
    offset = level - vcm_v;
    return 1e-3 * (pedestal_mv + pedestal_slope * offset + pedestal_curve * offset * offset);
  endfunction

  // V/s
  function automatic real droop_rate(input real level);
    return droop_mv_ms + droop_slope * (level - vcm_v);
  endfunction

  // ==========================================================================
  // Results
  // ==========================================================================

  int    checks    = 0;
  int    failures  = 0;
  int    judged_edges, judged_strobes, judged_values, judged_pairs, judged_choices;
  string case_name = "power-up";

  task automatic report(input string what, input string expected, input string seen);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL  %0.3f us  %s  %s: expected %s, seen %s",
               $realtime / 1000.0, case_name, what, expected, seen);
    else if (failures == SHOWN + 1)
      $display("FAIL  further failures are counted, not printed");
  endtask

  task automatic judge(input bit ok, input string what, input string expected, input string seen);
    checks++;
    if (!ok)
      report(what, expected, seen);
  endtask

  // ==========================================================================
  // Range fit from the current
  // ==========================================================================

  // Comparator decisions within NOISE_K times the release noise of a
  // threshold may fall either way, so a current there may settle on either
  // neighbouring range.
  function automatic real decision_band();
    return NOISE_K * 1e-6 * noise_release_uv + 50e-6;
  endfunction

  function automatic real frame_margin(input int range_sel, input bit zero_frame, input real level);
    logic wide_sel;
    real  v_start, slope, v_first, v_end;
    wide_sel = range_sel == 0;
    v_start  = vcm_v + start_offset(wide_sel, level);
    slope    = (level + 1e-12 * leak_pa) / c_eff(wide_sel, level);
    v_first  = v_start - slope * 0.5 * T_CLK;
    v_end    = v_start - slope * cycles_of(range_sel, zero_frame) * T_CLK;
    return min2(min2(vth_hi_v - v_first, v_first - vth_lo_v), min2(vth_hi_v - v_end, v_end - vth_lo_v));
  endfunction

  function automatic int frame_fit(input int range_sel, input bit zero_frame, input real level);
    real margin;
    margin = frame_margin(range_sel, zero_frame, level);
    if (margin > decision_band())
      return FIT;
    if (margin < -decision_band())
      return NOFIT;
    return EDGE;
  endfunction

  // a reading fits if both of its frames do
  function automatic int fit_of(input int range_sel, input real level);
    int signal_fit, zero_fit;
    signal_fit = frame_fit(range_sel, 1'b0, level);
    zero_fit   = frame_fit(range_sel, 1'b1, level);
    return signal_fit < zero_fit ? signal_fit : zero_fit;
  endfunction

  function automatic int longest_fit(input real level);
    int best;
    best = -1;
    for (int r = 0; r <= TOP_RANGE; r++)
      if (fit_of(r, level) != NOFIT)
        best = r;
    return best;
  endfunction

  // Cycles after a disturbance within which the range must have settled:
  // BACKOFF + 2 readings on every range up to the start or one above the fit.
  function automatic int settle_cycles(input int range_from, input int range_fit);
    int top, total;
    top = range_fit + 1 > TOP_RANGE ? TOP_RANGE : range_fit + 1;
    if (range_from > top)
      top = range_from;
    total = 0;
    for (int r = 0; r <= top; r++)
      total += (BACKOFF + 2) * 2 * (cycles_of(r, 1'b0) + 17);
    return total;
  endfunction

  realtime current_since = 0;
  realtime calm_since    = 0;
  int      calm_range    = 0;

  // ==========================================================================
  // Reference controller
  // ==========================================================================

  int  mode          = ASLEEP;
  int  edge_count    = POWERED_WAIT;
  int  reset_length  = 12;
  int  reset_cause   = 0;
  int  frame_range   = 0;
  bit  frame_zero    = 1'b0;
  bit  frame_try     = 1'b0;
  int  backoff_left  = 0;
  int  done_range    = 0;
  realtime frame_start = 0;
  realtime settle_start = 0;

  logic       e_rst, e_trk, e_strb, e_pd, e_valid, e_zero, e_hold, e_over, e_settled;
  logic [2:0] e_range;
  bit         release_due = 1'b0;

  // case log
  int done_on    [6];
  int signal_on  [6];
  int aborts_on  [6];
  int tries_failed, settled_cleared_by_try;
  bit over_seen, settled_seen;
  bit first_pending, first_try, first_zero;
  int first_range, resume_range;

  task automatic reference_reset();
    mode         = ASLEEP;
    edge_count   = POWERED_WAIT;
    frame_range  = 0;
    frame_zero   = 1'b0;
    frame_try    = 1'b0;
    backoff_left = 0;
    done_range   = 0;
    e_rst        = 1'b1;
    e_trk        = 1'b0;
    e_strb       = 1'b0;
    e_pd         = 1'b1;
    e_valid      = 1'b0;
    e_zero       = 1'b0;
    e_hold       = 1'b0;
    e_range      = 3'd0;
    e_over       = 1'b0;
    e_settled    = 1'b0;
  endtask

  task automatic frame_abort();
    e_rst        = 1'b1;
    e_trk        = 1'b0;
    mode         = RESETTING;
    edge_count   = 0;
    reset_length = 12;
    reset_cause  = ABORTED;
    aborts_on[frame_range]++;

    if (current_since <= frame_start)
      judge(frame_fit(frame_range, frame_zero, current) != FIT, "abort on a range that fits the current",
            "a completed frame", $sformatf("abort on range %0d at %0.4g A", frame_range, current));

    if (frame_range == 0) begin
      e_over = 1'b1;
    end else begin
      if (frame_try) begin
        tries_failed++;
        backoff_left = BACKOFF;
        e_settled    = 1'b1;
        settle_start = frame_start;
      end
      frame_range--;
    end
    frame_zero = 1'b0;
    frame_try  = 1'b0;
  endtask

  // A reading is judged once the current has been still for the settling
  // bound, or while settled is high and the current has been still since the
  // frame that raised it.
  task automatic judge_range_choice(input int range_sel);
    int best;
    bit calm;
    best = longest_fit(current);
    calm = $realtime - calm_since >= PERIOD * settle_cycles(calm_range, best < 0 ? 0 : best);
    if (!calm && !(e_settled === 1'b1 && current_since <= settle_start))
      return;
    judged_choices++;
    judge(fit_of(range_sel, current) != NOFIT && (range_sel == TOP_RANGE || fit_of(range_sel + 1, current) != FIT),
          "settled range", $sformatf("range %0d at %0.4g A", best, current), $sformatf("range %0d", range_sel));
    if (calm && fit_of(range_sel, current) == FIT && (range_sel == TOP_RANGE || fit_of(range_sel + 1, current) == NOFIT))
      judge(e_settled === 1'b1, "settled on the longest fitting range", "settled high", "settled low");
  endtask

  task automatic frame_complete(input logic cds_now);
    e_rst        = 1'b1;
    e_trk        = 1'b0;
    mode         = RESETTING;
    edge_count   = 0;
    reset_length = 16;
    reset_cause  = COMPLETED;
    e_hold       = 1'b1;
    e_valid      = 1'b1;
    e_range      = 3'(frame_range);
    e_zero       = frame_zero;

    if (current_since <= frame_start)
      judge(frame_fit(frame_range, frame_zero, current) != NOFIT, "completed frame on a range that cannot fit the current",
            "an abort", $sformatf("reading on range %0d at %0.4g A", frame_range, current));

    if (first_pending) begin
      first_pending = 1'b0;
      first_range   = frame_range;
      first_try     = frame_try;
      first_zero    = frame_zero;
    end

    if (!frame_zero)
      signal_on[frame_range]++;
    if (!frame_zero && cds_now === 1'b1) begin
      frame_zero = 1'b1;
      return;
    end

    // the reading is complete
    done_on[frame_range]++;
    done_range = frame_range;
    if (frame_range == 0)
      e_over = 1'b0;
    if (frame_try) begin
      if (e_settled === 1'b1)
        settled_cleared_by_try++;
      e_settled = 1'b0;
    end
    if (frame_range == TOP_RANGE) begin
      e_settled    = 1'b1;
      settle_start = frame_start;
    end
    judge_range_choice(frame_range);

    if (backoff_left > 0)
      backoff_left--;
    frame_zero = 1'b0;
    frame_try  = backoff_left == 0 && frame_range < TOP_RANGE;
    if (frame_try)
      frame_range++;
  endtask

  task automatic reference_rise(input logic en_now, input logic cds_now, input bit flagged);
    int length;
    e_strb = 1'b0;

    // sleep
    if (en_now !== 1'b1) begin
      if (mode != ASLEEP) begin
        mode       = ASLEEP;
        edge_count = 0;
        e_valid    = e_valid & e_hold;
      end else if (edge_count < POWERED_WAIT) begin
        edge_count++;
      end
      e_rst  = 1'b1;
      e_trk  = 1'b0;
      e_hold = 1'b0;
      if (edge_count == POWERED_WAIT) begin
        e_pd    = 1'b1;
        e_valid = 1'b0;
      end
      return;
    end

    // wake-up
    if (mode == ASLEEP) begin
      mode          = RESETTING;
      edge_count    = 0;
      reset_length  = 12;
      reset_cause   = WOKEN;
      frame_range   = done_range;
      frame_zero    = 1'b0;
      frame_try     = 1'b0;
      e_pd          = 1'b0;
      e_valid       = 1'b0;
      e_settled     = 1'b0;
      first_pending = 1'b1;
      resume_range  = done_range;
      return;
    end

    // reset between frames
    if (mode == RESETTING) begin
      edge_count++;

      // Edge 0 of the reset is N + 1, and the hold window ends on N + 11,
      // one guard cycle before tracking.
      if (reset_cause == COMPLETED && edge_count == 10) begin
        e_hold  = 1'b0;
        e_valid = 1'b0;
      end
      if (edge_count == reset_length - 5)
        e_trk = 1'b1;
      if (edge_count == reset_length) begin
        mode        = RUNNING;
        edge_count  = 0;
        e_rst       = 1'b0;
        release_due = 1'b1;
        frame_start = $realtime;
      end
      return;
    end

    // integration
    edge_count++;
    length = cycles_of(frame_range, frame_zero);
    if (edge_count == length) begin
      e_trk  = 1'b0;
      e_strb = 1'b1;
    end else if (edge_count < length && flagged) begin
      frame_abort();
    end else if (edge_count == length + 1) begin
      if (flagged)
        frame_abort();
      else
        frame_complete(cds_now);
    end
  endtask

  task automatic reference_fall();
    e_strb = mode == RUNNING && edge_count + 2 <= cycles_of(frame_range, frame_zero);
  endtask

  // ==========================================================================
  // Outputs against the reference
  // ==========================================================================

  logic wide_before = 1'b0;

  task automatic compare_outputs();
    logic [11:0] seen, expected;
    string       names [12];
    seen     = {rst, trk, strb, pd, range, valid, zero, hold, over, settled};
    expected = {e_rst, e_trk, e_strb, e_pd, e_range, e_valid, e_zero, e_hold, e_over, e_settled};
    checks  += 10;
    judged_edges++;
    if (seen !== expected) begin
      names = '{"settled", "over", "hold", "zero", "valid", "range", "range", "range", "pd", "strb", "trk", "rst"};
      for (int b = 0; b < 12; b++)
        if (b < 5 || b > 7) begin
          if (seen[b] !== expected[b])
            report(names[b], $sformatf("%b", expected[b]), $sformatf("%b", seen[b]));
        end else if (b == 5 && seen[7:5] !== expected[7:5]) begin
          report("range", $sformatf("%0d", expected[7:5]), $sformatf("%0d", seen[7:5]));
        end
    end

    // range switch
    if (rst_n === 1'b1) begin
      checks++;
      if ($isunknown(wide))
        report("wide", "0 or 1", "unknown");
      else if (wide !== wide_before && !(rst === 1'b1 && trk === 1'b0))
        report("wide changed outside N + 1 to k = -6", "no change", $sformatf("%b to %b", wide_before, wide));
    end
    if (release_due) begin
      release_due = 1'b0;
      judge(wide === (frame_range == 0), "wide at the release",
            $sformatf("%b on range %0d", frame_range == 0, frame_range), $sformatf("%b", wide));
    end
    wide_before = wide;
  endtask

  bit watching = 1'b0;

  always @(posedge clk) begin
    bit flagged;
    if (watching && rst_n === 1'b1) begin
      flagged = hi === 1'b1 || lo === 1'b1;
      reference_rise(en, cds, flagged);
    end
    #2;
    if (watching) begin
      compare_outputs();
      if (rst_n === 1'b1) begin
        if (over === 1'b1)
          over_seen = 1'b1;
        if (settled === 1'b1)
          settled_seen = 1'b1;
      end
    end
  end

  always @(negedge clk) begin
    if (watching && rst_n === 1'b1)
      reference_fall();
    #2;
    if (watching)
      compare_outputs();
  end

  always @(negedge rst_n) begin
    reference_reset();
    #2;
    if (watching)
      compare_outputs();
  end

  // ==========================================================================
  // Integrator of the bench
  // ==========================================================================

  real     charge        = 0.0;      // input charge since the release, C
  realtime charge_time   = 0;
  real     charge_level  = 0.0;
  realtime release_time  = 0;
  real     release_level = 0.0;
  logic    release_wide  = 1'b0;
  int      release_serial = 0;

  function automatic real charge_at(input realtime now);
    return charge + charge_level * (now - charge_time) * 1e-9;
  endfunction

  // out as the model should give it, noise aside
  function automatic real level_at(input realtime now);
    return vcm_v + start_offset(release_wide, release_level)
           - (charge_at(now) + 1e-12 * leak_pa * (now - release_time) * 1e-9) / c_eff(release_wide, release_level);
  endfunction

  always @(current) begin
    charge        = charge_at($realtime);
    charge_level  = current;
    charge_time   = $realtime;
    current_since = $realtime;
    calm_since    = $realtime;
    calm_range    = frame_range > done_range ? frame_range : done_range;
  end

  always @(posedge en or posedge rst_n) begin
    calm_since = $realtime;
    calm_range = frame_range > done_range ? frame_range : done_range;
  end

  always @(negedge rst) begin
    if (rst_n === 1'b1) begin
      charge        = 0.0;
      charge_level  = current;
      charge_time   = $realtime;
      release_time  = $realtime;
      release_level = current;
      release_wide  = wide;
      release_serial++;
    end
  end

  // ==========================================================================
  // Comparator decisions against the current
  // ==========================================================================

  always @(posedge strb) begin : decisions
    real level;
    if (watching && rst === 1'b0 && rst_n === 1'b1) begin
      level = level_at($realtime);
      judged_strobes++;
      #1;
      if (abs(level - vth_hi_v) > decision_band())
        judge(hi === (level > vth_hi_v), "hi at the strobe",
              $sformatf("%b at out = %0.4f V", level > vth_hi_v, level), $sformatf("%b", hi));
      if (abs(level - vth_lo_v) > decision_band())
        judge(lo === (level < vth_lo_v), "lo at the strobe",
              $sformatf("%b at out = %0.4f V", level < vth_lo_v, level), $sformatf("%b", lo));
    end
  end

  // ==========================================================================
  // Readings
  // ==========================================================================

  // Tolerance of a reading. A held value is judged against vcm - Q / C_f,
  // with Q the input charge from the release to the sample, and a signal and
  // zero pair against (Q_signal - Q_zero) / ((N - 2) T). The bound is the sum
  // of the model's own error terms at that reading: the start level and its
  // slope with the current, the gain error Q (1 / C_eff - 1 / C_f), the
  // leakage over the integration, the pedestal and droop at the held level,
  // NOISE_K times the root sum of squares of the release and sample noise
  // (of both frames for a pair), and 20 uV plus 1 us of droop for the model's
  // 1 us refresh of vheld. Near a range boundary the settled range itself may
  // go either way within the decision band above.
  function automatic real noise_bound(input int frames_in);
    return NOISE_K * 1e-6 * $sqrt(frames_in * (noise_release_uv * noise_release_uv +
                                               noise_sample_uv * noise_sample_uv));
  endfunction

  function automatic real refresh_bound(input real level);
    return 20e-6 + abs(droop_rate(level)) * T_CLK;
  endfunction

  // sample of the last falling trk
  real     sample_charge, sample_level, sample_start, sample_integration;
  realtime sample_time;
  logic    sample_wide;
  int      sample_serial;

  always @(negedge trk) begin
    if (rst_n === 1'b1) begin
      sample_time        = $realtime;
      sample_charge      = charge_at($realtime);
      sample_level       = level_at($realtime);
      sample_start       = release_level;
      sample_integration = ($realtime - release_time) * 1e-9;
      sample_wide        = release_wide;
      sample_serial      = release_serial;
    end
  end

  // last value read in the hold window, and the signal frame of the pair
  bit      held_ready = 1'b0;
  real     held_value, held_charge, held_level, held_start, held_integration, held_age;
  logic    held_wide, held_zero;
  int      held_serial, held_range;

  bit      signal_ready = 1'b0;
  real     signal_value, signal_charge, signal_level, signal_start, signal_integration, signal_age;
  int      signal_serial, signal_range;

  // The ADC's point: 0.2 us before each rising edge while valid is high
  always @(negedge clk) begin : readings
    real ideal, bound, age;
    #300;
    if (watching && rst_n === 1'b1 && valid === 1'b1) begin
      age   = ($realtime - sample_time) * 1e-9;
      ideal = vcm_v - sample_charge / feedback(sample_wide);
      bound = abs(start_offset(sample_wide, sample_start))
              + abs(sample_charge) * abs(1.0 / c_eff(sample_wide, sample_start) - 1.0 / feedback(sample_wide))
              + abs(1e-12 * leak_pa) * sample_integration / c_eff(sample_wide, sample_start)
              + abs(pedestal(sample_level)) + abs(droop_rate(sample_level)) * age
              + noise_bound(1) + refresh_bound(sample_level);
      judged_values++;
      judge(abs(vheld - ideal) <= bound, "held value",
            $sformatf("%0.5f V +- %0.3f mV", ideal, 1e3 * bound), $sformatf("%0.5f V", vheld));
      if (hold === 1'b1) begin
        held_ready       = 1'b1;
        held_value       = vheld;
        held_charge      = sample_charge;
        held_level       = sample_level;
        held_start       = sample_start;
        held_integration = sample_integration;
        held_age         = age;
        held_wide        = sample_wide;
        held_zero        = zero;
        held_serial      = sample_serial;
        held_range       = range;
      end
    end
  end

  task automatic judge_pair();
    real span, ideal, measured, bound;
    span     = (cycles_of(held_range, 1'b0) - 2) * T_CLK;
    measured = feedback(held_wide) * (held_value - signal_value) / span;
    ideal    = (signal_charge - held_charge) / span;
    bound    = abs(start_offset(held_wide, signal_start) - start_offset(held_wide, held_start))
               + abs(signal_charge - held_charge) * abs(1.0 / c_eff(held_wide, held_start) - 1.0 / feedback(held_wide))
               + abs(1e-12 * leak_pa) * (signal_integration - held_integration) / c_eff(held_wide, held_start)
               + abs(pedestal(held_level) - pedestal(signal_level))
               + abs(droop_rate(held_level) * held_age - droop_rate(signal_level) * signal_age)
               + noise_bound(2) + refresh_bound(held_level) + refresh_bound(signal_level);
    bound    = feedback(held_wide) * bound / span;
    judged_pairs++;
    judge(abs(measured - ideal) <= bound, $sformatf("reading on range %0d", held_range),
          $sformatf("%0.5g A +- %0.3g A", ideal, bound), $sformatf("%0.5g A", measured));
  endtask

  // A pair is a signal frame and the zero frame released right after it.
  always @(negedge hold) begin
    if (watching && held_ready) begin
      held_ready = 1'b0;
      if (!held_zero) begin
        signal_ready       = 1'b1;
        signal_value       = held_value;
        signal_charge      = held_charge;
        signal_level       = held_level;
        signal_start       = held_start;
        signal_integration = held_integration;
        signal_age         = held_age;
        signal_serial      = held_serial;
        signal_range       = held_range;
      end else begin
        if (signal_ready && signal_serial + 1 == held_serial && signal_range == held_range)
          judge_pair();
        signal_ready = 1'b0;
      end
    end
  end

  // ==========================================================================
  // Stimulus helpers
  // ==========================================================================

  integer seed = 1863;

  function automatic real uniform();
    return real'($unsigned($random(seed))) / 4294967296.0;
  endfunction

  function automatic real log_uniform(input real low, input real high);
    return low * $pow(high / low, uniform());
  endfunction

  task automatic start_case(input string name);
    case_name = name;
    for (int r = 0; r <= TOP_RANGE; r++) begin
      done_on[r]   = 0;
      signal_on[r] = 0;
      aborts_on[r] = 0;
    end
    tries_failed           = 0;
    settled_cleared_by_try = 0;
    over_seen              = 1'b0;
    settled_seen           = 1'b0;
    first_pending          = 1'b0;
  endtask

  // count rising edges, then stop 0.3 us after the last, away from both edges
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #300;
  endtask

  task automatic step_to(input real level);
    current = level;
  endtask

  // Wait, at most limit cycles, until the state after an edge is the one
  // given, then stop 0.3 us later, so that an input set there is seen at the
  // next edge. Count -1 is the last edge of a reset, and zero and try refer
  // to the next frame while resetting.
  task automatic wait_state(input int mode_want, input int count_want, input int zero_want,
                            input int try_want, input int cause_want, input int limit);
    int waited;
    waited = 0;
    do begin
      @(posedge clk);
      #1;
      waited++;
    end while (!(mode == mode_want &&
                 edge_count == (count_want < 0 ? reset_length - 1 : count_want) &&
                 (zero_want < 0 || frame_zero == zero_want) &&
                 (try_want < 0 || frame_try == try_want) &&
                 (cause_want < 0 || mode != RESETTING || reset_cause == cause_want)) && waited < limit);
    #299;
    judge(waited < limit, "wait for a frame state", $sformatf("mode %0d count %0d", mode_want, count_want),
          $sformatf("not within %0d cycles", limit));
  endtask

  task automatic wait_settled(input int limit);
    int waited;
    waited = 0;
    while (settled !== 1'b1 && waited < limit) begin
      @(posedge clk);
      waited++;
    end
    #300;
    judge(settled === 1'b1, "settled rises", $sformatf("within %0d cycles", limit), "still low");
  endtask

  task automatic wait_readings(input int count, input int limit);
    int target, waited, total;
    total = 0;
    for (int r = 0; r <= TOP_RANGE; r++)
      total += done_on[r];
    target = total + count;
    waited = 0;
    while (total < target && waited < limit) begin
      @(posedge clk);
      waited++;
      total = 0;
      for (int r = 0; r <= TOP_RANGE; r++)
        total += done_on[r];
    end
    #300;
    judge(total >= target, "readings completed", $sformatf("%0d within %0d cycles", count, limit),
          $sformatf("%0d", total - target + count));
  endtask

  task automatic sleep_for(input int length);
    en = 1'b0;
    cycles(length);
    en = 1'b1;
  endtask

  task automatic pulse_reset(input real width);
    rst_n = 1'b0;
    #(width);
    judge(pd === 1'b1 && rst === 1'b1 && trk === 1'b0, "powered down while rst_n is low",
          "pd 1, rst 1, trk 0", $sformatf("pd %b, rst %b, trk %b with en %b", pd, rst, trk, en));
    rst_n = 1'b1;
  endtask

  // the first frame held after a wake-up is on the range of the last reading
  task automatic judge_resume();
    wait_readings(1, 60000);
    judge(!first_pending && first_range == resume_range && !first_try && !first_zero,
          "first held value after the wake-up",
          $sformatf("signal frame on range %0d, no try", resume_range),
          $sformatf("range %0d, zero %0d, try %0d", first_range, first_zero, first_try));
  endtask

  // ==========================================================================
  // Directed cases
  // ==========================================================================

  task automatic case_power_up();
    start_case("power-up with en low");
    #2200;
    judge(pd === 1'b1 && rst === 1'b1, "powered down while rst_n is low",
          "pd 1, rst 1", $sformatf("pd %b, rst %b", pd, rst));
    rst_n = 1'b1;
    cycles(30);
    judge(pd === 1'b1 && rst === 1'b1 && valid === 1'b0, "asleep after rst_n with en low",
          "pd 1, rst 1, valid 0", $sformatf("pd %b, rst %b, valid %b", pd, rst, valid));
  endtask

  task automatic case_range_currents();
    real levels [12];
    int  expect_range [12];
    int  periods, waited;
    levels       = '{100e-12, 500e-12, 4e-9, 30e-9, 250e-9, 2e-6,
                     -2e-6, -250e-9, -30e-9, -4e-9, -500e-12, -100e-12};
    expect_range = '{5, 4, 3, 2, 1, 0, 0, 1, 2, 3, 4, 5};
    for (int i = 0; i < 12; i++) begin
      start_case($sformatf("range %0d at %0.3g A", expect_range[i], levels[i]));
      step_to(levels[i]);
      if (expect_range[i] == TOP_RANGE) begin
        waited = 0;
        while (done_on[TOP_RANGE] == 0 && waited < 200000) begin
          cycles(1);
          waited++;
        end
        judge(done_on[TOP_RANGE] == 1 && range === 3'(TOP_RANGE) && zero === 1'b1 && settled === 1'b1,
              "settled by a range 5 reading", "a reading on range 5, settled high",
              $sformatf("%0d readings there, held range %0d, settled %b", done_on[TOP_RANGE], range, settled));
        wait_readings(1, 50000);
      end else begin
        // past the climb, then one or two back-off periods
        wait_readings(2, 200000);
        while (tries_failed == 0 && done_on[expect_range[i]] < 100)
          cycles(1);
        periods = expect_range[i] >= 4 ? 1 : 2;
        start_case($sformatf("range %0d at %0.3g A, settled", expect_range[i], levels[i]));
        wait_readings(periods * (BACKOFF + 1), 200000);
        judge(done_on[expect_range[i]] == periods * (BACKOFF + 1) && tries_failed == periods,
              "readings and failed tries while settled",
              $sformatf("%0d on range %0d, %0d failed tries", periods * (BACKOFF + 1), expect_range[i], periods),
              $sformatf("%0d on it, %0d failed tries", done_on[expect_range[i]], tries_failed));
      end
    end
  endtask

  task automatic case_review_r4();
    start_case("R4 at 470 nA");
    step_to(470e-9);
    wait_readings(3, 2000);
    start_case("R4 at 470 nA, settled");
    wait_readings(12, 2000);
    judge(done_on[1] == 12 && aborts_on[1] == 0, "470 nA completes on range 1",
          "12 readings on range 1, no abort there",
          $sformatf("%0d readings, %0d aborts", done_on[1], aborts_on[1]));

    start_case("R4 at 3.8 uA");
    step_to(3.8e-6);
    wait_readings(12, 2000);
    judge(done_on[0] >= 10 && !over_seen, "3.8 uA completes on range 0 with over low",
          "readings on range 0, over low", $sformatf("%0d readings, over seen %0d", done_on[0], over_seen));
  endtask

  task automatic case_over_range();
    real levels [4];
    real back;
    levels = '{5e-6, 20e-6, -4.5e-6, -12e-6};
    for (int i = 0; i < 4; i++) begin
      start_case($sformatf("beyond full scale at %0.3g A", levels[i]));
      step_to(levels[i]);
      cycles(30);
      start_case($sformatf("beyond full scale at %0.3g A, settled", levels[i]));
      cycles(200);
      judge(over === 1'b1 && done_on[0] == 0, "over beyond 4 uA", "over high, no reading",
            $sformatf("over %b, %0d readings", over, done_on[0]));
      back = levels[i] / 2.0 > 4e-6 || levels[i] / 2.0 < -4e-6 ? levels[i] / 8.0 : levels[i] / 2.0;
      start_case($sformatf("back from %0.3g A to %0.3g A", levels[i], back));
      step_to(back);
      wait_readings(2, 500);
      judge(over === 1'b0, "over falls with a range 0 reading", "over low", $sformatf("%b", over));
    end
  endtask

  task automatic case_cds_low();
    real levels [2];
    levels = '{250e-9, -30e-9};
    for (int i = 0; i < 2; i++) begin
      int signals, readings;
      start_case($sformatf("cds falls at %0.3g A", levels[i]));
      step_to(levels[i]);
      cds = 1'b0;
      cycles(100);
      start_case($sformatf("cds low at %0.3g A", levels[i]));
      wait_readings(12, 40000);
      signals  = 0;
      readings = 0;
      for (int r = 0; r <= TOP_RANGE; r++) begin
        signals  += signal_on[r];
        readings += done_on[r];
      end
      judge(signals == readings, "cds low: a reading is one signal frame", "as many signal frames as readings",
            $sformatf("%0d and %0d", signals, readings));
      cds = 1'b1;
      wait_readings(3, 40000);
    end
  endtask

  // en falls so that the first edge to see it is edge count_want of the
  // state given, then sleeps for length cycles.
  task automatic drop_en_at(input string name, input int mode_want, input int count_want,
                            input int zero_want, input int try_want, input int cause_want,
                            input int length);
    bit hold_seen;
    start_case(name);
    if (mode_want == RUNNING && count_want == 0)
      wait_state(RESETTING, -1, zero_want, try_want, cause_want, 100000);
    else
      wait_state(mode_want, count_want - 1, zero_want, try_want, cause_want, 100000);
    en = 1'b0;
    hold_seen = hold === 1'b1;
    cycles(1);
    judge(rst === 1'b1 && trk === 1'b0 && hold === 1'b0 && valid === hold_seen,
          "en low closes the reset at the next edge",
          $sformatf("rst 1, trk 0, hold 0, valid %b", hold_seen),
          $sformatf("rst %b, trk %b, hold %b, valid %b", rst, trk, hold, valid));
    cycles(length - 1);
    en = 1'b1;
    judge_resume();
  endtask

  task automatic case_frame_phases();
    step_to(30e-9);
    wait_readings(4, 20000);
    wait_settled(20000);
    drop_en_at("en low in the hold, N + 2",              RESETTING, 1,  1, -1, COMPLETED, 20);
    drop_en_at("en low in the hold, N + 8",              RESETTING, 7,  1, -1, COMPLETED, 3);
    drop_en_at("en low on the last hold edge, N + 10",   RESETTING, 9,  1, -1, COMPLETED, 98);
    drop_en_at("en low as hold falls, N + 11",           RESETTING, 10, 1, -1, COMPLETED, 99);
    drop_en_at("en low in the guard cycle, N + 12",      RESETTING, 11, 1, -1, COMPLETED, 100);
    drop_en_at("en low in the tracking lead, N + 14",    RESETTING, 13, 1, -1, COMPLETED, 101);
    drop_en_at("en low at the release edge",             RUNNING,   0,  0, 0,  -1,        7);
    drop_en_at("en low at k = 1",                        RUNNING,   1,  0, 0,  -1,        20);
    drop_en_at("en low at k = 20",                       RUNNING,   20, 0, 0,  -1,        150);
    drop_en_at("en low at k = N - 1",                    RUNNING,   39, 0, 0,  -1,        20);
    drop_en_at("en low at the sample edge k = N",        RUNNING,   40, 0, 0,  -1,        20);
    drop_en_at("en low at the completion edge k = N + 1", RUNNING,  41, 0, 0,  -1,        20);
    drop_en_at("en low in the zero frame, k = 1",        RUNNING,   1,  1, 0,  -1,        20);
    drop_en_at("en low at the zero frame's sample, k = 2", RUNNING, 2,  1, 0,  -1,        20);
    drop_en_at("en low in the zero frame's hold",        RESETTING, 4,  0, 0,  COMPLETED, 20);
    drop_en_at("en low in an upward try, k = 30",        RUNNING,   30, 0, 1,  -1,        20);
    drop_en_at("en low in the reset after an abort",     RESETTING, 3,  0, 0,  ABORTED,   20);
    drop_en_at("en low for one cycle at k = 10",         RUNNING,   10, 0, 0,  -1,        1);
    drop_en_at("en low for 3 ms at k = 10",              RUNNING,   10, 0, 0,  -1,        3000);
  endtask

  task automatic case_review_r6();
    step_to(250e-9);
    start_case("R6 setup");
    wait_readings(4, 20000);
    wait_settled(20000);

    // the reading that empties the back-off, then en falls in its hold
    start_case("R6 en low just after the back-off expires");
    wait_state(RESETTING, 2, -1, 1, COMPLETED, 20000);
    judge(frame_try && frame_range == 2, "back-off expired", "next frame a try on range 2",
          $sformatf("try %0d on range %0d", frame_try, frame_range));
    sleep_for(150);
    judge_resume();
    wait_readings(2, 2000);

    start_case("R6 en low in the middle of an upward try");
    wait_state(RUNNING, 5, 0, 1, -1, 20000);
    sleep_for(40);
    judge_resume();
    wait_readings(2, 2000);

    start_case("R6 en low in a try, several ms asleep");
    wait_state(RUNNING, 3, 0, 1, -1, 20000);
    sleep_for(4000);
    judge_resume();
  endtask

  task automatic case_review_r13();
    start_case("R13 start-up abort on range 0");
    pulse_reset(3000.0);
    step_to(-20e-6);
    cycles(60);
    judge(over === 1'b1 && settled === 1'b0 && !settled_seen, "abort on range 0 leaves settled low",
          "over high, settled low", $sformatf("over %b, settled seen %0d", over, settled_seen));

    start_case("R13 climb after the abort");
    step_to(-5e-9);
    while (tries_failed == 0 && settled !== 1'b1)
      cycles(1);
    judge(tries_failed == 1 && done_on[3] >= 1 && aborts_on[4] == 1,
          "settled stays low through the climb and rises with the failed try on range 4",
          "one failed try on range 4 after readings on range 3",
          $sformatf("%0d failed tries, %0d readings on range 3, %0d aborts on range 4",
                    tries_failed, done_on[3], aborts_on[4]));
    cycles(2);
    judge(settled === 1'b1, "settled after the failed try", "high", $sformatf("%b", settled));

    start_case("R13 current falls after settled rose");
    wait_readings(1, 5000);
    step_to(-0.5e-9);
    while (settled === 1'b1 && done_on[4] < 10)
      cycles(1);
    judge(settled_cleared_by_try == 1 && done_on[4] == 1 && range === 3'd4 && zero === 1'b1,
          "the try's reading on range 4 clears settled",
          "settled falls as the first range 4 reading completes",
          $sformatf("%0d clears, %0d readings on range 4, held range %0d", settled_cleared_by_try, done_on[4], range));
    wait_settled(80000);
    judge(tries_failed == 1 && aborts_on[5] == 1, "settled rises again with the failed try on range 5",
          "one failed try on range 5", $sformatf("%0d failed tries", tries_failed));
  endtask

  task automatic case_resets();
    step_to(250e-9);
    start_case("rst_n in the integration");
    wait_state(RUNNING, 2, 0, 0, -1, 20000);
    pulse_reset(2500.0);
    wait_readings(2, 200);
    judge(done_on[0] >= 1, "reading on range 0 after rst_n", "range 0 first", $sformatf("%0d on range 0", done_on[0]));
    wait_readings(20, 4000);

    start_case("rst_n in the hold window");
    wait_state(RESETTING, 3, -1, -1, COMPLETED, 20000);
    pulse_reset(600.0);
    wait_readings(2, 200);

    start_case("rst_n in the powered wait of a sleep");
    wait_readings(10, 4000);
    en = 1'b0;
    cycles(40);
    pulse_reset(1300.0);
    cycles(200);
    start_case("wake-up after rst_n in the powered wait");
    en = 1'b1;
    wait_readings(1, 200);
    judge(done_on[0] == 1 && done_on[1] == 0, "restart on range 0", "range 0 first",
          $sformatf("%0d on range 0", done_on[0]));

    start_case("rst_n during the power-down");
    wait_readings(10, 4000);
    en = 1'b0;
    cycles(300);
    pulse_reset(30.0);
    cycles(50);
    en = 1'b1;
    wait_readings(2, 200);
    wait_settled(4000);
  endtask

  task automatic case_steps();
    real from_levels [8];
    real to_levels   [8];
    from_levels = '{250e-9,  40e-9, 2e-6,   -3e-9,  600e-9, -700e-9, 100e-9, -1e-6};
    to_levels   = '{40e-9,   250e-9, 3e-9,  -2e-6,  -600e-9, 700e-9, -45e-9, -60e-9};
    for (int i = 0; i < 8; i++) begin
      start_case($sformatf("step from %0.3g A", from_levels[i]));
      step_to(from_levels[i]);
      wait_readings(3, 40000);
      wait_settled(60000);
      start_case($sformatf("step from %0.3g A to %0.3g A", from_levels[i], to_levels[i]));
      step_to(to_levels[i]);
      wait_readings(3, 40000);
      wait_settled(60000);
      wait_readings(2, 40000);
    end
  endtask

  // ==========================================================================
  // Random cases
  // ==========================================================================

  task automatic random_case(input int index);
    real   level, action, width;
    int    best, reading, length, lead, asleep;
    string event_name;
    start_case($sformatf("random %0d", index));
    level = log_uniform(100e-12, 4e-6);
    if (uniform() < 0.5)
      level = -level;
    best    = longest_fit(level);
    reading = 2 * (cycles_of(best < 0 ? 0 : best, 1'b0) + 17);
    length  = int'(log_uniform(20.0, 8.0 * reading > 30000.0 ? 30000.0 : 8.0 * reading));
    lead    = int'(uniform() * length);
    #(uniform() * 400.0);
    step_to(level);
    cycles(lead);
    #(uniform() * 400.0);

    action = uniform();
    if (action < 0.3) begin
      asleep = int'(log_uniform(1.0, 5000.0));
      event_name = $sformatf("asleep %0d cycles", asleep);
      sleep_for(asleep);
    end else if (action < 0.4) begin
      width = log_uniform(5.0, 5000.0);
      event_name = $sformatf("rst_n low %0.3f us", width / 1000.0);
      pulse_reset(width);
    end else if (action < 0.5) begin
      cds = ~cds;
      event_name = $sformatf("cds to %b", cds);
    end else begin
      event_name = "no event";
    end
    $display("logic: random %0d at %0.3g A for %0d cycles, %s after %0d", index, level, length, event_name, lead);
    cycles(length - lead);
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    string path;
    path = "nominal";
    if ($value$plusargs("model_params=%s", path))
      ;
    if ($value$plusargs("logic_seed=%d", seed))
      ;
    #0 copy_parameters();
    $display("logic: seed %0d, parameters %s", seed, path);

    reference_reset();
    watching = 1'b1;
    #1;
    rst_n = 1'b0;

    case_power_up();
    en = 1'b1;
    case_review_r4();
    case_over_range();
    case_cds_low();
    case_review_r6();
    case_frame_phases();
    case_review_r13();
    case_resets();
    case_steps();
    case_range_currents();

    for (int i = 0; i < RANDOM_CASES; i++)
      random_case(i);

    $display("logic: %0d half cycles, %0d strobes, %0d held values, %0d pairs, %0d settled ranges judged",
             judged_edges, judged_strobes, judged_values, judged_pairs, judged_choices);
    $display("logic: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  // watchdog
  initial begin
    #3s;
    $display("FAIL  watchdog expired in %s", case_name);
    $fatal(1, "tb_cruvet_logic: timed out");
  end

endmodule
