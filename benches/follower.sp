phalanxpad guard follower over the input range
.include electrode.inc
.include ../spice/guard_buffer.spice
.include ../spice/bias.spice
.include ../spice/esd_strings.spice
.include ../spice/esd_wells.spice

* supply through its source resistance
vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* electrode and the pad's leakage ammeter
xelectrode el eln electrode
vleak eln pad dc 0

* strings, guard pad and bias
* The preamp's bias output sinks from VDD here, because the preamp is not part of this testbench.
xstrings pad in guard gpad cpl csl vdd 0 esd_strings
xwells cpl csl 0 esd_wells
cgpad gpad 0 20p
xbias ib_guard vdd 0 vdd 0 bias

* drawn buffer
xguard in guard ib_guard vdd 0 guard_buffer

.dc vel 0.3 0.7 5m

.control
set wr_singlescale
set wr_vecnames
run
wrdata follower.txt v(pad) i(vleak) v(guard)
.endc
