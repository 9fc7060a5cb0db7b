phalanxpad loop gains
.include electrode_model.inc
.include blocks.inc
.include ../spice/esd_wells.spice
.include ../spice/phalanxpad.spice

* guard buffer with its loop broken at the OTA's inverting input
.subckt guard_buffer IN GUARD IB VDD VSS
XOta IN INN GUARD IB VDD VSS guard_ota
Vinject INN GUARD dc 0 ac 0
Iinject VSS GUARD dc 0 ac 0
.ends guard_buffer

* preamplifier with its loop broken at the OTA's inverting input
.subckt preamp IN VREF OUT IB G0 G1 PD VDD VSS
XOta IN INN OUT IB PD VDD VSS preamp_ota
Vinject INN FB dc 0 ac 0
Iinject VSS FB dc 0 ac 0
XFeedback OUT FB VREF G0 G1 VDD VSS preamp_feedback
CWfb FB VSS 10f
.ends preamp

* one channel, its loops taken in turn
* A deck with a channel for each loop failed gmin and source stepping at gain code 2 (tt, signoff
* sim, 2026-12-24), and the state that ngspice's transient fallback then left was not the
* channel's operating point.
.include fixture.inc

.ac dec 40 1 1g

.control
set num_threads=1

* fail on an operating point that only ngspice's transient fallback finds
* The fallback returns the state 10 us after start-up, far from the settled electrode and pad.
optran 1 1 1 0 10u 0

* inject voltage, then current, at the guard's break
alter @v.xchip.xguard.vinject[acmag]=1
run
alter @v.xchip.xguard.vinject[acmag]=0
alter @i.xchip.xguard.iinject[acmag]=1
run
alter @i.xchip.xguard.iinject[acmag]=0

* the same with the guard pad left open
alter cgpad 1e-30
alter @v.xchip.xguard.vinject[acmag]=1
run
alter @v.xchip.xguard.vinject[acmag]=0
alter @i.xchip.xguard.iinject[acmag]=1
run
alter @i.xchip.xguard.iinject[acmag]=0
alter cgpad 20p

* inject voltage, then current, at the preamplifier's break
alter @v.xchip.xpreamp.vinject[acmag]=1
run
alter @v.xchip.xpreamp.vinject[acmag]=0
alter @i.xchip.xpreamp.iinject[acmag]=1
run

* voltage and current ratios at each break
* i(vinject) flows from INN through the source into the network side, where the current is injected.
let tv_guard = -ac1.v(xchip.guard) / ac1.v(xchip.xguard.inn)
let iv_guard = ac2.i(v.xchip.xguard.vinject)
let tv_open = -ac3.v(xchip.guard) / ac3.v(xchip.xguard.inn)
let iv_open = ac4.i(v.xchip.xguard.vinject)
let tv_preamp = -ac5.v(xchip.xpreamp.fb) / ac5.v(xchip.xpreamp.inn)
let iv_preamp = ac6.i(v.xchip.xpreamp.vinject)
let ti_guard = (1 + iv_guard) / (-iv_guard)
let ti_open = (1 + iv_open) / (-iv_open)
let ti_preamp = (1 + iv_preamp) / (-iv_preamp)

* combine them into the return ratio (Tian's double injection)
let loop_guard = (tv_guard * ti_guard - 1) / (tv_guard + ti_guard + 2)
let loop_open = (tv_open * ti_open - 1) / (tv_open + ti_open + 2)
let loop_preamp = (tv_preamp * ti_preamp - 1) / (tv_preamp + ti_preamp + 2)
let mag_guard = db(loop_guard)
let mag_open = db(loop_open)
let mag_preamp = db(loop_preamp)
let phase_guard = 180 / pi * cph(loop_guard)
let phase_open = 180 / pi * cph(loop_open)
let phase_preamp = 180 / pi * cph(loop_preamp)

* margins at the first fall through 0 dB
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
