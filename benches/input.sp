phalanxpad pad capacitance and guard pad drive
.include channel.inc

* guard pad load, ramped from zero by the transient runs alone
* A dc sweep of this source jumps between the operating point and a second solution, with the
* pad pulled above VDD through the lower string, so the load is ramped in time from the
* operating point instead. The ramp is far slower than the guard loop.
.param load_ua=1
igpad gpad vss dc 0 pwl(0 0 2m {load_ua * 1u})
.option noinit

* guard held at its operating point for the second ac run
* At 10 Hz 1 F is a short beside the buffer's output impedance, and it is open at dc.
chold xchip.guard vss 1e-30

.control
* drive the electrode source for .ac alone, so that no other analysis sees an AC input
alter @vel[acmag]=1

* admittance at the pad with the guard following
ac lin 1 10 10
let admittance = i(vleak) / (v(pad) - v(vss))
let cpad_ff = real(imag(admittance) / (2 * pi * frequency)) * 1e15
print cpad_ff

* the same with the guard held
alter chold 1
ac lin 1 10 10
let admittance = i(vleak) / (v(pad) - v(vss))
let cpad_held_ff = real(imag(admittance) / (2 * pi * frequency)) * 1e15
print cpad_held_ff
alter chold 1e-30
alter @vel[acmag]=0

* load current at which the guard pad leaves 10 mV of the pad, sourced and then sunk
tran 1u 2m 0 1u
let error_source = v(gpad) - v(pad)
meas tran source_s when error_source=-10m fall=1
let gpad_source_ua = source_s / 2m
print gpad_source_ua
alterparam load_ua=-1
reset
tran 1u 2m 0 1u
let error_sink = v(gpad) - v(pad)
meas tran sink_s when error_sink=10m rise=1
let gpad_sink_ua = sink_s / 2m
print gpad_sink_ua
.endc
