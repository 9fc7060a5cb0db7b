* phalanxpad channel

.subckt phalanxpad PAD GPAD VREF OUT G0 G1 PD VDD VSS
XEsd PAD IN GUARD GPAD CPL CSL VDD VSS esd_strings
XWells CPL CSL VSS esd_wells
XGuard IN GUARD IB_GUARD VDD VSS guard_buffer
XPreamp IN VREF OUT IB_PRE G0 G1 PD VDD VSS preamp
XBias IB_GUARD IB_PRE PD VDD VSS bias
XClamp VDD VSS rail_clamp

* wire loads of the top-level nets
CWin IN VSS 20f
CWguard GUARD VSS 50f
CWib_guard IB_GUARD VSS 10f
CWib_pre IB_PRE VSS 10f
.ends phalanxpad
