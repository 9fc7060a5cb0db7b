* run deck for the HBM stress tests, as the sign-off writes it
.include /pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include hbm_cells.spice
.subckt junction a c area=1 perim=1
Dj a c junction_diode area={area} pj = {perim}
.model junction_diode d level=3 cj=1e-3 fc=0.1
.ends junction
.subckt wells CPL VSS
XD1 VSS CPL junction area=80 perim=36
.ends wells
.subckt chip PAD VDD VSS
XStrings PAD IN CPL VDD VSS strings
XAmp IN VDD VSS amp
XWells CPL VSS wells
CWin IN VSS 20f
.ends chip
.param case=0
vsource sense zap dc 0
rzap zap pad 0.01
vreference vss 0 dc 0
xchip pad vdd vss chip
.tran 0.1n 300n 0 0.2n uic
.control
set cases = ( one two )
run
write hbm_one.raw
.endc
.end
