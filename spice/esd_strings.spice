* guarded ESD strings

.subckt esd_strings PAD IN GUARD GPAD CPL CSL VDD VSS

* primary upper pad-side pnp, 140 cells
* W0p68L0p68 cells, because the base-current flicker noise, which includes the N-well leakage,
* lands across the junction on the pad (0.43 uVrms a cell at 85 C, 44 uVrms for a W3p40L3p40).
* The card puts a cell's emitter 5.7 V above its base at 10 mA, so the zap is spread over many
* cells, and the noise row at ff_hot and fs_hot bounds their count.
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
XQpri_up21 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up22 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up23 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up24 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up25 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up26 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up27 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up28 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up29 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up30 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up31 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up32 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up33 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up34 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up35 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up36 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up37 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up38 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up39 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up40 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up41 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up42 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up43 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up44 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up45 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up46 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up47 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up48 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up49 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up50 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up51 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up52 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up53 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up54 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up55 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up56 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up57 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up58 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up59 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up60 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up61 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up62 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up63 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up64 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up65 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up66 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up67 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up68 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up69 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up70 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up71 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up72 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up73 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up74 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up75 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up76 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up77 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up78 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up79 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up80 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up81 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up82 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up83 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up84 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up85 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up86 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up87 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up88 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up89 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up90 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up91 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up92 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up93 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up94 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up95 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up96 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up97 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up98 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up99 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up100 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up101 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up102 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up103 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up104 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up105 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up106 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up107 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up108 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up109 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up110 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up111 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up112 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up113 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up114 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up115 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up116 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up117 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up118 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up119 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up120 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up121 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up122 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up123 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up124 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up125 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up126 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up127 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up128 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up129 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up130 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up131 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up132 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up133 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up134 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up135 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up136 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up137 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up138 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up139 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68
XQpri_up140 VSS CPU PAD sky130_fd_pr__pnp_05v5_W0p68L0p68

* primary upper outer pnp, 24 cells, emitter on the centre and base on VDD
* Above the pad-side cells' 33 uA ikf the card's beta collapses, so a positive zap leaves them
* mostly through their bases into CPU and these cells carry it on to VDD (re 5.38 ohm and rb
* 73.3 ohm a cell). They stand for a drawn pd2nw, because the extracted pd2nw keeps the kit's
* series resistance of about 1e-11 ohm, which puts the channel's operating point off by
* millivolts or onto a false solution.
XQpri_up_outer1 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer2 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer3 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer4 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer5 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer6 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer7 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer8 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer9 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer10 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer11 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer12 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer13 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer14 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer15 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer16 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer17 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer18 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer19 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer20 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer21 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer22 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer23 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQpri_up_outer24 VSS VDD CPU sky130_fd_pr__pnp_05v5_W3p40L3p40

* primary lower pad-side npn, 40 cells, base and collector on the centre
* The collector (deep N-well) sits on the base, so the junction between them is never biased
* and the cells carry no transport current at zero offset. The deep N-well's junction to the
* substrate is in esd_wells. The cells stand for N+ in an isolated p-well, because the drawn
* pw2nd card conducts about 60 times the npn emitter's current per junction at 85 C. 40 cells
* keep the strings near 0.4 pA at the 10 mV tracking limit.
XQpri_lo1 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo2 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo3 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo4 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo5 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo6 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo7 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo8 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo9 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo10 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo11 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo12 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo13 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo14 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo15 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo16 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo17 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo18 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo19 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo20 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo21 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo22 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo23 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo24 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo25 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo26 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo27 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo28 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo29 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo30 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo31 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo32 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo33 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo34 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo35 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo36 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo37 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo38 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo39 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00
XQpri_lo40 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00

* primary lower outer diode
* 7 fingers of 2 x 10 um, because every negative zap passes here. rs_int=0 removes the kit's
* 1e-11 ohm series resistance, whose internal node loses the junction current in rounding
* whenever the anode is off 0 V.
XDpri_lo_outer VSS CPL sky130_fd_pr__diode_pw2nd_05v5 area=140 perim=168 rs_int=0

* series resistor
* 5.73 um wide for pulse current, 7.54 um long for 499.8 ohm at 27 C.
XRseries PAD IN VSS sky130_fd_pr__res_high_po w=5.73 l=7.54

* secondary upper pad-side pnp, 30 cells
XQsec_up1 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up2 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up3 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up4 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up5 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up6 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up7 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up8 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up9 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up10 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up11 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up12 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up13 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up14 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up15 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up16 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up17 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up18 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up19 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up20 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up21 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up22 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up23 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up24 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up25 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up26 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up27 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up28 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up29 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQsec_up30 VSS CSU IN sky130_fd_pr__pnp_05v5_W0p68L0p68

* secondary upper outer pnp, 4 cells, because Rs limits the secondary's current
XQsec_up_outer1 VSS VDD CSU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQsec_up_outer2 VSS VDD CSU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQsec_up_outer3 VSS VDD CSU sky130_fd_pr__pnp_05v5_W3p40L3p40
XQsec_up_outer4 VSS VDD CSU sky130_fd_pr__pnp_05v5_W3p40L3p40

* secondary lower string, 4 npn cells
* A negative zap against VDD pulls IN through these cells and the clamp, and one cell left
* VDD 4.6 V above IN at 2 kV.
XQsec_lo1 CSL CSL IN VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQsec_lo2 CSL CSL IN VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQsec_lo3 CSL CSL IN VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQsec_lo4 CSL CSL IN VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XDsec_lo_outer VSS CSL sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=24 rs_int=0

* guard feeds to the centres
XRguard_pri_up GUARD CPU VSS sky130_fd_pr__res_high_po w=5.73 l=7.54
XRguard_pri_lo GUARD CPL VSS sky130_fd_pr__res_high_po w=5.73 l=7.54
XRguard_sec_up GUARD CSU VSS sky130_fd_pr__res_high_po w=5.73 l=7.54
XRguard_sec_lo GUARD CSL VSS sky130_fd_pr__res_high_po w=5.73 l=7.54

* guard pad and its double diode
* A zap on GPAD passes here whole: 24 W3p40L3p40 cells to VDD, as in the primary, and a pw2nd
* of 7 fingers of 2 x 6 um from VSS.
XRgpad GUARD GPAD VSS sky130_fd_pr__res_high_po w=5.73 l=7.54
XQgpad_up1 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up2 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up3 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up4 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up5 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up6 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up7 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up8 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up9 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up10 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up11 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up12 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up13 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up14 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up15 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up16 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up17 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up18 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up19 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up20 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up21 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up22 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up23 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgpad_up24 VSS VDD GPAD sky130_fd_pr__pnp_05v5_W3p40L3p40
XDgpad_lo VSS GPAD sky130_fd_pr__diode_pw2nd_05v5 area=84 perim=112 rs_int=0
.ends esd_strings
