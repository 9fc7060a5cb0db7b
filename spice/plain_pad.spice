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
XQpri_up21 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up22 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up23 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up24 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up25 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up26 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up27 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up28 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up29 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up30 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up31 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up32 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up33 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up34 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up35 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up36 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up37 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up38 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up39 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up40 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up41 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up42 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up43 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up44 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up45 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up46 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up47 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up48 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up49 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up50 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up51 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up52 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up53 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up54 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up55 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up56 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up57 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up58 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up59 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up60 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up61 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up62 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up63 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up64 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up65 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up66 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up67 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up68 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up69 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up70 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up71 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up72 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up73 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up74 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up75 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up76 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up77 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up78 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up79 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up80 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up81 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up82 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up83 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up84 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up85 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up86 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up87 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up88 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up89 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up90 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up91 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up92 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up93 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up94 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up95 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up96 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up97 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up98 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up99 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up100 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up101 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up102 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up103 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up104 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up105 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up106 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up107 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up108 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up109 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up110 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up111 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up112 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up113 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up114 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up115 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up116 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up117 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up118 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up119 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up120 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up121 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up122 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up123 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up124 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up125 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up126 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up127 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up128 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up129 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up130 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up131 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up132 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up133 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up134 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up135 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up136 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up137 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up138 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up139 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up140 VSS VDD PAD sky130_fd_pr__pnp_05v5_W0p68L0p68

* primary N+/P-well diode from VSS
* The 40 emitters of the guarded pad-side npn cells, 1 x 2 um each, with rs_int=0 as in the
* guarded strings.
XDpri_lo VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=80 perim=240 rs_int=0

* series resistor, as in the guarded pad
XRseries PAD IN VSS sky130_fd_pr__res_high_po w=5.73 l=7.54

* secondary diodes
* The guarded secondary's 30 pnp cells, and the 1 x 1 um emitters of its 4 npn cells.
XQsec_up1 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up2 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up3 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up4 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up5 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up6 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up7 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up8 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up9 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up10 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up11 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up12 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up13 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up14 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up15 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up16 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up17 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up18 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up19 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up20 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up21 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up22 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up23 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up24 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up25 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up26 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up27 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up28 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up29 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up30 VSS VDD IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XDsec_lo1 VSS IN sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=16 rs_int=0

.ends plain_pad
