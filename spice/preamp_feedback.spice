* preamplifier feedback network

.subckt preamp_feedback OUT FB VREF VSS

* R2, nine units
* Each unit is about 100 kohm (299 ohm of heads and 325 ohm/sq of body at w=1, l=306).
XRupper1 OUT R2B VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper2 R2B R2C VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper3 R2C R2D VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper4 R2D R2E VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper5 R2E R2F VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper6 R2F R2G VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper7 R2G R2H VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper8 R2H R2I VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper9 R2I FB VSS sky130_fd_pr__res_high_po w=1 l=306

* R1, one unit
* The gain is nine units over one, whatever the sheet resistance.
XRlower FB VREF VSS sky130_fd_pr__res_high_po w=1 l=306

* lead capacitor across R2
* About 0.2 pF, to cancel the pole of R1 || R2 with the pair's gates.
XClead OUT FB sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire loads
CWr2b R2B VSS 2f
CWr2c R2C VSS 2f
CWr2d R2D VSS 2f
CWr2e R2E VSS 2f
CWr2f R2F VSS 2f
CWr2g R2G VSS 2f
CWr2h R2H VSS 2f
CWr2i R2I VSS 2f
.ends preamp_feedback
