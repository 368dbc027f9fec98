# Keeper idle current and entry into sleep

The followers and their replicas were first drawn with L = 0.5. With out
held at vdd/2 at ff_hot the followers carried 57 nA and 31 nA instead of
about 26 nA, because they see 0.9 V of drain voltage while their diode
replicas see 0.2 to 0.4 V, and drain-induced barrier lowering raised their
current. The keeper drew 61 nA asleep. With L = 1 on the followers and the
replicas it drew 52 nA, and with the sink cut from 2 to 1.5 times the
100-device reference it drew 44 nA with the sign-off models. The shorter
reference stack of doc/notes/keeper-reference.md adds its own 30 nA to that.

Halving the followers instead (one finger of the replica) cut the current
but left 6 nA of idle current at ss_cold. The zero-current copy then moved
1.1 mV in the last millisecond of the sleep while settling to its 133 mV
offset (plain ngspice with the kit's binned models).

The end of the gate string that a current sets is slow at sleep entry. vgp
starts at avdd and falls only with the sink current into its gate
capacitance. The sink is 1.5 times the always-on reference and the
followers' gate area is 4 um2 each, so vgp arrives within a few microseconds.
At +1 uA and ss_cold we overshoots its final level by 5 mV.
