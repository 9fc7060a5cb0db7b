phalanxpad HBM stress between the supply pins
.include blocks.inc
.include levels.inc
.include hbm_tester.inc

* unpowered chip, every pin the case does not name left open
xchip pad gpad vref out vdd vss phalanxpad
cstray_vref vref bench 1p
cstray_out out bench 1p

* relaxed tolerances for the zap alone
* The stress currents are amperes and the voltages volts, so reltol 1e-3 and abstol 1 uA still
* resolve the figures. The sign-off's 1e-18 A abstol cannot converge here, because an extracted
* diode keeps the kit's 1e-11 ohm series resistance, whose rounding current alone is nanoamperes
* even near 0 V. Gear integration and a 0.2 ns step limit carry the first nanoseconds of the zap.
.option reltol=1e-3 abstol=1e-6 gmin=1e-15 method=gear savecurrents
.tran 0.1n 300n 0 0.2n uic

.control
set num_threads=1
set filetype=binary

* run each case from a fresh state, numbered as in the tester
set cases = ( vdd_pos_vss vdd_neg_vss )
setplot const
let number = 11
foreach case $cases
  alterparam case = $&const.number
  reset
  run
  write hbm_{$case}.raw
  destroy all
  let const.number = const.number + 1
end
.endc
