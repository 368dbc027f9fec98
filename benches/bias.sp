bias: branch currents of the OTA bias copies against iref
* ============================================================================
* bias.sp  OTA bias branches as copies of the devices they feed
* ============================================================================
* The tail copy's drain sits at the OTA's tail voltage with its inputs at
* vdd/2 (0.39 V at tt). Each cascode copy stands over a bottom device of
* seven reference units, the fold branches' 7 uA at balance, with its drain
* at vdd/2. A cascode gate set too far toward its rail pushes the bottom
* device out of saturation and its copy reads low.

.param vtail = 0.39

* ----------------------------------------------------------------------------
* Supplies, controls and iref
* ----------------------------------------------------------------------------
vdd   avdd  0 {vdd}
vss   avss  0 0
vpd   pd_a  0 0
vpdb  pdb_a 0 {vdd}
iref  avdd  iref 1u

xbias iref pd_a pdb_a vbn vbnc vbp vbpc avdd avss bias

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------
* OTA tail, 16 units of the vbn diode
vtail tail  0 {vtail}
xtail tail  vbn   avss  avss  sky130_fd_pr__nfet_01v8  w=32 l=2 nf=16
+     ad=4.64  as=5.22  pd=36.64 ps=41.22

* NMOS cascode over seven units of the vbn diode
vnc   ncd   0 {vdd / 2}
xnc   ncd   vbnc  nbot  avss  sky130_fd_pr__nfet_01v8  w=56 l=4 nf=4
+     ad=8.12  as=12.18 pd=57.16 ps=85.74
xnb   nbot  vbn   avss  avss  sky130_fd_pr__nfet_01v8  w=14 l=2 nf=7
+     ad=2.03  as=2.32  pd=16.06 ps=18.38

* PMOS cascode over seven units of the vbp diode
vpc   pcd   0 {vdd / 2}
xpc   pcd   vbpc  ptop  avdd  sky130_fd_pr__pfet_01v8  w=168 l=4 nf=8
+     ad=24.36 as=30.45 pd=170.32 ps=212.9
xpb   ptop  vbp   avdd  avdd  sky130_fd_pr__pfet_01v8  w=28 l=1 nf=7
+     ad=4.06  as=4.64  pd=32.12 ps=36.76

.control
op
let tail_pct = (-i(vtail) / 16u - 1) * 100
let ncas_pct = (-i(vnc) / 7u - 1) * 100
let pcas_pct = (i(vpc) / 7u - 1) * 100
let error_pct = abs(tail_pct)
if abs(ncas_pct) > error_pct
  let error_pct = abs(ncas_pct)
end
if abs(pcas_pct) > error_pct
  let error_pct = abs(pcas_pct)
end
let nbot_v = v(nbot)
let ptop_v = v(avdd) - v(ptop)
let supply_ua = -i(vdd) * 1e6
echo "error_pct = $&error_pct"
echo "tail_pct = $&tail_pct"
echo "ncas_pct = $&ncas_pct"
echo "pcas_pct = $&pcas_pct"
echo "nbot_v = $&nbot_v"
echo "ptop_v = $&ptop_v"
echo "supply_ua = $&supply_ua"
.endc
.end
