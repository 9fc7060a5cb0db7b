phalanxpad loop gains
.include electrode.inc
.include blocks.inc
.include ../spice/esd_wells.spice
.include ../spice/phalanxpad.spice

* guard buffer with its loop broken at the OTA's inverting input
.subckt guard_buffer IN GUARD IB VDD VSS
XOta IN INN GUARD IB VDD VSS guard_ota
Vinject INN GUARD dc 0 ac 0
.ends guard_buffer

* preamplifier with its loop broken at the OTA's inverting input
.subckt preamp IN VREF OUT IB G0 G1 PD VDD VSS
XOta IN INN OUT IB PD VDD VSS preamp_ota
Vinject INN FB dc 0 ac 0
XFeedback OUT FB VREF G0 G1 VDD VSS preamp_feedback
CWfb FB VSS 10f
.ends preamp

* supply and buffered reference
vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vref_source ref_source 0 dc 0.5
rref ref_source vref 100

* channel into the guard pad load
xelectrode el pad electrode
xchip pad gpad vref out 0 0 0 vdd 0 phalanxpad
cgpad gpad 0 20p
cout out 0 10p

* channel with the guard pad left open
xelectrode_open el pad_open electrode
xopen pad_open gpad_open vref out_open 0 0 0 vdd 0 phalanxpad
cout_open out_open 0 10p

.ac dec 40 1 1g

.control
* run the guard loops, then the preamp loop, so that no injection reaches the other loop
alter @v.xchip.xguard.vinject[acmag]=1
alter @v.xopen.xguard.vinject[acmag]=1
run
alter @v.xchip.xguard.vinject[acmag]=0
alter @v.xopen.xguard.vinject[acmag]=0
alter @v.xchip.xpreamp.vinject[acmag]=1
run

* return ratio T = -v(driving side) / v(gate side) at each break
let loop_guard = -ac1.v(xchip.guard) / ac1.v(xchip.xguard.inn)
let loop_open = -ac1.v(xopen.guard) / ac1.v(xopen.xguard.inn)
let loop_preamp = -ac2.v(xchip.xpreamp.fb) / ac2.v(xchip.xpreamp.inn)
let mag_guard = db(loop_guard)
let mag_open = db(loop_open)
let mag_preamp = db(loop_preamp)
let phase_guard = 180 / pi * cph(loop_guard)
let phase_open = 180 / pi * cph(loop_open)
let phase_preamp = 180 / pi * cph(loop_preamp)

meas ac dc_gain_guard_db find mag_guard at=1
meas ac dc_gain_preamp_db find mag_preamp at=1
meas ac ugf_guard_hz when mag_guard=0 fall=1
meas ac ugf_open_hz when mag_open=0 fall=1
meas ac ugf_preamp_hz when mag_preamp=0 fall=1
meas ac phase_at_ugf_guard find phase_guard at=ugf_guard_hz
meas ac phase_at_ugf_open find phase_open at=ugf_open_hz
meas ac phase_at_ugf_preamp find phase_preamp at=ugf_preamp_hz

let pm_guard_deg = 180 + phase_at_ugf_guard
let pm_guard_open_deg = 180 + phase_at_ugf_open
let pm_preamp_deg = 180 + phase_at_ugf_preamp
print pm_guard_deg pm_guard_open_deg pm_preamp_deg

* write both guard loops and the preamp loop against frequency
set wr_singlescale
set wr_vecnames
wrdata loop.txt mag_guard phase_guard mag_open phase_open mag_preamp phase_preamp
.endc
