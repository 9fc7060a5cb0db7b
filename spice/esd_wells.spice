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
XDsec_lo1 VSS CSL sky130_fd_pr__model__parasitic__diode_ps2dn area=74.3044 perim=34.48
.ends esd_wells
