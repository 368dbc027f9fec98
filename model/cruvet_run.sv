// ============================================================================
// cruvet_run.sv  Model testbench driven by an event file
// ============================================================================

`timescale 1ns / 1ps

module cruvet_run;

  localparam real PERIOD = 1000.0;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b1;
  logic cds   = 1'b1;
  real  current = 0.0;

  logic [2:0] range;
  logic       valid, zero, hold, over, settled;
  real        vheld, vcm, out;

  // rising edges at 0.5 us + k us, as in the transistor benches
  always #(PERIOD / 2) clk = ~clk;

  cruvet_macro macro (
    .clk, .rst_n, .en, .cds, .current,
    .range, .valid, .zero, .hold, .over, .settled,
    .vheld, .vcm, .out
  );

  // ==========================================================================
  // Events: "time_us name value", name one of current en rst_n cds stop
  // ==========================================================================

  integer  events, frames;
  string   line, name;
  real     at_us, value;
  integer  count;

  initial begin
    string events_path, frames_path;
    if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("frames=%s", frames_path)) begin
      $display("cruvet_run: needs +events=FILE and +frames=FILE");
      $fatal(1);
    end
    events = $fopen(events_path, "r");
    frames = $fopen(frames_path, "w");
    if (events == 0 || frames == 0) begin
      $display("cruvet_run: cannot open %s or %s", events_path, frames_path);
      $fatal(1);
    end
    $fdisplay(frames, "start_us end_us range zero valid settled over held_v current_a");

    while (!$feof(events)) begin
      line = "";
      count = $fgets(line, events);
      if (count == 0 || line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      value = 0.0;
      count = $sscanf(line, "%f %s %f", at_us, name, value);
      if (count < 2 || (count == 2 && name != "stop") || at_us * 1000.0 < $realtime) begin
        $display("cruvet_run: bad or out-of-order event: %s", line);
        $fatal(1);
      end
      #(at_us * 1000.0 - $realtime);
      if (name == "current")
        current = value;
      else if (name == "en")
        en = value != 0.0;
      else if (name == "rst_n")
        rst_n = value != 0.0;
      else if (name == "cds")
        cds = value != 0.0;
      else if (name == "stop") begin
        $fclose(frames);
        $display("cruvet_run: stopped at %0.3f us", $realtime / 1000.0);
        $finish;
      end else begin
        $display("cruvet_run: unknown event %s", name);
        $fatal(1);
      end
    end
    $display("cruvet_run: the event file has no stop");
    $fatal(1);
  end

  // ==========================================================================
  // Frame log, one line per hold window
  // ==========================================================================

  realtime    hold_start;
  logic       in_hold = 1'b0;
  real        held_last;
  logic [2:0] range_last;
  logic       zero_last, valid_last, settled_last, over_last;

  always @(posedge hold) begin
    hold_start = $realtime;
    in_hold    = 1'b1;
  end

  // Levels are read 0.2 us before each rising edge, so the last reading in
  // a window is the one the ADC would take before hold falls.
  always @(negedge clk) begin
    #(PERIOD * 0.3);
    if (hold) begin
      held_last    = vheld;
      range_last   = range;
      zero_last    = zero;
      valid_last   = valid;
      settled_last = settled;
      over_last    = over;
    end
  end

  always @(negedge hold)
    if (in_hold) begin
      $fdisplay(frames, "%0.4f %0.4f %0d %0d %0d %0d %0d %0.7f %0.6e",
                hold_start / 1000.0, $realtime / 1000.0, range_last, zero_last, valid_last,
                settled_last, over_last, held_last, current);
      in_hold = 1'b0;
    end

endmodule
