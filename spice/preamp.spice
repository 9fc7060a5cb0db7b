* preamplifier

.subckt preamp IN VREF OUT IB G0 G1 PD VDD VSS
XOta IN FB OUT IB PD VDD VSS preamp_ota
XFeedback OUT FB VREF G0 G1 VDD VSS preamp_feedback

* wire load
CWfb FB VSS 10f
.ends preamp
