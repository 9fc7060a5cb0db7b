* preamplifier

.subckt preamp_ota INP INN OUT IB VDD VSS

* bias diode, 1 uA, gm/ID 6.5 in strong inversion so that its copies match
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first-stage tail, six diode units for 6 uA
XMT0 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, gm/ID 13.4 at 3 uA a side, 50 um2 a finger for flicker noise
* Fingers alternate ABBA, ABBA for a common centroid. L of 4 um keeps VSG high enough
* that the pair stays saturated over the mirror at fs and 85 C.
XMP1A D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMP2A D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMP2B D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMP1B D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMP2C D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMP1C D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMP1D D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMP2D D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58

* mirror load, lvt for headroom at fs and 85 C, L of 16 um so that its flicker noise
* refers to the input at about a third of the pair's, gm/ID 14.9
XMN1A D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2A D2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2B D2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1B D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second stage, 10 uA, gm/ID 15.2, wide so that OUT can reach 0.2 V in saturation
XMS0 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMS1 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* second-stage load, ten diode units
XML0 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML1 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML3 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML4 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML5 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML6 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML9 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller capacitor, about 1.8 pF, with a nulling resistor near 1/gm of the second stage
XCC D2 MILLER sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRZ MILLER OUT VSS sky130_fd_pr__res_high_po w=1 l=15

* wire loads
CW1 TAIL VSS 10f
CW2 D1 VSS 5f
CW3 D2 VSS 5f
CW4 IB VSS 5f
CW5 MILLER VSS 2f
.ends preamp_ota

.subckt preamp_feedback OUT FB VREF VSS

* R2, nine units of 100 kohm (299 ohm head and 325 ohm/sq body, w=1 l=306)
XR2A OUT R2B VSS sky130_fd_pr__res_high_po w=1 l=306
XR2B R2B R2C VSS sky130_fd_pr__res_high_po w=1 l=306
XR2C R2C R2D VSS sky130_fd_pr__res_high_po w=1 l=306
XR2D R2D R2E VSS sky130_fd_pr__res_high_po w=1 l=306
XR2E R2E R2F VSS sky130_fd_pr__res_high_po w=1 l=306
XR2F R2F R2G VSS sky130_fd_pr__res_high_po w=1 l=306
XR2G R2G R2H VSS sky130_fd_pr__res_high_po w=1 l=306
XR2H R2H R2I VSS sky130_fd_pr__res_high_po w=1 l=306
XR2I R2I FB VSS sky130_fd_pr__res_high_po w=1 l=306

* R1, one unit, so that gain is 1 + 9 units / 1 unit whatever the sheet resistance
XR1 FB VREF VSS sky130_fd_pr__res_high_po w=1 l=306

* lead capacitor across R2, about 0.2 pF, cancels the pole of R1 || R2 with the pair's gates
XCL OUT FB sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire loads
CW1 R2B VSS 2f
CW2 R2C VSS 2f
CW3 R2D VSS 2f
CW4 R2E VSS 2f
CW5 R2F VSS 2f
CW6 R2G VSS 2f
CW7 R2H VSS 2f
CW8 R2I VSS 2f
.ends preamp_feedback

.subckt preamp IN VREF OUT IB VDD VSS
XOTA IN FB OUT IB VDD VSS preamp_ota
XFEEDBACK OUT FB VREF VSS preamp_feedback

* wire load of the feedback tap
CW1 FB VSS 10f
.ends preamp
