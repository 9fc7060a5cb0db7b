* HBM tester
* A bench instrument outside the IP: 100 pF charged to hbm_kv, 1500 ohm and 5 uH, closed by a
* bench switch at 1 ns. Into a short it gives 1.33 A at 2 kV with a rise of about 6 ns.

* stress case, numbered as in the decks' case lists
* 0 short; 1 to 4 PAD against VSS then VDD, each positive then negative; 5 to 8 the same for
* GPAD; 9 and 10 PAD against GPAD; 11 and 12 VDD against VSS; in the array deck, 13 and 14 PAD
* against PAD2 (a second tile's pad) and 15 PAD positive against VSS
.param hbm_kv=2 case=0
.param polarity={case > 0 && floor(case / 2) * 2 == case ? -1 : 1}
.param zap_pad={(case >= 1 && case <= 4) || case == 9 || case == 10 || case >= 13 ? 1 : 0}
.param zap_gpad={case >= 5 && case <= 8 ? 1 : 0}
.param zap_vdd={case == 11 || case == 12 ? 1 : 0}
.param return_vss={case == 1 || case == 2 || case == 5 || case == 6 || case == 11 || case == 12 || case == 15 ? 1 : 0}
.param return_vdd={case == 3 || case == 4 || case == 7 || case == 8 ? 1 : 0}
.param return_gpad={case == 9 || case == 10 ? 1 : 0}
.param return_pad2={case == 13 || case == 14 ? 1 : 0}
.param return_short={case == 0 ? 1 : 0}

* charged capacitor, bench switch, series resistor and inductor
* The charge is an initial condition of a uic run, which starts every circuit node at zero.
chbm charge bench 100p ic={polarity * hbm_kv * 1k}
vclose close bench pwl(0 0 1n 0 1.1n 1)
shbm charge tail close bench bench_switch
rhbm tail coil 1500
lhbm coil sense 5u
vsource sense zap dc 0

* chip ground as the simulator's reference
* Node 0 sits on VSS and the tester's ground is the node bench, so that the extracted diodes'
* 1e-11 ohm series resistances sit near 0 V, where their rounding current stays far below the
* step tolerance, whichever pin the tester returns to.
vreference vss 0 dc 0

* pin relays: the zapped pin to the tester, the return pin to its ground, the rest open
* Resistors set by the case, not switches, because a switch's 1e17 off-to-on ratio stalled the
* time step on the open pins.
.param relay_on=0.01 relay_off=1e12
rzap_pad zap pad {zap_pad ? relay_on : relay_off}
rzap_gpad zap gpad {zap_gpad ? relay_on : relay_off}
rzap_vdd zap vdd {zap_vdd ? relay_on : relay_off}
rreturn_vss vss bench {return_vss ? relay_on : relay_off}
rreturn_vdd vdd bench {return_vdd ? relay_on : relay_off}
rreturn_gpad gpad bench {return_gpad ? relay_on : relay_off}
rreturn_pad2 pad2 bench {return_pad2 ? relay_on : relay_off}
rreturn_short zap bench {return_short ? relay_on : relay_off}

* socket strays
* Each pin sees 1 pF to the tester's ground (bench), as a socket does. It also gives an open pin a
* defined node, which the first nanoseconds of a zap need.
cstray_pad pad bench 1p
cstray_gpad gpad bench 1p
cstray_pad2 pad2 bench 1p
cstray_vdd vdd bench 1p
cstray_vss vss bench 1p

.model bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e13
