* channel surroundings
* Elements only: the model bench places this after the sign-off's own netlist of the leaves.

* tile rails at a thousandth of their estimate
* The rails inside a tile carry about 25 uA in operation and drop about 15 uV, so they matter
* under a zap alone, and the stress decks take them at the estimate. At the estimate, ngspice
* crawled at about 1e-13 s a step in transients from the operating point and in the fallback of
* a dc point that failed its operating point (design notes).
.param rail_scale=1e-3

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
* Core-side CMOS inputs, each driven through 1 kohm with 1 ns edges. Gain code 0 is G1 G0 = 00
* (gain 10), 1 is 01 (gain 5) and 2 is 10 (gain 2). In a transient each input may step once, at
* switch_at, to its level after; a dc run reads the level before.
.param gain_code=0 power_down=0
.param g0_before={gain_code == 1 ? 1 : 0} g1_before={gain_code >= 2 ? 1 : 0} pd_before={power_down}
.param g0_after={g0_before} g1_after={g1_before} pd_after={pd_before} switch_at=1
vg0 g0_source vss pwl(0 {g0_before * vdd} {switch_at} {g0_before * vdd} {switch_at + 1n} {g0_after * vdd})
rg0 g0_source g0 1k
vg1 g1_source vss pwl(0 {g1_before * vdd} {switch_at} {g1_before * vdd} {switch_at + 1n} {g1_after * vdd})
rg1 g1_source g1 1k
vpd pd_source vss pwl(0 {pd_before * vdd} {switch_at} {pd_before * vdd} {switch_at + 1n} {pd_after * vdd})
rpd pd_source pd 1k

xchip pad gpad vref out g0 g1 pd vdd vss phalanxpad
