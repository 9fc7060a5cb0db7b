* plain double-diode pad

.subckt plain_pad PAD IN VDD VSS

* primary P+/N-well diodes to VDD
* The same cells and count as the guarded pad-side pnp.
XQpri_up1 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up2 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up3 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up4 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up5 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up6 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up7 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up8 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up9 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up10 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up11 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up12 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up13 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up14 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up15 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up16 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up17 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up18 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up19 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up20 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68

* primary N+/P-well diodes from VSS
* One a guarded npn cell, each its 1 x 2 um emitter, with rs_int=0 as in the guarded strings.
XDpri_lo1 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2 perim=6 rs_int=0
XDpri_lo2 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2 perim=6 rs_int=0
XDpri_lo3 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2 perim=6 rs_int=0
XDpri_lo4 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2 perim=6 rs_int=0

* series resistor, as in the guarded pad
XRseries PAD IN VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* secondary diodes
XQsec_up1 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up2 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up3 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up4 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XDsec_lo1 VSS IN sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 rs_int=0

.ends plain_pad
