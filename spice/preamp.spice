* preamplifier

.subckt preamp IN VREF OUT IB VDD VSS
XOta IN FB OUT IB VDD VSS preamp_ota
XFeedback OUT FB VREF VSS preamp_feedback

* wire load
CWfb FB VSS 10f
.ends preamp
