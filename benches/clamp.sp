phalanxpad rail clamp at power-up and idle
.include ../spice/rail_clamp.spice

* supply ramp through its source resistance
.param ramp=1m
.csparam ramp={ramp}
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1

xclamp vdd 0 rail_clamp

* run past the ramp
* The idle current is averaged over the last half millisecond of the transient, long after the
* trigger has settled, because a failed operating point would silently become a transient one.
.tran 1u {ramp + 1m} 0 {ramp / 1000}

.control
set num_threads=1
run

* idle current and the gate's peak during the ramp
let settled = ramp + 0.5m
let stop = ramp + 1m
meas tran idle_a avg i(vsupply) from=$&settled to=$&stop
meas tran gate_peak_v max v(xclamp.gate) from=0 to=$&ramp
let idle_ua = -idle_a * 1e6
let gate_peak_mv = gate_peak_v * 1e3
print idle_ua gate_peak_mv
.endc
