* plain double-diode pad

.subckt plain_pad PAD IN VDD VSS

* primary P+/N-well diodes to VDD
* same cells and count as the guarded pad-side pnps
Xpri_up1 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up2 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up3 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up4 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up5 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up6 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up7 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up8 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up9 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up10 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up11 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up12 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up13 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up14 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up15 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up16 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up17 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up18 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up19 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up20 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68

* primary N+/P-well diodes from VSS
* one per guarded npn cell, each the 1 x 2 um emitter (area um2, perim um)
* rs_int=0 removes the kit's 1e-11 ohm series resistance, whose internal
* node hides the junction current in rounding whenever the anode is not at 0 V
Xpri_lo1 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2 perim=6 rs_int=0
Xpri_lo2 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2 perim=6 rs_int=0
Xpri_lo3 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2 perim=6 rs_int=0
Xpri_lo4 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2 perim=6 rs_int=0

* series resistor, as in the guarded pad
Xrs PAD IN VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* secondary diodes
Xsec_up1 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
Xsec_up2 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
Xsec_up3 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
Xsec_up4 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
Xsec_lo1 VSS IN sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 rs_int=0

.ends plain_pad
