smoke_cosim: range controller through d_cosim against a stand-in integrator
* ============================================================================
* smoke_cosim.sp  Controller co-simulation smoke run
* ============================================================================
* Run from the project root after `make rtl`, because d_cosim opens the image
* by a path relative to the working directory:
*     ngspice -b tests/rtl/smoke_cosim.sp

.param vdd    = 1.8
.param iin    = 250n
.param cint   = 5p
.param edge   = 2n

* ----------------------------------------------------------------------------
* Bench sources
* ----------------------------------------------------------------------------

vclk    clk_a    0  pulse(0 {vdd} 0.5u {edge} {edge} {0.5u - edge} 1u)
vrstn   rst_n_a  0  pwl(0 0 2.2u 0 {2.2u + edge} {vdd})
ven     en_a     0  {vdd}
vcds    cds_a    0  {vdd}

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

abridge_in  [clk_a rst_n_a en_a cds_a hi_a lo_a]
+           [clk rst_n en cds hi lo] to_digital
.model to_digital adc_bridge in_low = 0.9 in_high = 0.9
+                            rise_delay = 2n fall_delay = 2n

actrl       [clk rst_n en cds hi lo]
+           [rst wide trk strb pd range2 range1 range0 valid zero hold over settled] controller
.model controller d_cosim simulation = "ivlng" sim_args = ["build/rtl/cruvet_ctrl.vvp"]
+                         delay = 2n

abridge_out [rst wide trk strb pd range2 range1 range0 valid zero hold over settled]
+           [rst_a wide_a trk_a strb_a pd_a range2_a range1_a range0_a
+            valid_a zero_a hold_a over_a settled_a] to_analog
.model to_analog dac_bridge out_low = 0 out_high = {vdd} out_undef = {vdd / 2}
+                           input_load = 1p t_rise = 2n t_fall = 2n

* ----------------------------------------------------------------------------
* Stand-in integrator
* ----------------------------------------------------------------------------

* The ramp stops when trk falls, so the last strobe sees the sampled level.
* Range 0 is modelled by dividing the current by 8 on the same capacitor.
vreset  vreset   0  0.9
sreset  out      vreset  rst_a 0  closed
cout    out      0  {cint}
bramp   out      0  i = {iin} * (v(trk_a) > {vdd / 2} ? 1 : 0) * (v(rst_a) < {vdd / 2} ? 1 : 0)
+                       * (v(wide_a) > {vdd / 2} ? 0.125 : 1)

* ----------------------------------------------------------------------------
* Stand-in comparators
* ----------------------------------------------------------------------------

* The input is held from the rising edge of strb, and the decision is copied
* into a hold node while strb is high, as the StrongARM and its latch do.
sinput  out      held    strb_a 0  open
cheld   held     0  100f
bhi     hi_raw   0  v = {vdd} * 0.5 * (1 + tanh((v(held) - 1.4) / 5m))
blo     lo_raw   0  v = {vdd} * 0.5 * (1 + tanh((0.4 - v(held)) / 5m))
slathi  hi_raw   hi_a    strb_a 0  closed
slatlo  lo_raw   lo_a    strb_a 0  closed
chi     hi_a     0  100f
clo     lo_a     0  100f

.model closed sw vt = {vdd / 2} vh = 0.1 ron = 1k roff = 1e12
.model open   sw vt = {vdd / 2} vh = 0.1 ron = 1e12 roff = 1k

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------

.control
set num_threads = 1
option noinit
save out held hi_a lo_a rst_a trk_a strb_a wide_a hold_a valid_a zero_a range0_a range1_a range2_a over_a settled_a pd_a clk_a
tran 5n 200u 0 20n

* Frames: 1 and 2 on range 0, 3 and 4 on range 1, 5 is the try on range 2.
let unset = -1
let t_release1 = unset
let t_release3 = unset
let t_release4 = unset
let t_release5 = unset
let t_release6 = unset
let t_strobe1 = unset
let t_strobe4 = unset
let t_sample3 = unset
let t_last3 = unset
let t_reset3 = unset
let t_hold3 = unset
let t_unhold3 = unset
let t_track3 = unset
let t_reset5 = unset
let t_settled = unset
let t_zero4 = unset

meas tran t_release1    when v(rst_a) = 0.9 fall = 1
meas tran t_release3    when v(rst_a) = 0.9 fall = 3
meas tran t_release4    when v(rst_a) = 0.9 fall = 4
meas tran t_release5    when v(rst_a) = 0.9 fall = 5
meas tran t_release6    when v(rst_a) = 0.9 fall = 6
meas tran t_strobe1   when v(strb_a) = 0.9 rise = 1 from = t_release3
meas tran t_strobe4   when v(strb_a) = 0.9 rise = 4 from = t_release3
meas tran t_sample3    when v(trk_a) = 0.9 fall = 1 from = t_release3
meas tran t_last3   when v(strb_a) = 0.9 rise = 5 from = t_release3
meas tran t_reset3    when v(rst_a) = 0.9 rise = 1 from = t_release3
meas tran t_hold3   when v(hold_a) = 0.9 rise = 1 from = t_release3
meas tran t_unhold3 when v(hold_a) = 0.9 fall = 1 from = t_release3
meas tran t_track3    when v(trk_a) = 0.9 rise = 1 from = t_release3
meas tran t_zero4   when v(zero_a) = 0.9 rise = 1 from = t_release4
meas tran t_reset5    when v(rst_a) = 0.9 rise = 1 from = t_release5
meas tran t_settled when v(settled_a) = 0.9 rise = 1

let range0_bit = unset
let level4 = unset
let t_read3 = t_hold3 + 0.5u
let t_level4 = t_release4 + 2.5u
meas tran range0_bit find v(range0_a) at = t_read3
meas tran level4   find v(out) at = t_level4

* pd while rst_n is low, and after the first edge of the release
let pd_reset = unset
let pd_awake = unset
meas tran pd_reset find v(pd_a) at = 1.5u
meas tran pd_awake find v(pd_a) at = 3u

let ok = 1
if t_release1 < 0 | t_release3 < 0 | t_release4 < 0 | t_release5 < 0 | t_release6 < 0
  echo "FAIL  fewer than six releases"
  let ok = 0
end

let k_strobe1  = (t_strobe1 - t_release3) / 1u
let k_strobe4  = (t_strobe4 - t_release3) / 1u
let k_sample    = (t_sample3 - t_release3) / 1u
let k_last   = (t_last3 - t_release3) / 1u
let k_reset    = (t_reset3 - t_release3) / 1u
let k_hold   = (t_hold3 - t_release3) / 1u
let k_unhold = (t_unhold3 - t_release3) / 1u
let k_track    = (t_track3 - t_release3) / 1u
let k_next   = (t_release4 - t_release3) / 1u
let k_abort  = (t_reset5 - t_release5) / 1u
let k_gap    = (t_release6 - t_reset5) / 1u
let k_settle = (t_settled - t_release5) / 1u
echo "range 1 frame (cycles from release):"
echo "  strobe 1 $&k_strobe1  strobe 4 $&k_strobe4  sample $&k_sample  last strobe $&k_last"
echo "  reset $&k_reset  hold $&k_hold  hold end $&k_unhold  tracking $&k_track  next release $&k_next"
echo "try on range 2: abort at $&k_abort, next release $&k_gap later, settled at $&k_settle"
echo "zero frame of range 1 held at $&t_zero4 s at $&level4 V"

if abs(k_strobe1 - 0.5) > 0.02 | abs(k_strobe4 - 3.5) > 0.02
  echo "FAIL  in-frame strobes"
  let ok = 0
end
if abs(k_sample - 5) > 0.02 | abs(k_last - 5) > 0.02
  echo "FAIL  sample and last strobe"
  let ok = 0
end
if abs(k_reset - 6) > 0.02 | abs(k_hold - 6) > 0.02 | range0_bit < 0.9
  echo "FAIL  completed range 1 frame"
  let ok = 0
end
if abs(k_unhold - 16) > 0.02 | abs(k_track - 17) > 0.02 | abs(k_next - 22) > 0.02
  echo "FAIL  hold window and next release"
  let ok = 0
end
if t_zero4 < 0 | t_zero4 > t_release5
  echo "FAIL  no completed reading on range 1"
  let ok = 0
end
if abs(k_abort - 11) > 0.02 | abs(k_gap - 12) > 0.02 | abs(k_settle - 11) > 0.02
  echo "FAIL  aborted try on range 2"
  let ok = 0
end
if pd_reset < 1.7 | pd_awake > 0.1 | pd_awake < 0
  echo "FAIL  pd high in reset, low from the first edge after the release"
  let ok = 0
end
if abs(level4 - 0.8) > 0.01
  echo "FAIL  zero frame level"
  let ok = 0
end

rusage time
if ok = 1
  echo "smoke_cosim: PASS"
else
  echo "smoke_cosim: FAIL"
  quit 1
end
quit 0
.endc

.end
