* preamplifier feedback network

.subckt preamp_feedback OUT FB VREF VSS

* R2, thirty-six units
* Each unit is about 100 kohm (299 ohm of heads and 325 ohm/sq of body at w=1, l=306). R1 and R2
* are four times the gain's minimum so that a tile returns a quarter of the signal current into
* the shared VREF, which holds the array's crosstalk under -70 dB with low resistors.
XRupper1 OUT R2N1 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper2 R2N1 R2N2 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper3 R2N2 R2N3 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper4 R2N3 R2N4 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper5 R2N4 R2N5 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper6 R2N5 R2N6 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper7 R2N6 R2N7 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper8 R2N7 R2N8 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper9 R2N8 R2N9 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper10 R2N9 R2N10 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper11 R2N10 R2N11 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper12 R2N11 R2N12 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper13 R2N12 R2N13 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper14 R2N13 R2N14 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper15 R2N14 R2N15 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper16 R2N15 R2N16 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper17 R2N16 R2N17 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper18 R2N17 R2N18 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper19 R2N18 R2N19 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper20 R2N19 R2N20 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper21 R2N20 R2N21 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper22 R2N21 R2N22 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper23 R2N22 R2N23 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper24 R2N23 R2N24 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper25 R2N24 R2N25 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper26 R2N25 R2N26 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper27 R2N26 R2N27 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper28 R2N27 R2N28 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper29 R2N28 R2N29 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper30 R2N29 R2N30 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper31 R2N30 R2N31 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper32 R2N31 R2N32 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper33 R2N32 R2N33 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper34 R2N33 R2N34 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper35 R2N34 R2N35 VSS sky130_fd_pr__res_high_po w=1 l=306
XRupper36 R2N35 FB VSS sky130_fd_pr__res_high_po w=1 l=306

* R1, four units
* The gain is thirty-six units over four, whatever the sheet resistance.
XRlower1 FB R1N1 VSS sky130_fd_pr__res_high_po w=1 l=306
XRlower2 R1N1 R1N2 VSS sky130_fd_pr__res_high_po w=1 l=306
XRlower3 R1N2 R1N3 VSS sky130_fd_pr__res_high_po w=1 l=306
XRlower4 R1N3 VREF VSS sky130_fd_pr__res_high_po w=1 l=306

* lead capacitor across R2
* About 0.29 pF (w = l = 12). The 36 units carry their own capacitance to the substrate, and
* in loop runs at every corner a 0.13 pF lead capacitor (w = l = 8) left 57 degrees of phase
* margin and 0.2 pF left 85, so the capacitor sits clear of that edge. With w = l = 12 the
* preamp's margin is 116 to 130 degrees over the corners (signoff sim loop, 2026-12-23).
XClead OUT FB sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* wire loads
CWr2n1 R2N1 VSS 2f
CWr2n2 R2N2 VSS 2f
CWr2n3 R2N3 VSS 2f
CWr2n4 R2N4 VSS 2f
CWr2n5 R2N5 VSS 2f
CWr2n6 R2N6 VSS 2f
CWr2n7 R2N7 VSS 2f
CWr2n8 R2N8 VSS 2f
CWr2n9 R2N9 VSS 2f
CWr2n10 R2N10 VSS 2f
CWr2n11 R2N11 VSS 2f
CWr2n12 R2N12 VSS 2f
CWr2n13 R2N13 VSS 2f
CWr2n14 R2N14 VSS 2f
CWr2n15 R2N15 VSS 2f
CWr2n16 R2N16 VSS 2f
CWr2n17 R2N17 VSS 2f
CWr2n18 R2N18 VSS 2f
CWr2n19 R2N19 VSS 2f
CWr2n20 R2N20 VSS 2f
CWr2n21 R2N21 VSS 2f
CWr2n22 R2N22 VSS 2f
CWr2n23 R2N23 VSS 2f
CWr2n24 R2N24 VSS 2f
CWr2n25 R2N25 VSS 2f
CWr2n26 R2N26 VSS 2f
CWr2n27 R2N27 VSS 2f
CWr2n28 R2N28 VSS 2f
CWr2n29 R2N29 VSS 2f
CWr2n30 R2N30 VSS 2f
CWr2n31 R2N31 VSS 2f
CWr2n32 R2N32 VSS 2f
CWr2n33 R2N33 VSS 2f
CWr2n34 R2N34 VSS 2f
CWr2n35 R2N35 VSS 2f
CWr1n1 R1N1 VSS 2f
CWr1n2 R1N2 VSS 2f
CWr1n3 R1N3 VSS 2f
.ends preamp_feedback
