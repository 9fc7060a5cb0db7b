phalanxpad rail clamp under an HBM zap
.include ../spice/rail_clamp.spice
.include hbm_tester.inc

* the clamp alone, VDD zapped positive against VSS
xclamp vdd vss rail_clamp

* relaxed tolerances for the zap, as in the HBM decks
.option reltol=1e-3 abstol=1e-6 gmin=1e-15 method=gear
.tran 0.1n 300n 0 0.2n uic

.control
set num_threads=1
alterparam case = 11
reset
run

* highest supply voltage that the clamp lets through
let rail = abs(v(vdd) - v(vss))
meas tran hold_v max rail
let peak = maximum(abs(i(vsource)))
meas tran zap_peak_a max peak
print hold_v zap_peak_a
.endc
