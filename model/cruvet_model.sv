// ============================================================================
// cruvet_model.sv  Real-number model of the cruvet analog part
// ============================================================================

`timescale 1ns / 1ps

module cruvet_model (
  input  real  current,       // electrode current into we, A
  input  logic rst,
  input  logic wide,
  input  logic trk,
  input  logic strb,
  input  logic pd,

  output logic hi,
  output logic lo,
  output real  out,
  output real  vheld,
  output real  vcm
);

  // ==========================================================================
  // Parameters
  // ==========================================================================

  // Nominal values. The model bench measures each one at the corner and
  // passes the set in a file named by +model_params.
  real cf5_pf           = 5.0;      // the corner's C_f, for readings
  real cf40_pf          = 40.0;
  real vcm_v            = 0.9;
  real vth_hi_v         = 1.4;
  real vth_lo_v         = 0.4;
  real out_min_v        = 0.15;
  real out_max_v        = 1.65;

  real reset_mv         = 0.0;      // out in reset, less vcm
  real reset_kohm       = 0.0;      // its change with the current (R_on)
  real start5_mv        = 0.0;      // out at the release, less vcm, 5 pF
  real start5_kohm      = 0.0;
  real start40_mv       = 0.0;      // the same on 40 pF
  real start40_kohm     = 0.0;
  real ceff5_pf         = 5.0;      // slope of out after the release
  real ceff40_pf        = 40.0;
  real leak_pa          = 0.0;      // into we, adds to the current

  real pedestal_mv      = 0.0;      // held less out at the sample, at vcm
  real pedestal_slope   = 0.0;      // mV/V about vcm
  real pedestal_curve   = 0.0;      // mV/V^2 about vcm
  real droop_mv_ms      = 0.0;      // fall of the held value, at vcm
  real droop_slope      = 0.0;      // mV/ms/V about vcm

  real noise_release_uv = 0.0;      // frozen on out at each release
  real noise_sample_uv  = 0.0;      // on the held value at each sample

  // Range 0 at measured currents, in place of ceff40 and start40 where
  // given, because its slope and start level follow the current through the
  // range switch
  localparam int RANGE0_MAX = 16;
  int  range0_points = 0;
  real range0_ua    [RANGE0_MAX];
  real range0_ceff  [RANGE0_MAX];   // pF
  real range0_start [RANGE0_MAX];   // mV, less vcm

  integer seed = 1;

  // ==========================================================================
  // Parameter file
  // ==========================================================================

  task automatic read_parameters(input string path);
    integer file, count;
    string  name, line;
    real    value, ceff, start;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("cruvet_model: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (count == 0 || line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%s %f %f %f", name, value, ceff, start);
      if (name == "range0") begin
        if (count != 4 || range0_points == RANGE0_MAX ||
            (range0_points > 0 && value <= range0_ua[range0_points - 1])) begin
          $display("cruvet_model: bad or unordered range0 line in %s: %s", path, line);
          $fatal(1);
        end
        range0_ua[range0_points]    = value;
        range0_ceff[range0_points]  = ceff;
        range0_start[range0_points] = start;
        range0_points++;
        continue;
      end
      if (count != 2) begin
        $display("cruvet_model: unreadable line in %s: %s", path, line);
        $fatal(1);
      end
      if      (name == "cf5_pf")           cf5_pf           = value;
      else if (name == "cf40_pf")          cf40_pf          = value;
      else if (name == "vcm_v")            vcm_v            = value;
      else if (name == "vth_hi_v")         vth_hi_v         = value;
      else if (name == "vth_lo_v")         vth_lo_v         = value;
      else if (name == "out_min_v")        out_min_v        = value;
      else if (name == "out_max_v")        out_max_v        = value;
      else if (name == "reset_mv")         reset_mv         = value;
      else if (name == "reset_kohm")       reset_kohm       = value;
      else if (name == "start5_mv")        start5_mv        = value;
      else if (name == "start5_kohm")      start5_kohm      = value;
      else if (name == "start40_mv")       start40_mv       = value;
      else if (name == "start40_kohm")     start40_kohm     = value;
      else if (name == "ceff5_pf")         ceff5_pf         = value;
      else if (name == "ceff40_pf")        ceff40_pf        = value;
      else if (name == "leak_pa")          leak_pa          = value;
      else if (name == "pedestal_mv")      pedestal_mv      = value;
      else if (name == "pedestal_slope")   pedestal_slope   = value;
      else if (name == "pedestal_curve")   pedestal_curve   = value;
      else if (name == "droop_mv_ms")      droop_mv_ms      = value;
      else if (name == "droop_slope")      droop_slope      = value;
      else if (name == "noise_release_uv") noise_release_uv = value;
      else if (name == "noise_sample_uv")  noise_sample_uv  = value;
      else if (name == "seed")             seed             = integer'(value);
      else begin
        $display("cruvet_model: unknown parameter %s in %s", name, path);
        $fatal(1);
      end
    end
    $fclose(file);
  endtask

  function automatic real normal(input real sigma);
    return sigma * real'($dist_normal(seed, 0, 1000000)) * 1e-6;
  endfunction

  // ==========================================================================
  // Integrator
  // ==========================================================================

  // out(t) = v_release - (charge + (I + I_leak)(t - t_last)) / C_eff
  real     v_release = 0.9;
  real     c_eff     = 5e-12;
  real     charge    = 0.0;
  real     drive     = 0.0;
  realtime t_last    = 0;

  function automatic real clamp(input real level);
    if (level < out_min_v) return out_min_v;
    if (level > out_max_v) return out_max_v;
    return level;
  endfunction

  function automatic real integrated(input realtime now);
    return charge + drive * (now - t_last) * 1e-9;
  endfunction

  function automatic real out_at(input realtime now);
    if (pd)
      return vcm_v;
    if (rst !== 1'b0)
      return clamp(vcm_v + 1e-3 * reset_mv + 1e3 * reset_kohm * current);
    return clamp(v_release - integrated(now) / c_eff);
  endfunction

  // A current change closes the segment so far at the old current.
  always @(current) begin
    charge = integrated($realtime);
    drive  = current + 1e-12 * leak_pa;
    t_last = $realtime;
  end

  // Straight lines between the measured currents, and beyond the end ones
  function automatic real range0_at(input bit want_start, input real at_ua);
    int  low;
    real first, second;
    low = 0;
    while (low < range0_points - 2 && at_ua > range0_ua[low + 1])
      low++;
    first  = want_start ? range0_start[low]     : range0_ceff[low];
    second = want_start ? range0_start[low + 1] : range0_ceff[low + 1];
    return first + (second - first) * (at_ua - range0_ua[low]) / (range0_ua[low + 1] - range0_ua[low]);
  endfunction

  always @(negedge rst) begin
    if (wide && range0_points >= 2) begin
      c_eff     = 1e-12 * range0_at(1'b0, 1e6 * current);
      v_release = vcm_v + 1e-3 * range0_at(1'b1, 1e6 * current);
    end else if (wide) begin
      c_eff     = 1e-12 * ceff40_pf;
      v_release = vcm_v + 1e-3 * start40_mv + 1e3 * start40_kohm * current;
    end else begin
      c_eff     = 1e-12 * ceff5_pf;
      v_release = vcm_v + 1e-3 * start5_mv + 1e3 * start5_kohm * current;
    end
    v_release = v_release + 1e-6 * normal(noise_release_uv);
    charge    = 0.0;
    drive     = current + 1e-12 * leak_pa;
    t_last    = $realtime;
  end

  // ==========================================================================
  // Sample-and-hold
  // ==========================================================================

  real     held_sample = 0.9;
  realtime held_time   = 0;

  function automatic real pedestal(input real level);
    real offset;
    offset = level - vcm_v;
    return 1e-3 * (pedestal_mv + pedestal_slope * offset + pedestal_curve * offset * offset);
  endfunction

  function automatic real droop_rate(input real level);
    return 1e-3 * (droop_mv_ms + droop_slope * (level - vcm_v)) * 1e3;
  endfunction

  always @(negedge trk) begin
    held_sample = out_at($realtime);
    held_sample = held_sample + pedestal(held_sample) + 1e-6 * normal(noise_sample_uv);
    held_time   = $realtime;
  end

  // ==========================================================================
  // Window comparators
  // ==========================================================================

  // Each SR latch holds its decision until the next strobe.
  always @(posedge strb) begin
    if (!pd) begin
      hi <= out_at($realtime) > vth_hi_v;
      lo <= out_at($realtime) < vth_lo_v;
    end
  end

  // ==========================================================================
  // Outputs
  // ==========================================================================

  // Outputs follow every event and a 1 us tick, so a bench that watches
  // them sees the ramp without a 20 ms frame costing millions of events.
  task automatic refresh();
    out   = out_at($realtime);
    vheld = trk ? out : held_sample - droop_rate(held_sample) * ($realtime - held_time) * 1e-9;
    vcm   = vcm_v;
  endtask

  always @(current or rst or wide or trk or pd or strb)
    #0 refresh();

  always begin
    #1000;
    refresh();
  end

  initial begin
    string path;
    hi = 1'b0;
    lo = 1'b0;
    if ($value$plusargs("model_params=%s", path))
      read_parameters(path);
    if ($value$plusargs("model_seed=%d", seed))
      ;
    vcm = vcm_v;
  end

endmodule
