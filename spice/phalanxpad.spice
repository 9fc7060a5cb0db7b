* phalanxpad channel
.include esd_strings.spice
.include guard_buffer.spice
.include preamp.spice
.include bias.spice

.subckt phalanxpad PAD GPAD VREF OUT VDD VSS
xesd PAD IN GUARD GPAD VDD VSS esd_strings
xguard IN GUARD IB_GUARD VDD VSS guard_buffer
xpreamp IN VREF OUT IB_PRE VDD VSS preamp
xbias IB_GUARD IB_PRE VDD VSS bias

* wire loads of the top-level nets
cwire_in IN VSS 20f
cwire_guard GUARD VSS 50f
cwire_ib_guard IB_GUARD VSS 10f
cwire_ib_pre IB_PRE VSS 10f
.ends phalanxpad
