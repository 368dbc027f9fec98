vcm_gen: level of the started generator against avdd/2
* ============================================================================
* vcm_gen.sp  Level of vcm against avdd/2, started generator
* ============================================================================
* The generator's currents are picoamperes, so an operating point with the
* default abstol of 1 pA can stop on a state that is not a solution, such as
* the unstarted one with vcm near avss. The deck sets abstol well below the
* tail current and gives ngspice a nodeset at avdd/2 to start from. A
* transient of 2 ms then follows from that operating point, and the level is
* read at its end: an unstarted generator would read hundreds of millivolts
* low there, and one that did not sit on its solution would still be moving.

.param half = {vdd / 2}

* ----------------------------------------------------------------------------
* Supply and generator
* ----------------------------------------------------------------------------
* vcm carries gate loads only, which draw nothing at DC, and about 30 fF of
* the macro's wiring
Vdd  avdd 0 {vdd}
xgen vcm  avdd 0 vcm_gen
Cw   vcm  0 30f

.nodeset v(vcm) = {half}

* vcm is a gigaohm node, and the default gmin of 1e-12 S across its
* junctions would move it by millivolts (doc/notes/leak-gmin.md)
.options gmin=1e-15 abstol=1e-15

.control
let t_end = 2m

op
let vcm_op_mv = 1000 * (v(vcm) - v(avdd) / 2)
let vcm_idd_na = -1e9 * i(Vdd)
echo "vcm_op_mv = $&vcm_op_mv"
echo "vcm_idd_na = $&vcm_idd_na"

tran 10u 2m 0 10u
meas tran v_start find v(vcm) at=0
meas tran v_end   find v(vcm) at=$&t_end
meas tran rail    find v(avdd) at=$&t_end
let vcm_err_mv = 1000 * (v_end - rail / 2)
let vcm_move_uv = 1e6 * (v_end - v_start)
echo "vcm_err_mv = $&vcm_err_mv"
echo "vcm_move_uv = $&vcm_move_uv"
.endc
.end
