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

* gain select and power-down, low unless a run sets them
* Core-side CMOS inputs, each driven through 1 kohm. Gain code 0 is G1 G0 = 00 (gain 10), 1 is 01
* (gain 5) and 2 is 10 (gain 2).
.param gain_code=0 power_down=0
vg0 g0_source vss dc {gain_code == 1 ? vdd : 0}
rg0 g0_source g0 1k
vg1 g1_source vss dc {gain_code >= 2 ? vdd : 0}
rg1 g1_source g1 1k
vpd pd_source vss dc {power_down ? vdd : 0}
rpd pd_source pd 1k

xchip pad gpad vref out g0 g1 pd vdd vss phalanxpad
