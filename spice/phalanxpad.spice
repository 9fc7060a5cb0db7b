* phalanxpad channel

* rail resistance scale, 1 for the floorplan below
.param rail_scale=1

.subckt phalanxpad PAD GPAD VREF OUT G0 G1 PD VDD VSS
XEsd PAD IN GUARD GPAD CPL CSL VDD_ESD VSS_ESD esd_strings
XWells CPL CSL VSS_ESD esd_wells
XGuard IN GUARD IB_GUARD VDD_CORE VSS_CORE guard_buffer
XPreamp IN VREF OUT IB_PRE G0 G1 PD VDD_CORE VSS_CORE preamp
XBias IB_GUARD IB_PRE PD VDD_CORE VSS_CORE bias
XClamp VDD VSS rail_clamp

* tile floorplan
* The tile is 260 um wide along the array, with y measured from the pad ring. The strings
* (178 x 301 um) sit at x 0 to 178 with their PAD end on the pad ring. Their own rail column
* (13.3 um, VDD on met3 and met4, VSS on met1 and met2) runs up their right edge, and the PAD
* strings join it at y 6 to 92, the GPAD strings at y 201 to 287. The clamp (70 x 100 um) sits
* beside the column at x 186 to 256, y 6 to 106, bridged to it across an 8 um gap. The array's
* VDD and VSS rails run along the pad ring and join the clamp's straps, so VDD and VSS enter
* the tile at the clamp and the ports are its nodes. Above the clamp, a 70 um strap of met4
* (VDD) and one of met5 (VSS) join the column where the GPAD strings do. The core lies beyond
* the strings, y 310 to 450, fed from the clamp by its own 20 um met3 straps.

* strings to clamp
* Each value is the run from the GPAD strings, the longer one, at the PDK's nominal 0.047 ohm/sq
* for met3 and met4, 0.125 for met1 and met2 and 0.0285 for met5. VDD runs 114 um: 1.63 sq of
* met4 strap (0.077 ohm) beside 8.6 sq of the column's met3 and met4 (0.201 ohm). VSS runs
* 162 um: 2.31 sq of met5 strap (0.066 ohm) beside 12.2 sq of the column's met1 and met2
* (0.761 ohm). The PAD strings' bridges are 0.005 ohm (VDD) and 0.014 ohm (VSS), and via arrays
* of hundreds of cuts add milliohms, which are not counted.
* The straps are needed. On the column alone (0.20 and 0.76 ohm) hbm_oxide read 4.74 V, and
* with them 3.87 V. Up to rail_scale = 2.6 (0.14 and 0.16 ohm) it stays within 4.0 V, 3.994 V
* there and 4.002 V at 2.7, set by PAD negative against VDD at the preamplifier's input device,
* gate to bulk (signoff sim hbm at tt, 2026-12-24).
RWvdd_esd VDD VDD_ESD {0.055 * rail_scale}
RWvss_esd VSS VSS_ESD {0.061 * rail_scale}

* clamp to core
* 250 um of 20 um met3 is 12.5 sq, 0.59 ohm, and the core's 25 uA drops 15 uV across it. A zap
* sends no current this way: 0.3 ohm here moved no HBM case's oxide figure by more than 1 mV
* (signoff sim hbm at tt, 2026-12-24).
RWvdd_core VDD VDD_CORE {0.59 * rail_scale}
RWvss_core VSS VSS_CORE {0.59 * rail_scale}

* wire loads of the top-level nets
CWin IN VSS_CORE 20f
CWguard GUARD VSS_CORE 50f
CWib_guard IB_GUARD VSS_CORE 10f
CWib_pre IB_PRE VSS_CORE 10f
.ends phalanxpad
