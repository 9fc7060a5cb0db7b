* guarded ESD strings

.subckt esd_strings PAD IN GUARD GPAD CPL CSL VDD VSS

* primary upper pad-side pnp
* W0p68L0p68 cells, because the base-current flicker noise, which includes the N-well leakage,
* lands across the junction on the pad (0.43 uVrms a cell at 85 C, 44 uVrms for a W3p40L3p40).
XQpri_up1 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up2 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up3 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up4 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up5 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up6 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up7 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up8 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up9 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up10 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up11 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up12 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up13 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up14 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up15 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up16 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up17 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up18 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up19 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up20 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68

* primary upper outer pnp
* One cell, because the pad-side pnp sends all but 1/(1 + beta) of a positive zap to the substrate.
XQpri_up_outer VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40

* primary lower pad-side npn, base and collector on the centre
* 8 um2 of emitter, close to the pnp emitters' 9.2 um2, because every negative zap passes here.
XQpri_lo1 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo2 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo3 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo4 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00

* primary lower outer diode
* 50 um2, because the npn cells hand the whole negative zap to the centre. rs_int=0 removes the
* kit's 1e-11 ohm series resistance, whose internal node loses the junction current in rounding
* whenever the anode is off 0 V.
XDpri_lo_outer VSS CPL sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=30 rs_int=0

* series resistor
* 2.85 um wide for pulse current, 115 ohm of heads and 385 ohm of body (499.7 ohm at 27 C).
XRseries PAD IN VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* secondary upper string
XQsec_up1 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up2 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up3 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up4 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up_outer VSS VDD CSU sky130_fd_pr__pnp_05v5_W0p68L0p68

* secondary lower string
XQsec_lo1 CSL CSL IN VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XDsec_lo_outer VSS CSL sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8 rs_int=0

* guard feeds to the centres
XRguard_pri_up GUARD CPU VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRguard_pri_lo GUARD CPL VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRguard_sec_up GUARD CSU VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRguard_sec_lo GUARD CSL VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* guard pad and its double diode
* The pnp stands for the P+/N-well diode so that its N-well-to-substrate junction is modelled.
XRgpad GUARD GPAD VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XQgpad_up1 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up2 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XDgpad_lo VSS GPAD sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20 rs_int=0
.ends esd_strings
