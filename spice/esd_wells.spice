* deep N-well junctions of the ESD strings

.subckt esd_wells CPL CSL VSS

* one junction a drawn npn cell
* The npn model carries its deep-N-well-to-substrate junction as capacitance only, and Magic
* extracts no ps2dn diode outside the photodiode marker, so the junction sits here. Each takes
* the outline of the cell's N-well ring over its deep N-well (8.62 x 9.62 um and 8.62 x 8.62 um),
* area in um2 and perim in um as a one-point .op confirms against the card's 1e12 factors.
XDpri_lo1 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo2 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo3 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo4 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo5 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo6 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo7 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo8 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo9 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo10 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo11 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo12 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo13 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo14 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo15 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo16 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo17 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo18 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo19 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo20 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo21 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo22 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo23 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo24 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo25 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo26 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo27 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo28 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo29 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo30 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo31 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo32 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo33 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo34 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo35 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo36 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo37 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo38 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo39 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDpri_lo40 VSS CPL sky130_fd_pr__model__parasitic__diode_ps2dn area=82.9244 perim=36.48
XDsec_lo1 VSS CSL sky130_fd_pr__model__parasitic__diode_ps2dn area=74.3044 perim=34.48
XDsec_lo2 VSS CSL sky130_fd_pr__model__parasitic__diode_ps2dn area=74.3044 perim=34.48
XDsec_lo3 VSS CSL sky130_fd_pr__model__parasitic__diode_ps2dn area=74.3044 perim=34.48
XDsec_lo4 VSS CSL sky130_fd_pr__model__parasitic__diode_ps2dn area=74.3044 perim=34.48
.ends esd_wells
