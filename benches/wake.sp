phalanxpad wake from power-down and settling after a gain change
.include channel.inc

* electrode 20 mV above the reference, so that OUT moves by 0.2 V when the preamplifier wakes
.param vpad=0.52

* the step at switch_at
* Event 0 releases PD at a gain of 10, event 1 raises G1 (gain 10 to 2) and event 2 raises G0
* (gain 10 to 5), each from a settled operating point.
.param event=0 switch_at=0.5m
.param pd_before={event == 0 ? 1 : 0} pd_after=0
.param g1_after={event == 1 ? 1 : 0} g0_after={event == 2 ? 1 : 0}
.csparam switch_at={switch_at}

* The preamplifier slews about 0.8 V/us and settles in tens of microseconds, so a 2 us step
* limit resolves it and 2 ms after the step shows OUT at rest. Gear integration, because with
* the trapezoidal rule and PD high at the start the run stopped at 75 ns at ss_cold with a time
* step too small on vpd's branch, while gear finished at every corner (signoff sim wake,
* 2026-12-24).
.option method=gear
.tran 1u {switch_at + 2m} 0 2u

.control
set num_threads=1
run

* settling: the last time OUT leaves 10 mV of its final value, after the step
let out = v(out) - v(vss)
let final = out[length(out) - 1]
let error = abs(out - final)
meas tran settled_at when error=10m cross=last
let settle_ms = (settled_at - switch_at) * 1e3

* before the step: supply current and OUT about the reference
let reference = v(vref) - v(vss)
let window_start = switch_at - 0.3m
meas tran supply_a avg i(vsupply) from=$&window_start to=$&switch_at
meas tran out_before find out at=$&switch_at
meas tran vref_before find reference at=$&switch_at
let idd_before_ua = -supply_a * 1e6
let out_before_mv = (out_before - vref_before) * 1e3
print settle_ms idd_before_ua out_before_mv
.endc
