* array testbench fixture
.include electrode_model.inc
.include blocks.inc
.include levels.inc
.include ../spice/phalanxpad_array.spice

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

* electrode 1 source at node 0, chip ground vss below it
* Node 0 sits at the first electrode, as in the channel's dc bench, so that its pad solves near 0 V.
vel1 0 vss dc {vpad}

* electrode sources 2 to 4
* Each stands on a copy of electrode 1's level scaled by the follower's gain. The gain is 0
* here, so every electrode is held at its own source, and the dc bench sets it to 1 (with the
* sources at 0) to sweep all four electrodes together with one .dc of vel1.
efollow2 follow2 vss 0 vss 0
efollow3 follow3 vss 0 vss 0
efollow4 follow4 vss 0 vss 0
vel2 el2 follow2 dc {vpad}
vel3 el3 follow3 dc {vpad}
vel4 el4 follow4 dc {vpad}

* electrodes and the pads' leakage ammeters
xelectrode1 0 eln1 electrode
xelectrode2 el2 eln2 electrode
xelectrode3 el3 eln3 electrode
xelectrode4 el4 eln4 electrode
vleak1 eln1 pad1 dc 0
vleak2 eln2 pad2 dc 0
vleak3 eln3 pad3 dc 0
vleak4 eln4 pad4 dc 0

* guard pad traces and preamp loads
cgpad1 gpad1 vss 20p
cgpad2 gpad2 vss 20p
cgpad3 gpad3 vss 20p
cgpad4 gpad4 vss 20p
cout1 out1 vss 10p
cout2 out2 vss 10p
cout3 out3 vss 10p
cout4 out4 vss 10p

* shared gain select and one power-down a tile, low unless a run sets them
* Core-side CMOS inputs, each driven through 1 kohm, coded as in the channel's fixture.
.param gain_code=0
vg0 g0_source vss dc {gain_code == 1 ? vdd : 0}
rg0 g0_source g0 1k
vg1 g1_source vss dc {gain_code >= 2 ? vdd : 0}
rg1 g1_source g1 1k
vpd1 pd1_source vss dc 0
rpd1 pd1_source pd1 1k
vpd2 pd2_source vss dc 0
rpd2 pd2_source pd2 1k
vpd3 pd3_source vss dc 0
rpd3 pd3_source pd3 1k
vpd4 pd4_source vss dc 0
rpd4 pd4_source pd4 1k

xarray pad1 pad2 pad3 pad4 gpad1 gpad2 gpad3 gpad4 vref out1 out2 out3 out4 g0 g1 pd1 pd2 pd3 pd4 vdd vss phalanxpad_array
