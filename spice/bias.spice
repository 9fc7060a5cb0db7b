* beta-multiplier bias

.subckt bias IB_GUARD IB_PRE PD VDD VSS

* PMOS mirror of the core, gm/ID 6.6
XMmirror_a VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmirror_b VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS core, one unit against eight
* The current is near n Vt ln(8) / R, 1.0 uA at tt with 85 kohm of res_high_po.
XMcore_diode VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcore1 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcore2 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcore3 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcore4 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcore5 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcore6 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcore7 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcore8 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdegen RS VSS VSS sky130_fd_pr__res_high_po w=1 l=260

* outputs, one core unit each
XMout_guard IB_GUARD VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout_pre PRE VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamplifier branch off with PD
* The switch sits in the drain, so its small drop never moves the mirror's current.
XMpd_inv_p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpd_inv_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd_pre IB_PRE PDB PRE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* The pull-up chain has its gates on VN, so it conducts fully while the core is off and drops
* to tens of nA once VN rises. XMstart_sense then holds SX low and XMstart_inject turns off.
XMstart_pull1 SX VN S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstart_pull2 S1 VN S2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstart_pull3 S2 VN S3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstart_pull4 S3 VN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstart_inject VP SX VN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstart_sense SX VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
CWvp VP VSS 5f
CWvn VN VSS 10f
CWrs RS VSS 5f
CWsx SX VSS 2f
CWpre PRE VSS 2f
CWpdb PDB VSS 2f

* start-up chain nodes held to VDD
* A zap on the unpowered chip lifts VDD in nanoseconds while VN stays low, so the four channels
* form at once and draw their charge from S1 to S3, which carry about 0.7 fF of junction each.
* S3 then fell 23 V below VDD in the HBM decks, and a copy of the card with its non-quasi-static
* charge turned on still left 4.5 V across the gate oxide. About 8 fF to VDD on each node keeps
* them within 0.35 V of VSS and VDD in every HBM case (design notes, Start-up chain pulled far
* below VSS by a zap).
XCstart1 S1 VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCstart2 S2 VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCstart3 S3 VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends bias
