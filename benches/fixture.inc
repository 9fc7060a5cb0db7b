* channel surroundings
* Elements only: the model bench places this after the sign-off's own netlist of the leaves.

* supply through its source resistance
vsupply supply vss dc {vdd}
rsupply supply vdd 1

* buffered 0.5 V reference
vref_source ref_source vss dc 0.5
rref ref_source vref 100

* electrode source at node 0, chip ground vel below it
* Node 0 is placed at the electrode so that the pad solves near 0 V. With the pad at 0.3 to
* 0.7 V, rounding in the kit's 15 ohm and 219 ohm emitter resistances at the pad reached
* 0.4 fA of i(vleak) at 27 C.
vel 0 vss dc {vpad}

* electrode and the pad's leakage ammeter
xelectrode 0 eln electrode
vleak eln pad dc 0

* guard pad trace and preamp load
cgpad gpad vss 20p
cout out vss 10p

xchip pad gpad vref out vdd vss phalanxpad
