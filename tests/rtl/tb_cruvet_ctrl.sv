// ============================================================================
// tb_cruvet_ctrl.sv  Directed testbench for the range controller
// ============================================================================

`timescale 1ns / 1ps

module tb_cruvet_ctrl;

  // ==========================================================================
  // Clock, inputs and device
  // ==========================================================================

  localparam real PERIOD   = 1000.0;
  localparam real VRESET   = 0.9;
  localparam real VTH_HI   = 1.4;
  localparam real VTH_LO   = 0.4;
  localparam int  MAXFRAME = 20000;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b0;
  logic cds   = 1'b1;
  logic hi    = 1'b0;
  logic lo    = 1'b0;
  real  current = 0.0;

  logic       rst, wide, trk, strb, pd;
  logic [2:0] range;
  logic       valid, zero, hold, over, settled;

  always #(PERIOD / 2) clk = ~clk;

  cruvet_ctrl dut (
    .clk, .rst_n, .en, .cds, .hi, .lo,
    .rst, .wide, .trk, .strb, .pd,
    .range, .valid, .zero, .hold, .over, .settled
  );

  // The wrapper runs beside the core on the same inputs, so any slip in its
  // bit order shows up as a mismatch.
  wire [12:0] cosim_out;

  cruvet_ctrl_cosim cosim (
    .digital_in  ({clk, rst_n, en, cds, hi, lo}),
    .digital_out (cosim_out)
  );

  wire [12:0] outputs = {rst, wide, trk, strb, pd, range, valid, zero, hold, over, settled};

  // ==========================================================================
  // Integrator and comparators
  // ==========================================================================

  realtime release_time = 0;
  realtime sample_time  = 0;
  logic    sampled      = 1'b0;

  always @(negedge rst) begin
    release_time = $realtime;
    sampled      = 1'b0;
  end

  always @(negedge trk) begin
    if (!rst && !sampled) begin
      sample_time = $realtime;
      sampled     = 1'b1;
    end
  end

  function automatic real integrator_out();
    real elapsed;
    if (rst !== 1'b0)
      return VRESET;
    elapsed = ((sampled ? sample_time : $realtime) - release_time) * 1e-9;
    return VRESET - current * elapsed / (wide ? 40e-12 : 5e-12);
  endfunction

  always @(posedge strb) begin : comparators
    real level;
    level = integrator_out();
    hi <= level > VTH_HI;
    lo <= level < VTH_LO;
  end

  // ==========================================================================
  // Results
  // ==========================================================================

  int passes = 0;
  int fails  = 0;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passes++;
      $display("PASS  %s", name);
    end else begin
      fails++;
      $display("FAIL  %s  (t = %0.1f us)", name, $realtime / 1000.0);
    end
  endtask

  int rule_fails = 0;

  task automatic rule_fail(input string what);
    rule_fails++;
    if (rule_fails <= 20)
      $display("FAIL  rule: %s  (t = %0.1f us)", what, $realtime / 1000.0);
  endtask

  // ==========================================================================
  // Frame log
  // ==========================================================================

  // Times are kept in half cycles and reported in cycles from the release.
  int  half = 0;
  int  cycle = 0;

  int  frames = 0;
  int  frame_release [MAXFRAME];
  bit  frame_wide    [MAXFRAME];
  int  frame_strobes [MAXFRAME];
  bit  frame_last    [MAXFRAME];
  real frame_sample  [MAXFRAME];
  real frame_reset   [MAXFRAME];
  bit  frame_done    [MAXFRAME];
  int  frame_range   [MAXFRAME];
  bit  frame_zero    [MAXFRAME];
  real frame_unhold  [MAXFRAME];
  real frame_track   [MAXFRAME];
  real frame_next    [MAXFRAME];
  bit  frame_broken   [MAXFRAME];

  int  window_frames [6][2];
  int  window_misses [6][2];

  bit   open_frame = 1'b0;
  int   current_frame = -1;
  logic en_was, rst_was, trk_was, strb_was, hold_was, wide_was;
  real  strobe_start;
  int   last_reset_half = 0;
  int   reset_halves_en_high = 0;
  int   reset_halves_en_low  = 0;
  int   reset_pd_fails       = 0;

  function automatic real since_release();
    return (half - frame_release[current_frame]) / 2.0;
  endfunction

  task automatic close_frame();
    int f;
    f = current_frame;
    frame_next[f] = since_release();
    if (frame_broken[f])
      return;
    if (frame_done[f]) begin
      if (frame_sample[f] != 2 && frame_sample[f] != 5 && frame_sample[f] != 40 &&
          frame_sample[f] != 320 && frame_sample[f] != 2560 && frame_sample[f] != 20480)
        rule_fail($sformatf("frame %0d sample at k = %0.1f", f, frame_sample[f]));
      if (frame_strobes[f] != int'(frame_sample[f]) - 1 || !frame_last[f])
        rule_fail($sformatf("frame %0d has %0d strobes, last %0d", f, frame_strobes[f], frame_last[f]));
      if (frame_reset[f] != frame_sample[f] + 1)
        rule_fail($sformatf("frame %0d reset at k = %0.1f", f, frame_reset[f]));
      if (frame_unhold[f] != frame_sample[f] + 11 || frame_track[f] != frame_sample[f] + 12)
        rule_fail($sformatf("frame %0d hold ends %0.1f, tracking %0.1f", f, frame_unhold[f], frame_track[f]));
      if (frame_next[f] != frame_sample[f] + 17)
        rule_fail($sformatf("frame %0d next release at k = %0.1f", f, frame_next[f]));
      if (frame_wide[f] != (frame_range[f] == 0))
        rule_fail($sformatf("frame %0d wide %0d on range %0d", f, frame_wide[f], frame_range[f]));

      // hold window: N + 1 to N + 11, guard cycle, tracking from N + 12
      if (frame_range[f] >= 0 && frame_range[f] <= 5) begin
        window_frames[frame_range[f]][frame_zero[f]]++;
        if (frame_reset[f] != frame_sample[f] + 1 || frame_unhold[f] != frame_sample[f] + 11 ||
            frame_track[f] != frame_sample[f] + 12 || frame_next[f] != frame_sample[f] + 17)
          window_misses[frame_range[f]][frame_zero[f]]++;
      end
    end else begin
      if (frame_strobes[f] != int'(frame_reset[f]) && !(frame_last[f] && frame_reset[f] == frame_sample[f] + 1))
        rule_fail($sformatf("frame %0d aborted at %0.1f after %0d strobes", f, frame_reset[f], frame_strobes[f]));
      if (frame_track[f] != frame_reset[f] + 7 || frame_next[f] != frame_reset[f] + 12)
        rule_fail($sformatf("frame %0d abort gap: tracking %0.1f, release %0.1f", f, frame_track[f], frame_next[f]));
    end
  endtask

  always @(posedge clk) cycle++;

  always @(clk) begin
    half++;
    #1;

    // frame boundaries
    if (rst_was === 1'b1 && rst === 1'b0) begin
      if (open_frame)
        close_frame();
      frames++;
      current_frame = frames - 1;
      open_frame = 1'b1;
      frame_release[current_frame] = half;
      frame_wide[current_frame]    = wide;
      frame_strobes[current_frame] = 0;
      frame_last[current_frame]    = 1'b0;
      frame_sample[current_frame]  = -1;
      frame_reset[current_frame]   = -1;
      frame_done[current_frame]    = 1'b0;
      frame_range[current_frame]   = -1;
      frame_zero[current_frame]    = 1'b0;
      frame_unhold[current_frame]  = -1;
      frame_track[current_frame]   = -1;
      frame_next[current_frame]    = -1;
      frame_broken[current_frame]   = 1'b0;
    end

    if (open_frame && (en !== 1'b1 || rst_n !== 1'b1))
      frame_broken[current_frame] = 1'b1;

    // sample and strobes
    if (open_frame && trk_was === 1'b1 && trk === 1'b0 && frame_sample[current_frame] < 0)
      frame_sample[current_frame] = since_release();
    if (strb_was === 1'b0 && strb === 1'b1) begin
      strobe_start = half;
      if (rst !== 1'b0)
        rule_fail("strobe while the reset is closed");
      else if (trk === 1'b1) begin
        if (since_release() != frame_strobes[current_frame] + 0.5)
          rule_fail($sformatf("in-frame strobe at k = %0.1f", since_release()));
        frame_strobes[current_frame]++;
      end else if (since_release() == frame_sample[current_frame] && clk === 1'b1)
        frame_last[current_frame] = 1'b1;
      else
        rule_fail($sformatf("strobe at k = %0.1f outside tracking", since_release()));
    end
    if (strb_was === 1'b1 && strb === 1'b0 && half - strobe_start != 1)
      rule_fail("strobe not half a cycle long");

    // reset, hold and tracking
    if (rst_was === 1'b0 && rst === 1'b1) begin
      last_reset_half = half;
      if (open_frame && frame_reset[current_frame] < 0) begin
        frame_reset[current_frame] = since_release();
        if (hold === 1'b1) begin
          frame_done[current_frame]  = 1'b1;
          frame_range[current_frame] = range;
          frame_zero[current_frame]  = zero;
        end
      end
    end
    if (hold_was === 1'b0 && hold === 1'b1 && !(rst_was === 1'b0 && rst === 1'b1))
      rule_fail("hold rose away from the reset edge");
    if (hold === 1'b1 && (rst !== 1'b1 || trk !== 1'b0))
      rule_fail("hold while tracking or integrating");
    if (open_frame && hold_was === 1'b1 && hold === 1'b0)
      frame_unhold[current_frame] = since_release();
    if (open_frame && trk_was === 1'b0 && trk === 1'b1)
      frame_track[current_frame] = since_release();

    // range switch
    if (wide_was !== wide && rst_n === 1'b1 && wide_was !== 1'bx) begin
      if (rst !== 1'b1 || trk !== 1'b0 || half - last_reset_half < 2)
        rule_fail("wide changed outside the reset");
    end

    // power-down while rst_n is low
    if (rst_n === 1'b0) begin
      if (en === 1'b1)
        reset_halves_en_high++;
      else
        reset_halves_en_low++;
      if (pd !== 1'b1) begin
        reset_pd_fails++;
        if (reset_pd_fails <= 10)
          $display("FAIL  pd low while rst_n is low  (t = %0.1f us)", $realtime / 1000.0);
      end
    end

    // valid follows hold while awake
    if (en === 1'b1 && en_was === 1'b1 && rst_n === 1'b1 && valid !== hold)
      rule_fail("valid differs from hold while en is high");

    en_was   = en;
    rst_was  = rst;
    trk_was  = trk;
    strb_was = strb;
    hold_was = hold;
    wide_was = wide;
  end

  // ==========================================================================
  // Unknown outputs and wrapper order
  // ==========================================================================

  function automatic string output_name(input int b);
    case (b)
      0:       return "settled";
      1:       return "over";
      2:       return "hold";
      3:       return "zero";
      4:       return "valid";
      5:       return "range[0]";
      6:       return "range[1]";
      7:       return "range[2]";
      8:       return "pd";
      9:       return "strb";
      10:      return "trk";
      11:      return "wide";
      default: return "rst";
    endcase
  endfunction

  int unknown_fails = 0;
  int wrapper_fails = 0;
  int unknown_checks = 0;

  always @(clk or outputs) begin
    #0.1;
    if (rst_n === 1'b1) begin
      unknown_checks++;
      for (int b = 0; b < 13; b++) begin
        if ($isunknown(outputs[b])) begin
          unknown_fails++;
          if (unknown_fails <= 10)
            $display("FAIL  unknown on %s  (t = %0.1f us)", output_name(b), $realtime / 1000.0);
        end
      end
    end
    if (cosim_out !== outputs) begin
      wrapper_fails++;
      if (wrapper_fails <= 10)
        $display("FAIL  wrapper %b against core %b", cosim_out, outputs);
    end
  end

  // ==========================================================================
  // Helpers
  // ==========================================================================

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  task automatic to_negedge();
    @(negedge clk);
    #5;
  endtask

  task automatic wait_frames(input int count);
    int target;
    target = frames + count;
    while (frames < target) begin
      @(posedge clk);
      #2;
    end
  endtask

  task automatic wait_release();
    wait_frames(1);
  endtask

  // Clock edges until settled reaches level, at most limit cycles.
  task automatic wait_settled(input logic level, input int limit, output logic reached);
    int start;
    start = cycle;
    reached = 1'b0;
    while (!reached && cycle < start + limit) begin
      @(posedge clk);
      #2;
      if (settled === level)
        reached = 1'b1;
    end
  endtask

  // Frames closed after index first, completed ones only.
  function automatic bit all_signal_on(input int first, input int range_expected);
    for (int f = first; f < frames - 1; f++)
      if (frame_done[f] && !frame_zero[f] && frame_range[f] != range_expected)
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic int count_done_on(input int first, input int range_expected, input bit zero_expected);
    int n = 0;
    for (int f = first; f < frames - 1; f++)
      if (frame_done[f] && frame_range[f] == range_expected && frame_zero[f] == zero_expected)
        n++;
    return n;
  endfunction

  // Completed frames between consecutive aborts, -1 if they differ.
  task automatic backoff_spacing(input int first, output int spacing, output int periods);
    int previous;
    int done;
    previous = -1;
    spacing = -1;
    done = 0;
    periods = 0;
    for (int f = first; f < frames - 1; f++) begin
      if (frame_broken[f])
        continue;
      if (!frame_done[f]) begin
        if (previous >= 0) begin
          if (spacing >= 0 && done != spacing) begin
            spacing = -1;
            periods = 0;
            return;
          end
          spacing = done;
          periods++;
        end
        previous = f;
        done = 0;
      end else
        done++;
    end
  endtask

  function automatic bit aborts_at(input int first, input real k_reset, input real k_trk);
    for (int f = first; f < frames - 1; f++)
      if (!frame_done[f] && !frame_broken[f] && (frame_reset[f] != k_reset || frame_sample[f] != k_trk))
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic int last_done_signal(input int range_expected);
    for (int f = frames - 3; f >= 0; f--)
      if (frame_done[f] && !frame_zero[f] && frame_range[f] == range_expected && !frame_broken[f])
        return f;
    return -1;
  endfunction

  task automatic wait_hold_of(input int range_expected, input bit zero_expected);
    do begin
      @(posedge hold);
      #2;
    end while (range != range_expected || zero != zero_expected);
  endtask

  int  mark, f, periods, spacing, sleep_edge;
  bit  ok, seen;

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    $dumpfile("build/rtl/tb_cruvet_ctrl.vcd");
    $dumpvars(1, tb_cruvet_ctrl);

    // reset values
    current = 250e-9;
    #2200;
    check(rst === 1 && trk === 0 && strb === 0 && pd === 1 && wide === 0 && range === 0 &&
          valid === 0 && zero === 0 && hold === 0 && over === 0 && settled === 0,
          "reset values with rst_n low");
    check(reset_halves_en_low >= 4 && reset_pd_fails == 0, "pd high while rst_n is low with en low");

    // power-down kept after the release with en low
    rst_n = 1'b1;
    edges(1);
    check(pd === 1 && rst === 1 && valid === 0, "pd stays high at the first edge after the release with en low");
    ok = 1'b1;
    for (int i = 0; i < 20; i++) begin
      edges(1);
      if (pd !== 1 || rst !== 1 || trk !== 0 || strb !== 0)
        ok = 1'b0;
    end
    check(ok, "asleep while en is low, pd high at every edge");

    // start-up and climb at 250 nA
    to_negedge();
    en = 1'b1;
    edges(1);
    check(pd === 0 && rst === 1 && trk === 0, "wake: pd falls at the first edge after en rises");
    edges(6);
    check(trk === 0, "wake: no tracking before 7 cycles");
    edges(1);
    check(trk === 1 && rst === 1, "wake: tracking 7 cycles after the wake edge");
    edges(4);
    check(rst === 1, "wake: reset held for 11 cycles");
    edges(1);
    check(rst === 0 && wide === 1, "wake: release 12 cycles after the wake edge on range 0");

    mark = frames - 1;
    seen = 1'b0;
    while (!seen) begin
      @(posedge clk);
      #2;
      if (settled === 1'b1)
        seen = 1'b1;
      else if (rst === 1'b1 && trk === 1'b0 && hold === 1'b0 && frames > mark + 20)
        break;
    end
    wait_release();
    check(frames - 1 - mark == 5 &&
          frame_done[mark] && frame_range[mark] == 0 && !frame_zero[mark] &&
          frame_done[mark + 1] && frame_range[mark + 1] == 0 && frame_zero[mark + 1] &&
          frame_done[mark + 2] && frame_range[mark + 2] == 1 && !frame_zero[mark + 2] &&
          frame_done[mark + 3] && frame_range[mark + 3] == 1 && frame_zero[mark + 3] &&
          !frame_done[mark + 4] && frame_reset[mark + 4] == 11,
          "climb at 250 nA: range 0, range 1, then a try on range 2 aborts at k = 11");
    check(seen, "settled rises with the first aborted signal frame");

    // settles on range 1
    mark = frames;
    wait_frames(40);
    check(all_signal_on(mark, 1) && count_done_on(mark, 1, 0) >= 15,
          "250 nA settles on range 1");
    backoff_spacing(mark, spacing, periods);
    check(spacing == 8 && periods >= 2,
          $sformatf("back-off: 4 readings on range 1 between tries (%0d frames, %0d periods)", spacing, periods));
    check(aborts_at(mark, 11, 11), "tries on range 2 at 250 nA abort at k = 11");

    // frame edges on range 1
    f = last_done_signal(1);
    check(f >= 0 && frame_sample[f] == 5 && frame_strobes[f] == 4 && frame_last[f] && frame_wide[f] == 0,
          "range 1 frame: strobes at k = 0.5 to 3.5, sample and last strobe at k = 5");
    check(f >= 0 && frame_reset[f] == 6 && frame_done[f] && frame_range[f] == 1 && frame_zero[f] == 0,
          "range 1 frame: reset, hold and valid at k = 6");
    check(f >= 0 && frame_unhold[f] == 16 && frame_track[f] == 17 && frame_next[f] == 22,
          "range 1 frame: hold ends at k = 16, tracking starts at k = 17, next release at k = 22");
    check(f >= 1 && frame_next[f - 1] - frame_track[f - 1] == 5,
          "range 1 frame: tracking starts 5 cycles before the release");
    check(f >= 0 && frame_done[f + 1] && frame_zero[f + 1] && frame_sample[f + 1] == 2 &&
          frame_strobes[f + 1] == 1 && frame_reset[f + 1] == 3 && frame_next[f + 1] == 19,
          "zero frame: one strobe, sample at k = 2, reset at k = 3, next release at k = 19");

    wait_release();
    to_negedge();
    check(strb === 1 && trk === 1 && rst === 0, "strobe is high in the second half of k = 0");
    edges(1);
    check(strb === 0, "strobe is low in the first half of k = 1");

    // signal frames only with cds low
    cds = 1'b0;
    wait_frames(3);
    mark = frames;
    wait_frames(30);
    backoff_spacing(mark, spacing, periods);
    check(count_done_on(mark, 1, 1) == 0 && count_done_on(mark, 1, 0) >= 20,
          "cds low: no zero frames");
    check(spacing == 4 && periods >= 2, "cds low: 4 signal readings between tries");
    cds = 1'b1;
    wait_frames(4);

    // step to 45.54 nA and back
    current = 45.54e-9;
    edges(3000);
    mark = frames;
    wait_frames(24);
    check(all_signal_on(mark, 2) && count_done_on(mark, 2, 0) >= 8 && count_done_on(mark, 2, 1) >= 8,
          "45.54 nA settles on range 2");
    check(aborts_at(mark, 56, 56), "tries on range 3 at 45.54 nA abort at k = 56");
    backoff_spacing(mark, spacing, periods);
    check(spacing == 8 && periods >= 1, "back-off on range 2: 4 readings between tries");

    current = 250e-9;
    mark = frames;
    edges(400);
    check(count_done_on(mark, 1, 0) >= 3 && count_done_on(mark, 1, 1) >= 3,
          "step back to 250 nA returns to range 1");
    check(count_done_on(mark, 2, 0) == 0, "no range 2 reading completes at 250 nA");

    // 470 nA stays on range 1
    current = 470e-9;
    wait_frames(3);
    mark = frames;
    wait_frames(30);
    check(all_signal_on(mark, 1) && count_done_on(mark, 1, 0) >= 10,
          "470 nA completes on range 1");
    check(aborts_at(mark, 6, 6), "470 nA: no last strobe flags the in-window sample");

    // 3.8 uA on range 0
    current = 3.8e-6;
    wait_frames(6);
    mark = frames;
    seen = 1'b0;
    for (int i = 0; i < 600; i++) begin
      edges(1);
      if (over !== 1'b0)
        seen = 1'b1;
    end
    check(all_signal_on(mark, 0) && count_done_on(mark, 0, 0) >= 8, "3.8 uA completes on range 0");
    check(!seen, "3.8 uA: over stays low");
    check(aborts_at(mark, 2, 2), "3.8 uA: tries on range 1 abort at k = 2");

    // 5 uA raises over
    current = 5e-6;
    wait_frames(2);
    mark = frames;
    wait_frames(10);
    check(over === 1, "5 uA raises over");
    check(count_done_on(mark, 0, 0) == 0 && aborts_at(mark, 6, 5),
          "5 uA: range 0 frames abort at the last strobe");

    current = 3.8e-6;
    @(negedge over);
    #2;
    check(hold === 1 && zero === 1 && range === 0 && rst === 1,
          "over falls when a range 0 reading completes");

    // back to range 1
    current = 250e-9;
    edges(1500);
    check(count_done_on(frames - 12, 1, 0) >= 4, "250 nA again on range 1");

    // sleep inside the hold window
    wait_hold_of(1, 0);
    edges(3);
    to_negedge();
    en = 1'b0;
    edges(1);
    sleep_edge = cycle;
    check(rst === 1 && trk === 0 && hold === 0 && valid === 1 && strb === 0 && pd === 0,
          "sleep in the hold window: hold falls, valid stays");
    ok = 1'b1;
    for (int i = 1; i < 100; i++) begin
      edges(1);
      if (valid !== 1 || pd !== 0 || rst !== 1 || trk !== 0)
        ok = 1'b0;
    end
    check(ok, "sleep: valid kept and powered for 100 cycles");
    edges(1);
    check(cycle - sleep_edge == 100 && pd === 1 && valid === 0,
          "sleep: pd rises and valid falls 100 cycles after en falls");

    edges(50);
    to_negedge();
    en = 1'b1;
    mark = frames;
    edges(1);
    check(pd === 0 && settled === 0 && rst === 1, "wake: pd and settled fall at the next edge");
    edges(7);
    check(trk === 1 && rst === 1, "wake: tracking from 7 cycles");
    edges(5);
    check(rst === 0 && wide === 0, "wake: release after 12 cycles");
    wait_frames(3);
    check(frame_done[mark] && frame_range[mark] == 1 && frame_sample[mark] == 5 && !frame_zero[mark] &&
          frame_done[mark + 1] && frame_range[mark + 1] == 1 && frame_zero[mark + 1],
          "wake resumes on range 1 and completes a reading there");

    // settled holds through the step
    check(settled === 1'b1, "settled stays high through the step back to 250 nA");

    // sleep in the middle of a try
    do wait_release(); while (frame_done[frames - 2] || frame_broken[frames - 2]);
    for (int i = 0; i < 4; i++)
      wait_hold_of(1, 1);
    wait_release();
    edges(3);
    to_negedge();
    check(trk === 1 && rst === 0, "try under way before en falls");
    en = 1'b0;
    edges(1);
    check(rst === 1 && trk === 0 && valid === 0 && hold === 0, "sleep during integration: valid stays low");
    ok = 1'b1;
    for (int i = 1; i < 40; i++) begin
      edges(1);
      if (valid !== 0 || pd !== 0)
        ok = 1'b0;
    end
    check(ok, "short sleep: valid low, still powered");
    to_negedge();
    en = 1'b1;
    mark = frames;
    edges(1);
    check(pd === 0, "short sleep: pd never rose");
    wait_frames(3);
    check(frame_done[mark] && frame_range[mark] == 1 && frame_sample[mark] == 5 &&
          frame_done[mark + 1] && frame_range[mark + 1] == 1 && frame_zero[mark + 1],
          "wake after an interrupted try resumes on range 1");

    // sleep just after the back-off expires
    do wait_release(); while (frame_done[frames - 2] || frame_broken[frames - 2]);
    for (int i = 0; i < 4; i++)
      wait_hold_of(1, 1);
    edges(2);
    to_negedge();
    en = 1'b0;
    edges(130);
    check(pd === 1 && valid === 0, "sleep after the back-off expired");
    to_negedge();
    en = 1'b1;
    mark = frames;
    wait_frames(4);
    check(frame_done[mark] && frame_range[mark] == 1 && frame_sample[mark] == 5 &&
          frame_done[mark + 1] && frame_range[mark + 1] == 1 && frame_zero[mark + 1],
          "no upward try before a completed reading after the wake-up");
    check(!frame_done[mark + 2] && frame_reset[mark + 2] == 11,
          "upward try follows the first completed reading");

    // sleep seen on the edge where hold falls
    wait_hold_of(1, 0);
    edges(9);
    to_negedge();
    check(hold === 1 && valid === 1 && rst === 1 && trk === 0, "hold still high after edge N + 10");
    en = 1'b0;
    edges(1);
    check(rst === 1 && trk === 0 && hold === 0 && valid === 1 && pd === 0,
          "sleep seen at N + 11, as hold falls: valid stays");
    ok = 1'b1;
    for (int i = 0; i < 20; i++) begin
      edges(1);
      if (valid !== 1 || hold !== 0 || trk !== 0 || pd !== 0)
        ok = 1'b0;
    end
    check(ok, "sleep seen at N + 11: valid kept in the powered wait");
    to_negedge();
    en = 1'b1;

    // sleep seen in the guard cycle
    wait_hold_of(1, 0);
    edges(10);
    check(hold === 0 && valid === 0 && rst === 1 && trk === 0,
          "guard cycle: hold and valid low after edge N + 11, tracking not started");
    to_negedge();
    en = 1'b0;
    edges(1);
    check(rst === 1 && trk === 0 && hold === 0 && valid === 0 && pd === 0,
          "sleep seen at N + 12, in the guard cycle: valid stays low, tracking does not start");
    edges(5);
    to_negedge();
    en = 1'b1;
    wait_frames(2);

    // asynchronous reset during integration
    wait_release();
    edges(2);
    to_negedge();
    rst_n = 1'b0;
    #1;
    check(rst === 1 && trk === 0 && strb === 0 && pd === 1 && wide === 0 && range === 0 &&
          valid === 0 && zero === 0 && hold === 0 && over === 0 && settled === 0,
          "asynchronous reset during integration");
    current = 100e-12;
    ok = 1'b1;
    for (int i = 0; i < 3; i++) begin
      edges(1);
      if (pd !== 1 || rst !== 1 || trk !== 0 || strb !== 0)
        ok = 1'b0;
    end
    check(ok && en === 1, "pd high while rst_n is low with en high");

    // release with en high, then the climb to range 5 at 100 pA
    to_negedge();
    rst_n = 1'b1;
    mark = frames;
    sleep_edge = cycle;
    edges(1);
    check(pd === 0 && rst === 1 && trk === 0 && range === 0 && valid === 0,
          "release with en high: pd falls at the first edge");
    edges(6);
    check(pd === 0 && rst === 1 && trk === 0, "release with en high: no tracking before 7 cycles");
    edges(1);
    check(rst === 1 && trk === 1, "release with en high: tracking 7 cycles after the first edge");
    edges(4);
    check(rst === 1, "release with en high: reset held for 11 cycles");
    edges(1);
    check(rst === 0 && trk === 1 && wide === 1 && frames == mark + 1,
          "release with en high: first release 12 cycles after the first edge, on range 0");
    ok = 1'b1;
    seen = 1'b0;
    while (!seen) begin
      @(posedge clk);
      #2;
      if (settled === 1'b1)
        seen = 1'b1;
      else if (hold === 1 && range == 5 && zero === 1)
        ok = 1'b0;
      if (cycle > sleep_edge + 60000)
        break;
    end
    check(seen && ok && hold === 1 && range === 5 && zero === 1,
          "settled rises when the first range 5 reading completes");
    wait_frames(2);
    ok = 1'b1;
    for (int i = 0; i < 12; i++)
      if (!(frame_done[mark + i] && frame_range[mark + i] == i / 2 && frame_zero[mark + i] == i % 2))
        ok = 1'b0;
    check(frame_done[mark] && frame_range[mark] == 0 && !frame_zero[mark] && frame_sample[mark] == 5 &&
          frame_reset[mark] == 6,
          "release with en high: the first frame is a completed range 0 signal frame");
    check(ok, "100 pA climbs through ranges 0 to 5 without an abort");
    check(frame_sample[mark + 4] == 40 && frame_sample[mark + 6] == 320 &&
          frame_sample[mark + 8] == 2560 && frame_sample[mark + 10] == 20480,
          "frame lengths of ranges 2 to 5");
    check(frame_done[mark + 12] && frame_range[mark + 12] == 5 && !frame_zero[mark + 12],
          "range 5 makes no upward try");

    // settled after a start-up abort on range 0
    to_negedge();
    rst_n = 1'b0;
    current = -20e-6;
    #3000;
    check(pd === 1 && rst === 1 && trk === 0, "pd high at the end of a 3 us rst_n pulse with en high");
    rst_n = 1'b1;
    mark = frames;
    @(posedge over);
    #2;
    check(frames - 1 == mark && !frame_done[mark] && frame_reset[mark] == 2 && settled === 0,
          "start-up abort on range 0 raises over and leaves settled low");

    current = -5e-9;
    wait_settled(1'b1, 30000, seen);
    ok = (frames - 1 - mark == 9);
    for (int i = 1; i < 9 && ok; i++)
      if (!(frame_done[mark + i] && frame_range[mark + i] == (i - 1) / 2 && frame_zero[mark + i] == (i % 2 == 0)))
        ok = 1'b0;
    check(seen && ok, "climb from range 0 to range 3 after the abort with settled low");
    check(seen && rst === 1 && hold === 0 && !frame_done[frames - 1] && frame_reset[frames - 1] == 501,
          "settled rises when the try on range 4 fails");

    // settled after the current falls
    wait_release();
    current = -0.5e-9;
    mark = frames;
    wait_settled(1'b0, 40000, seen);
    check(seen && hold === 1 && range === 4 && zero === 1 && count_done_on(mark, 4, 0) == 1,
          "settled falls when the reading of a successful try on range 4 completes");

    wait_settled(1'b1, 30000, seen);
    check(seen && rst === 1 && hold === 0 && !frame_done[frames - 1] && frame_reset[frames - 1] == 5001,
          "settled rises again when the try on range 5 fails");

    // abort away from a try
    wait_release();
    current = -5e-9;
    mark = frames - 1;
    ok = 1'b1;
    while (count_done_on(mark, 3, 1) < 2) begin
      @(posedge clk);
      #2;
      if (settled !== 1'b1)
        ok = 1'b0;
    end
    check(!frame_done[mark] && frame_reset[mark] == 501 && frame_done[mark + 1] && frame_range[mark + 1] == 3,
          "a rising current aborts range 4 and returns to range 3");
    check(ok, "settled stays high through an abort that is not a try");

    // summary checks
    for (int r = 0; r <= 5; r++)
      for (int z = 0; z <= 1; z++) begin
        string kind;
        if (z)
          kind = "zero";
        else
          kind = "signal";
        check(window_frames[r][z] > 0 && window_misses[r][z] == 0,
              $sformatf("hold window of range %0d %s frames: hold N + 1 to N + 11, tracking N + 12, release N + 17 (%0d frames, %0d off)",
                        r, kind, window_frames[r][z], window_misses[r][z]));
      end
    check(reset_halves_en_high >= 4 && reset_halves_en_low >= 4 && reset_pd_fails == 0,
          $sformatf("pd high in every half cycle with rst_n low (%0d with en high, %0d with en low)",
                    reset_halves_en_high, reset_halves_en_low));
    check(rule_fails == 0, $sformatf("frame rules held over %0d frames", frames));
    check(unknown_checks > 1000 && unknown_fails == 0,
          $sformatf("no unknown output bit in %0d samples", unknown_checks));
    check(wrapper_fails == 0, "wrapper outputs match the core bit for bit");

    $display("%0d passed, %0d failed", passes, fails);
    if (fails != 0)
      $fatal(1, "testbench failed");
    $finish;
  end

  // watchdog
  initial begin
    #400ms;
    $display("FAIL  watchdog expired");
    $display("%0d passed, %0d failed", passes, fails + 1);
    $fatal(1, "testbench timed out");
  end

endmodule
