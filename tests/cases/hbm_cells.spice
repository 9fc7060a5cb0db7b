* leaf cells for the HBM stress tests, a device of each kind
.subckt strings PAD IN CPL VDD VSS
X1 VSS cpu PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
X2 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
X3 VSS CPL sky130_fd_pr__diode_pw2nd_05v5 perim=24
+ area=20
X4 PAD IN VSS sky130_fd_pr__res_high_po_5p73 l=7.54
C1 PAD VSS 1e-15
.ends
.subckt amp IN VDD VSS
XMn out IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp out bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0 pd=4.58 ps=0
XC1 out VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
