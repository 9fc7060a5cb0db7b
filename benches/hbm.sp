phalanxpad HBM stress at the pads
.include blocks.inc
* deep N-well junctions on a copy of the kit's card, fc = 0.1
.include hbm_wells.inc
.include ../spice/guard_buffer.spice
.include ../spice/preamp.spice
.include ../spice/phalanxpad.spice
.include hbm_tester.inc

* unpowered chip, every pin the case does not name left open
xchip pad gpad vref out g0 g1 pd vdd vss phalanxpad
cstray_vref vref bench 1p
cstray_out out bench 1p

* control inputs held at VSS through 1 kohm
* G0, G1 and PD never reach a bond pad, so the socket cannot reach them. On the chip, core logic
* on the same rails drives them, so they are tied to VSS as the operating fixture ties them.
* With the socket's 1 pF to the tester's ground instead, they stayed near 0 V while the unpowered
* rails swung, and the power-down inverters' gates read 8.4 V in the array deck (array_hbm at
* tt, 2026-12-24).
rtie_g0 g0 vss 1k
rtie_g1 g1 vss 1k
rtie_pd pd vss 1k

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

* pw2nd fingers of the extracted strings, named as Magic numbers them
* The kit's pw2nd card steps in charge at 0.1 V of forward bias, as the deep N-well card does at
* 0.27 V (hbm_wells.inc), and a junction that relaxes slowly through that point stops the
* transient (design notes, pw2nd sidewall charge in the HBM decks). Each finger runs at
* fc = 0.1. A finger missing from the netlist stops the run with an ngspice error.
set diodes = ( x40 x55 x67 x77 x87 x97 x102 x169 x172 x182 x190 x204 x215 x227 x237 )

* run each case from a fresh state, numbered as in the tester
set cases = ( short pad_pos_vss pad_neg_vss pad_pos_vdd pad_neg_vdd gpad_pos_vss gpad_neg_vss gpad_pos_vdd gpad_neg_vdd pad_pos_gpad pad_neg_gpad )
setplot const
let number = 0
foreach case $cases
  alterparam case = $&const.number
  reset
  foreach diode $diodes
    altermod xchip.xesd.{$diode}:ndiode fc=0.1
  end
  run
  write hbm_{$case}.raw
  destroy all
  let const.number = const.number + 1
end
.endc
