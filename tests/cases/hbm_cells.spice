* strings and guard OTA, a few devices of each kind, for the HBM measurement tests
.subckt esd_strings PAD IN GUARD GPAD CPL CSL VDD VSS
X0 VSS cpu PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
X1 PAD IN VSS sky130_fd_pr__res_high_po_5p73 l=7.54
X2 VSS CPL sky130_fd_pr__diode_pw2nd_05v5 perim=24
+ area=20
Cw0 PAD VSS 1e-15
.ends
.subckt guard_ota INP INN OUT IB VDD VSS
X3 OUT INN tail tail sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=8
X4 OUT OUT OUT tail sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.29 as=0 ps=0 w=12 l=2
.ends
