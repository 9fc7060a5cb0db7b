* preamplifier OTA

.subckt preamp_ota INP INN OUT IB PD VDD VSS

* bias diode
* Strong inversion (gm/ID 6.5 at 1 uA) so that its copies in the tail and load match.
XMbias IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first-stage tail, six units
XMtail1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail4 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail5 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail6 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, fingers ABBA BAAB
* 50 um2 a finger sets the flicker noise (gm/ID 13.4 at 3 uA a side). The N-well sits on VDD, not
* on TAIL, so that body effect lifts Vsg by about 0.15 V: at a gain of 2 with the pad at 0.3 V,
* fs and 85 C, the pair keeps 0.24 V of Vsd over the second stage's Vgs where it had 0.10 V. A
* longer pair of the same area would do the same at L = 16 um but raised the noise at ff and
* 85 C from 6.98 to 11.2 uVrms (design notes).
XMinp1 D2 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMinn1 D1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMinn2 D1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMinp2 D2 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMinn3 D1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMinp3 D2 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMinp4 D2 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMinn4 D1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58

* mirror load
* lvt for headroom at fs and 85 C. The mirror is the largest flicker source of the preamplifier,
* about 3.5 uVrms at the input against 1.7 uVrms from the pair at ff_hot, 0.5 to 100 Hz.
XMdiode1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMout1 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMout2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMdiode2 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second stage, 10 uA
* Wide (gm/ID 15.2) so that OUT can reach 0.2 V in saturation.
XMstage1 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMstage2 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* second-stage load, ten units
XMload1 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload2 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload3 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload4 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload5 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload6 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload7 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload8 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload9 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload10 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
* PD high pulls the bias gate to VDD, which turns off the tail and the second-stage load, and
* pulls the second stage's gate to VSS, so that OUT is left to the feedback string. TAIL and D1
* are pulled to VSS as well, so that no node of the OTA is held by leakage alone. Left to
* leakage they made the powered-down operating point a gmin-stepping solution from which the
* wake transient stopped at tens of nanoseconds (design notes).
XMpd_inv_p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpd_inv_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd_bias IB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd_stage D2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd_mirror D1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd_tail TAIL PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Miller compensation
* About 7.2 pF, four times the capacitance that a gain of 10 alone needs, because the feedback
* factor at a gain of 2 is five times larger. The nulling resistor, about 25 kohm, is some four
* times 1/gm of the second stage, which puts a left-half-plane zero near 1 MHz and adds about
* 20 degrees at the gain of 2's crossover.
XCmiller D2 MILLER sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XRnull MILLER OUT VSS sky130_fd_pr__res_high_po w=1 l=75

* wire loads
CWtail TAIL VSS 10f
CWd1 D1 VSS 5f
CWd2 D2 VSS 5f
CWib IB VSS 5f
CWmiller MILLER VSS 2f
CWpdb PDB VSS 2f
.ends preamp_ota
