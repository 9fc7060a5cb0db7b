phalanxpad loop gains
.include electrode.inc
.include supply.inc

* channel with the guard loop open at the guard OTA's inverting input
.subckt channel_guard_open PAD GPAD VREF OUT GUARD INN VDD VSS
xesd PAD IN GUARD GPAD VDD VSS esd_strings
xota IN INN GUARD IB_GUARD VDD VSS guard_ota
xpreamp IN VREF OUT IB_PRE VDD VSS preamp
xbias IB_GUARD IB_PRE VDD VSS bias
cwire_in IN VSS 20f
cwire_guard GUARD VSS 50f
.ends channel_guard_open

* channel with the preamp loop open at the preamp OTA's inverting input
.subckt channel_preamp_open PAD GPAD VREF OUT FB INN VDD VSS
xesd PAD IN GUARD GPAD VDD VSS esd_strings
xguard IN GUARD IB_GUARD VDD VSS guard_buffer
xota IN INN OUT IB_PRE VDD VSS preamp_ota
xfeedback OUT FB VREF VSS preamp_feedback
xbias IB_GUARD IB_PRE VDD VSS bias
cwire_in IN VSS 20f
cwire_guard GUARD VSS 50f
.ends channel_preamp_open

* guard loop into the guard pad load
xelectrode_guard el pad_guard electrode
xguard_open pad_guard gpad_guard vref out_guard guard_guard inn_guard vdd 0 channel_guard_open
vinject_guard inn_guard guard_guard dc 0 ac 1
cgpad_guard gpad_guard 0 20p
cout_guard out_guard 0 10p

* guard loop with the guard pad left open
xelectrode_open el pad_open electrode
xguard_nopad pad_open gpad_open vref out_open guard_open inn_open vdd 0 channel_guard_open
vinject_open inn_open guard_open dc 0 ac 1
cout_open out_open 0 10p

* preamp loop at a closed-loop gain of 10
xelectrode_preamp el pad_preamp electrode
xpreamp_open pad_preamp gpad_preamp vref out_preamp fb_preamp inn_preamp vdd 0 channel_preamp_open
vinject_preamp inn_preamp fb_preamp dc 0 ac 1
cgpad_preamp gpad_preamp 0 20p
cout_preamp out_preamp 0 10p

.ac dec 40 1 1g

.control
run

* return ratio T = -v(driving side) / v(gate side) at each break
let loop_guard = -v(guard_guard) / v(inn_guard)
let loop_open = -v(guard_open) / v(inn_open)
let loop_preamp = -v(fb_preamp) / v(inn_preamp)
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
.endc
