* preamplifier feedback network

.subckt preamp_feedback OUT FB VREF G0 G1 VDD VSS

* string, forty units from VREF (T0) to OUT (T40)
* Each unit is about 100 kohm (299 ohm of heads and 325 ohm/sq of body at w=1, l=306). The
* gain is forty units over the selected tap's units (4, 8 or 20), whatever the sheet resistance.
* Forty units are four times the gain's minimum so that a tile returns a quarter of the signal
* current into the shared VREF, which holds the array's crosstalk under -70 dB with low resistors.
XRunit1 VREF T1 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit2 T1 T2 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit3 T2 T3 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit4 T3 T4 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit5 T4 T5 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit6 T5 T6 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit7 T6 T7 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit8 T7 T8 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit9 T8 T9 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit10 T9 T10 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit11 T10 T11 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit12 T11 T12 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit13 T12 T13 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit14 T13 T14 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit15 T14 T15 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit16 T15 T16 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit17 T16 T17 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit18 T17 T18 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit19 T18 T19 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit20 T19 T20 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit21 T20 T21 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit22 T21 T22 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit23 T22 T23 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit24 T23 T24 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit25 T24 T25 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit26 T25 T26 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit27 T26 T27 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit28 T27 T28 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit29 T28 T29 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit30 T29 T30 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit31 T30 T31 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit32 T31 T32 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit33 T32 T33 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit34 T33 T34 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit35 T34 T35 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit36 T35 T36 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit37 T36 T37 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit38 T37 T38 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit39 T38 T39 VSS sky130_fd_pr__res_high_po w=1 l=306
XRunit40 T39 OUT VSS sky130_fd_pr__res_high_po w=1 l=306

* decoder, static CMOS
* 00 selects the tap of gain 10, 01 the tap of 5, and 10 or 11 the tap of 2. L = 0.5 um keeps
* each gate's leakage at picoamperes when hot.

* input inverters
XMg0_inv_p G0B G0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg0_inv_n G0B G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1_inv_p G1B G1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg1_inv_n G1B G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enables of gains 10 and 5, two NOR gates sharing the device on G1
* Below the shared device one branch takes G0 and the other G0B, so the shared node always has a
* path to an output. Two separate NOR gates left a node between two off devices at code 10,
* where the dc solver found no operating point at ss and 0 C (design notes).
XMdec_g1_p NG1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMen10_p EN10 G0 NG1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMen10_n1 EN10 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen10_n0 EN10 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen5_p EN5 G0B NG1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMen5_n1 EN5 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen5_n0 EN5 G0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* complements and the enable of gain 2
XMen10_inv_p EN10B EN10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMen10_inv_n EN10B EN10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen5_inv_p EN5B EN5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMen5_inv_n EN5B EN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen2_inv_p EN2 G1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMen2_inv_n EN2 G1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap switches
* Transmission gates into the OTA's inverting input. They carry only its gate current, so their
* resistance sets no gain error. An off gate leaks into a tap of up to 1 Mohm, so the devices are
* L = 1 um rather than the shortest.
XMtap10_n T4 EN10 FB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtap10_p T4 EN10B FB VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtap5_n T8 EN5 FB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtap5_p T8 EN5B FB VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtap2_n T20 EN2 FB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtap2_p T20 G1B FB VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lead capacitors, one across the string above each tap
* Each cancels the pole that its tap's resistance (360 kohm, 640 kohm and 1 Mohm) makes with the
* pair's 1.7 pF, and acts on the loop only through its own tap's gate. A capacitor switched in
* series with its own gate left a node with no DC path while off (design notes). 0.29, 0.51 and
* 0.80 pF give 112.6, 97.1 and 80.5 degrees at worst (ff_hot) by Tian's method, and 1.8 pF at the
* tap of 2, the value that matches the divider, gave less in a one-off Tian deck of the OTA and
* string (signoff sim loop and that deck, 2026-12-24).
XClead10 OUT T4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClead5 OUT T8 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XClead2 OUT T20 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads
CWt1 T1 VSS 2f
CWt2 T2 VSS 2f
CWt3 T3 VSS 2f
CWt4 T4 VSS 2f
CWt5 T5 VSS 2f
CWt6 T6 VSS 2f
CWt7 T7 VSS 2f
CWt8 T8 VSS 2f
CWt9 T9 VSS 2f
CWt10 T10 VSS 2f
CWt11 T11 VSS 2f
CWt12 T12 VSS 2f
CWt13 T13 VSS 2f
CWt14 T14 VSS 2f
CWt15 T15 VSS 2f
CWt16 T16 VSS 2f
CWt17 T17 VSS 2f
CWt18 T18 VSS 2f
CWt19 T19 VSS 2f
CWt20 T20 VSS 2f
CWt21 T21 VSS 2f
CWt22 T22 VSS 2f
CWt23 T23 VSS 2f
CWt24 T24 VSS 2f
CWt25 T25 VSS 2f
CWt26 T26 VSS 2f
CWt27 T27 VSS 2f
CWt28 T28 VSS 2f
CWt29 T29 VSS 2f
CWt30 T30 VSS 2f
CWt31 T31 VSS 2f
CWt32 T32 VSS 2f
CWt33 T33 VSS 2f
CWt34 T34 VSS 2f
CWt35 T35 VSS 2f
CWt36 T36 VSS 2f
CWt37 T37 VSS 2f
CWt38 T38 VSS 2f
CWt39 T39 VSS 2f
CWen EN10 VSS 2f
.ends preamp_feedback
