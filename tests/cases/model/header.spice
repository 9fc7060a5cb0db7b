* corner header stand-in
.param vdd=1.8
.temp 27
* the kit junction that esd_wells instances, which the real header includes
.subckt sky130_fd_pr__model__parasitic__diode_ps2dn a c area=1 perim=1
r1 a c 1g
.ends sky130_fd_pr__model__parasitic__diode_ps2dn
