phalanxpad array HBM stress between pads
.include blocks.inc
* deep N-well junctions on a copy of the kit's card, fc = 0.1
.include hbm_wells.inc
.include ../spice/guard_buffer.spice
.include ../spice/preamp.spice
.include ../spice/phalanxpad.spice
.include ../spice/phalanxpad_array.spice
.include hbm_tester.inc

* unpowered array, every pin the case does not name left open
* PAD1 sits on the tester's pad node and PAD2 on its pad2 node. Each open pin sees the socket's
* 1 pF to the tester's ground, as in the channel's deck.
xarray pad pad2 pad3 pad4 gpad gpad2 gpad3 gpad4 vref out1 out2 out3 out4 g0 g1 pd1 pd2 pd3 pd4 vdd vss phalanxpad_array
cstray_pad3 pad3 bench 1p
cstray_pad4 pad4 bench 1p
cstray_gpad2 gpad2 bench 1p
cstray_gpad3 gpad3 bench 1p
cstray_gpad4 gpad4 bench 1p
cstray_vref vref bench 1p
cstray_out1 out1 bench 1p
cstray_out2 out2 bench 1p
cstray_out3 out3 bench 1p
cstray_out4 out4 bench 1p

* control inputs held at VSS through 1 kohm
* G0, G1 and PD never reach a bond pad, so the socket cannot reach them. On the chip, core logic
* on the same rails drives them, so they are tied to VSS as the operating fixture ties them.
* With the socket's 1 pF to the tester's ground instead, they stayed near 0 V while the unpowered
* rails swung, and the power-down inverters' gates read 8.4 V in the array deck (array_hbm at
* tt, 2026-12-24).
rtie_g0 g0 vss 1k
rtie_g1 g1 vss 1k
rtie_pd1 pd1 vss 1k
rtie_pd2 pd2 vss 1k
rtie_pd3 pd3 vss 1k
rtie_pd4 pd4 vss 1k

* relaxed tolerances for the zap alone, as in the channel's HBM decks
.option reltol=1e-3 abstol=1e-6 gmin=1e-15 method=gear savecurrents
.tran 0.1n 300n 0 0.2n uic

.control
set num_threads=1
set filetype=binary

* pw2nd fingers of the extracted strings, named as Magic numbers them
* The kit's pw2nd card steps in charge at 0.1 V of forward bias, as the deep N-well card does at
* 0.27 V (hbm_wells.inc), and a junction that relaxes slowly through that point stops the
* transient (design notes, pw2nd sidewall charge in the HBM decks). Each finger of every tile
* runs at fc = 0.1. A finger missing from the netlist stops the run with an ngspice error.
set diodes = ( x40 x55 x67 x77 x87 x97 x102 x169 x172 x182 x190 x204 x215 x227 x237 )

* run each case from a fresh state, numbered as in the tester
set cases = ( pad1_pos_pad2 pad1_neg_pad2 pad1_pos_vss )
setplot const
let number = 13
foreach case $cases
  alterparam case = $&const.number
  reset
  foreach tile 1 2 3 4
    foreach diode $diodes
      altermod xarray.xtile{$tile}.xesd.{$diode}:ndiode fc=0.1
    end
  end
  run
  write hbm_{$case}.raw
  destroy all
  let const.number = const.number + 1
end
.endc
