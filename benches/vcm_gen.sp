vcm_gen: level of the started generator against avdd/2
* ============================================================================
* vcm_gen.sp  Level of vcm against avdd/2, started generator
* ============================================================================
* An operating point of the whole macro has landed on the generator's
* unstarted state, with vcm near avss (doc/notes/vcm-gen-operating-point.md).
* The deck gives ngspice a nodeset at avdd/2, then runs a transient of 2 ms
* from the operating point and reads the level at its end. The unstarted
* state is not stationary, so a run that began there would still be rising
* and read hundreds of millivolts low. A copy of this deck run with uic from
* all nodes at 0 V (extracted netlist, ss_cold) reached 60 mV in 2 ms and
* read -795 mV.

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
* junctions would move it by millivolts (doc/notes/leak-gmin.md). abstol
* sits well below the tail's 12 pA at ss_cold.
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
