phalanxpad power-up
.include electrode.inc
.include blocks.inc
.include ../spice/guard_buffer.spice
.include ../spice/preamp.spice
.include ../spice/phalanxpad.spice

* supply ramp of 1 ms through its source resistance
vsupply supply 0 pwl(0 0 1m {vdd})
rsupply supply vdd 1

* buffered 0.5 V reference
vref_source ref_source 0 dc 0.5
rref ref_source vref 100

xelectrode el pad electrode
cgpad gpad 0 20p
cout out 0 10p
xchip pad gpad vref out vdd 0 phalanxpad

* start the electrode charged and every circuit node at zero
* Both ends of the electrode get an initial value, because uic takes a capacitor's
* initial voltage from its nodes and a source node counts as zero without one.
.ic v(el)={vpad} v(pad)={vpad}

.tran 1u 8m uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vdd) v(pad) v(xchip.guard) i(vsupply) v(xchip.ib_guard) v(xchip.ib_pre)
.endc
