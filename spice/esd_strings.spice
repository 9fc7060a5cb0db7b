* guarded ESD strings

.subckt esd_strings PAD IN GUARD GPAD VDD VSS

* primary upper pad-side pnp, base on the guarded centre
* W0p68L0p68 cells because the flicker noise of the base current, which
* includes the N-well-to-substrate leakage, lands across the emitter-base
* junction on the pad (0.43 uVrms a cell at 85 C by .noise, 44 uVrms for a
* W3p40L3p40 cell)
Xpri_up1 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up2 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up3 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up4 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up5 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up6 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up7 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up8 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up9 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up10 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up11 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up12 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up13 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up14 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up15 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up16 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up17 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up18 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up19 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
Xpri_up20 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68

* primary upper outer pnp to VDD
* one cell is enough because the pad-side pnp sends all but 1/(1+beta)
* of a positive zap into the substrate
Xpri_up_outer VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40

* primary lower pad-side npn, base and collector on the centre
* 8 um2 of emitter, close to the 9.2 um2 of the pnp emitters, because every
* negative zap passes this junction
Xpri_lo1 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
Xpri_lo2 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
Xpri_lo3 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
Xpri_lo4 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00

* deep N-well to substrate of each npn cell
* The npn model carries this junction as capacitance only, so its leakage is
* added here and its capacitance is counted twice (about 30 fF a cell on the
* guard). Area is in um2 and perim in um, as an .op at a known area shows
* despite the card's 1e12 factors. Both are the drawn 7.82 x 8.82 um deep N-well.
Xpri_lo_dnw1 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=68.97 perim=33.28
Xpri_lo_dnw2 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=68.97 perim=33.28
Xpri_lo_dnw3 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=68.97 perim=33.28
Xpri_lo_dnw4 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=68.97 perim=33.28

* primary lower outer diode from VSS
* 50 um2 because the npn cells hand the whole negative zap to the centre
* rs_int=0 removes the kit's 1e-11 ohm series resistance, whose internal
* node hides the junction current in rounding whenever the anode is not at 0 V
Xpri_lo_outer VSS CPL sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=30 rs_int=0

* series resistor to the secondary
* 2.85 um wide for pulse current, l from 115 ohm of heads plus 385 ohm of
* body (499.7 ohm at 27 C by .op)
Xrs PAD IN VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* secondary upper string, behind Rs
Xsec_up1 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
Xsec_up2 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
Xsec_up3 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
Xsec_up4 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
Xsec_up_outer VSS VDD CSU sky130_fd_pr__pnp_05v5_W0p68L0p68

* secondary lower string
Xsec_lo1 CSL CSL IN VSS sky130_fd_pr__npn_05v5_W1p00L1p00
* deep N-well of the 7.82 x 7.82 um cell
Xsec_lo_dnw1 VSS CSL sky130_fd_pr__model__parasitic__diode_ps2dn area=61.15 perim=31.28
Xsec_lo_outer VSS CSL sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8 rs_int=0

* guard feeds to the centres
Xguard_pri_up GUARD CPU VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
Xguard_pri_lo GUARD CPL VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
Xguard_sec_up GUARD CSU VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
Xguard_sec_lo GUARD CSL VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* guard pad and its double diode
* the pnp stands for the P+/N-well diode so that its N-well-to-substrate junction is modelled
Xgpad_res GUARD GPAD VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
Xgpad_up1 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
Xgpad_up2 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
Xgpad_lo VSS GPAD sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20 rs_int=0

* wire loads of the centres
cwire_cpu CPU VSS 10f
cwire_cpl CPL VSS 10f
cwire_csu CSU VSS 5f
cwire_csl CSL VSS 5f

.ends esd_strings
