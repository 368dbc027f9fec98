bias: branch currents of the bias block against iref
* ============================================================================
* bias.sp  Branch currents of the bias block
* ============================================================================
* The block has its own supply, so its current is the sum of the vbp,
* vbpc and vbnc branches. The two cascode branches are read from the drop
* across their 160 kOhm strings, against a copy of the string in the deck
* that carries exactly 1 uA, and the vbp branch is what is left of the
* supply current.
*
* Copies of the OTA's tail and cascodes are loaded on the outputs, on a
* supply of their own. Each cascode copy stands over a bottom device of
* seven reference units gated by vbn or vbp with its drain at vdd/2, which
* is not how the OTA drives its cascodes (from its own mirror nodes); their
* figures are printed only.

.param vtail = 0.39

* ----------------------------------------------------------------------------
* Supplies, controls and iref
* ----------------------------------------------------------------------------
vdd   avdd  0 {vdd}
vss   avss  0 0
vpd   pd_a  0 0
vpdb  pdb_a 0 {vdd}
viref avdd_i 0 {vdd}
iref  avdd_i iref 1u
vcopy avdd_c 0 {vdd}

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
xpc   pcd   vbpc  ptop  avdd_c sky130_fd_pr__pfet_01v8  w=168 l=4 nf=8
+     ad=24.36 as=30.45 pd=170.32 ps=212.9
xpb   ptop  vbp   avdd_c avdd_c sky130_fd_pr__pfet_01v8  w=28 l=1 nf=7
+     ad=4.06  as=4.64  pd=32.12 ps=36.76

* ----------------------------------------------------------------------------
* String copy at 1 uA
* ----------------------------------------------------------------------------
vstr  stop  0 {vdd}
xs1   stop  s1    avss  sky130_fd_pr__res_high_po  w=0.35 l=42
xs2   s1    s2    avss  sky130_fd_pr__res_high_po  w=0.35 l=42
xs3   s2    s3    avss  sky130_fd_pr__res_high_po  w=0.35 l=42
xs4   s3    sbot  avss  sky130_fd_pr__res_high_po  w=0.35 l=42
istr  sbot  0     1u

.control
op
let string_ohm = (v(stop) - v(sbot)) / 1u
let i_vbpc = (v(avdd) - v(xbias.pc_src)) / string_ohm
let i_vbnc = v(xbias.nc_src) / string_ohm
let i_vbp  = -i(vdd) - i_vbpc - i_vbnc
let vbp_pct  = (i_vbp / 1u - 1) * 100
let vbpc_pct = (i_vbpc / 1u - 1) * 100
let vbnc_pct = (i_vbnc / 1u - 1) * 100
let branch_pct = abs(vbp_pct)
if abs(vbpc_pct) > branch_pct
  let branch_pct = abs(vbpc_pct)
end
if abs(vbnc_pct) > branch_pct
  let branch_pct = abs(vbnc_pct)
end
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
echo "branch_pct = $&branch_pct"
echo "vbp_pct = $&vbp_pct"
echo "vbpc_pct = $&vbpc_pct"
echo "vbnc_pct = $&vbnc_pct"
echo "copy_error_pct = $&error_pct"
echo "tail_pct = $&tail_pct"
echo "ncas_pct = $&ncas_pct"
echo "pcas_pct = $&pcas_pct"
echo "nbot_v = $&nbot_v"
echo "ptop_v = $&ptop_v"
echo "supply_ua = $&supply_ua"
.endc
.end
