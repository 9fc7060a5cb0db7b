* leaf stand-ins as the sign-off gave them before rail_clamp joined the channel
.subckt esd_strings PAD IN GUARD GPAD CPL CSL VDD VSS
r1 PAD IN 500
.ends esd_strings
.subckt guard_ota INP INN OUT IB VDD VSS
r1 INP OUT 1k
.ends guard_ota
.subckt preamp_ota INP INN OUT IB PD VDD VSS
r1 INP OUT 1k
.ends preamp_ota
.subckt preamp_feedback OUT FB VREF G0 G1 VDD VSS
r1 OUT FB 1k
.ends preamp_feedback
.subckt bias IB_GUARD IB_PRE PD VDD VSS
r1 VDD IB_GUARD 1meg
.ends bias
