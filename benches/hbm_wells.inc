* deep N-well junctions for the HBM decks

* esd_wells on a copy of the kit's ps2dn card, fc = 0.1
* A zap that pulls the centres below VSS (VDD or GPAD negative) forward-biases these junctions.
* Their charge turns linear at fc x pb, and in the ngspice source read for this the forward
* branch of the sidewall charge starts from the bottom junction's constant. The card's mj and
* mjsw differ, so at the kit's fc of 0.5 the charge steps by 0.028 V times the sidewall
* capacitance at 0.27 V of forward bias, and the transient stops there with a time step too
* small. At fc = 0.1 the step is 0.0008 V times that capacitance. The copy differs from the
* kit's card in fc alone, and the junctions, their sizes and their nodes are those of
* spice/esd_wells.spice. On the cases that finish with either card, no stress figure moved by
* more than 0.22 % (the oxide figure of PAD negative against GPAD), and none of the other cases
* by more than 0.001 % (signoff sim of the hbm and hbm_rails decks and of copies with the kit's
* cards, tt, 2026-12-23, in the design notes under Deep N-well card in the HBM decks).
.subckt esd_wells CPL CSL VSS
XDpri_lo1 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo2 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo3 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo4 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo5 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo6 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo7 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo8 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo9 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo10 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo11 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo12 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo13 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo14 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo15 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo16 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo17 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo18 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo19 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo20 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo21 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo22 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo23 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo24 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo25 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo26 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo27 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo28 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo29 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo30 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo31 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo32 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo33 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo34 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo35 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo36 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo37 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo38 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo39 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDpri_lo40 VSS CPL ps2dn_fc area=82.9244 perim=36.48
XDsec_lo1 VSS CSL ps2dn_fc area=74.3044 perim=34.48
XDsec_lo2 VSS CSL ps2dn_fc area=74.3044 perim=34.48
XDsec_lo3 VSS CSL ps2dn_fc area=74.3044 perim=34.48
XDsec_lo4 VSS CSL ps2dn_fc area=74.3044 perim=34.48
.ends esd_wells

.subckt ps2dn_fc a c area=1 perim=1
Dps2dn a c ps2dn_fc_diode area={area} pj={perim}
.model ps2dn_fc_diode d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348 cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024
+ php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 rs={900*1e-12} ik={2.08e-009/1e-12} ikr={0/1e-12}
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=1.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0 lm=0 lp=0 wm=0 wp=0 xm=0
+ xoi=10000 xom=10000 xp=0 xw=0
+ fc=0.1
.ends ps2dn_fc
