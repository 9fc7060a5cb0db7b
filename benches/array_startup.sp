phalanxpad array power-up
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

* supply ramp through its source resistance
* Ground is the chip's VSS, not an electrode, because uic starts every node at zero.
.param ramp=1m
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1

* buffered 0.5 V reference
vref_source ref_source 0 dc 0.5
rref ref_source vref 100

* electrodes at both ends of the range and at mid-range
vel1 el1 0 dc 0.3
vel2 el2 0 dc 0.5
vel3 el3 0 dc 0.7
vel4 el4 0 dc 0.5
xelectrode1 el1 pad1 electrode
xelectrode2 el2 pad2 electrode
xelectrode3 el3 pad3 electrode
xelectrode4 el4 pad4 electrode

* guard pad traces and preamp loads
cgpad1 gpad1 0 20p
cgpad2 gpad2 0 20p
cgpad3 gpad3 0 20p
cgpad4 gpad4 0 20p
cout1 out1 0 10p
cout2 out2 0 10p
cout3 out3 0 10p
cout4 out4 0 10p

* gain select and power-downs held low through their 1 kohm
rg0 g0 0 1k
rg1 g1 0 1k
rpd1 pd1 0 1k
rpd2 pd2 0 1k
rpd3 pd3 0 1k
rpd4 pd4 0 1k

xarray pad1 pad2 pad3 pad4 gpad1 gpad2 gpad3 gpad4 vref out1 out2 out3 out4 g0 g1 pd1 pd2 pd3 pd4 vdd 0 phalanxpad_array

* hold every core in its zero-current state until the supply passes 90 %
* As in the channel's bench, the rising supply alone would start a core under uic. Each
* tile's VN is held at its own VSS and VP at its own VDD, so that only its start-up branch
* can start it.
vhold hold 0 pwl(0 1 {0.9 * ramp} 1 {0.9 * ramp + 1u} 0)
shold_vn1 xarray.xtile1.xbias.vn xarray.vss1 hold 0 hold_switch
shold_vp1 xarray.vdd1 xarray.xtile1.xbias.vp hold 0 hold_switch
shold_vn2 xarray.xtile2.xbias.vn xarray.vss2 hold 0 hold_switch
shold_vp2 xarray.vdd2 xarray.xtile2.xbias.vp hold 0 hold_switch
shold_vn3 xarray.xtile3.xbias.vn xarray.vss3 hold 0 hold_switch
shold_vp3 xarray.vdd3 xarray.xtile3.xbias.vp hold 0 hold_switch
shold_vn4 xarray.xtile4.xbias.vn xarray.vss4 hold 0 hold_switch
shold_vp4 xarray.vdd4 xarray.xtile4.xbias.vp hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* start the electrodes charged and every circuit node at zero
.ic v(el1)=0.3 v(pad1)=0.3 v(el2)=0.5 v(pad2)=0.5 v(el3)=0.7 v(pad3)=0.7 v(el4)=0.5 v(pad4)=0.5

* observe 13 ms after the ramp
* The step limit is 10 us, as in the channel's bench. The corners of vsupply and vhold are
* breakpoints, so the end of the ramp and the release of the cores are taken in small steps.
* abstol is raised to 1 pA because at tighter values an array whose cores never start stalls
* just after the ramp. With the start-up injector removed, ngspice had not passed 1.0 ms after
* 5 minutes at ss_cold with 1e-18 A, nor after 3 minutes at tt with 1e-15 A. At 1 pA the same
* decks finished in 21 s and 35 s (ngspice on the decks that signoff sim wrote, 2026-12-23).
* The figures are milliseconds, millivolts and microamperes.
.option abstol=1e-12
.tran 1u {ramp + 13m} 0 10u uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set columns = ( v(vdd) v(pad1) v(pad2) v(pad3) v(pad4) i(vsupply) )
set columns = ( $columns v(xarray.xtile1.guard) v(xarray.xtile2.guard) v(xarray.xtile3.guard) v(xarray.xtile4.guard) )
set columns = ( $columns v(out1) v(out2) v(out3) v(out4) )
run
wrdata array_startup.txt $columns
.endc
