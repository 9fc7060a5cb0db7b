ESD strings
===========

The strings hold the pad's leakage to what the pad-side junctions conduct at the guard
buffer's tracking error. Each string has a pad-side device between the pad (or IN) and its
centre, which the guard drives through 500 ohm, and an outer device between the centre and a
rail. This page records the devices, why each was chosen, and the strings' own figures.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Position
     - Primary (PAD)
     - Secondary (IN)
   * - Upper, pad side
     - 140 pnp_05v5_W0p68L0p68, emitter on PAD, base on CPU, seven rows of 20
     - 30 pnp_05v5_W0p68L0p68, emitter on IN, base on CSU, two rows of 15
   * - Upper, outer
     - 24 pnp_05v5_W3p40L3p40, emitter on CPU, base on VDD
     - 4 pnp_05v5_W3p40L3p40, emitter on CSU, base on VDD
   * - Lower, pad side
     - 40 npn_05v5_W1p00L2p00, base and collector on CPL, each with its deep-N-well junction in esd_wells
     - 4 npn_05v5_W1p00L1p00, base and collector on CSL, each with its deep-N-well junction in esd_wells
   * - Lower, outer
     - diode_pw2nd_05v5, anode VSS, 7 fingers of 2 x 10 um (140 um2, 168 um)
     - diode_pw2nd_05v5, anode VSS, 1 finger of 2 x 10 um (20 um2, 24 um)

The primary pad-side count went from 120 to 140 cells and the secondary lower string from
one npn cell to four after the HBM benches ran on the first redrawing (Design notes, section
Strings sized by current density alone).

Rs and the five guard resistors are res_high_po, 5.73 um wide and 7.54 um long, which is
499.8 ohm at 27 C in a one-point .op at tt. The guard pad has 24 pnp_05v5_W3p40L3p40 cells to
VDD and a diode_pw2nd_05v5 of 7 fingers of 2 x 6 um (84 um2, 112 um) from VSS. Every count and
size is a constant at the top of layout/esd_strings.py, and spice/esd_strings.spice and
spice/esd_wells.spice repeat one instance a cell, so a resize changes the constant and the
instance lines.

Choice of devices
-----------------

The kit's cards make the bipolar cells poor ESD diodes. pnp_05v5_W0p68L0p68 has re = 219 ohm,
rb of about 300 ohm, rc = 531 ohm and ikf = 33 uA, so at 10 mA a cell's emitter sits 5.7 V
above its base. Above ikf its beta collapses, and a positive zap leaves the pad-side cells
mostly through their bases into the centre, not into the substrate. The upper outer device
therefore carries nearly the whole zap from the centre to VDD. The pad-side cells stay
W0p68L0p68, because the model puts the base-current flicker noise, which includes the
N-well leakage, across the emitter-base junction on the pad: about 0.43 uVrms a cell at 85 C
against 44 uVrms for a W3p40L3p40 cell. The noise row at ff_hot and fs_hot bounds their count.

The lower pad-side device is N+ in a p-well over deep N-well with the p-well on the centre,
drawn as kit npn cells with the collector also on the centre. A drawn diode_pw2nd_05v5 in
the same place would leak far too much: in a one-device .op at ff, 85 C and 10 mV of forward
bias, a pw2nd of 84 um2 and 112 um conducts 22.9 pA, and even one of 1 um2 and 4 um conducts
577 fA, against 9.7 fA for one npn_05v5_W1p00L2p00 cell. The strings' leakage row allows
2 pA at the same 10 mV.

The upper outer devices are W3p40L3p40 cells rather than a drawn diode_pd2nw_05v5. The
extracted pd2nw diodes carry the kit's internal series resistance (about 1e-11 ohm), which
Magic's netlist cannot set to zero, and with their anodes on CPU, CSU and GPAD the channel's dc
sweep fell onto a false solution (Design notes, section Extracted pd2nw diodes on the centres).
The base of each W3p40L3p40 cell is an N-well on VDD, so its N-well-to-substrate junction lies
across the supply and carries supply current only. Here the pnp card models it as the collector
junction. For a drawn pd2nw on VDD, the combined library has no card for that junction other
than a pnp collector.

The outer pw2nd diodes keep rs_int=0 in the schematic, because the kit's series resistance
loses their junction current in rounding whenever the anode is off 0 V. The extracted diodes
carry no rs_int=0. This is harmless only while their anodes sit on VSS, as they all do here.

Noise
-----

The strings_noise bench runs .noise at the pad with the electrode at 0.5 V and the guard
held at 0.5 V. Its figures from `signoff sim signoff/phalanxpad.toml strings_noise input
--samples 0 --out build/signoff/strings_docs -j 2` are in the table. The electrode alone
gives 0.98 uVrms at 85 C and 0.90 uVrms at 27 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise at PAD, 0.5 to 100 Hz
   * - tt, 27 C
     - 0.90 uVrms
   * - ss_cold, 0 C
     - 0.86 uVrms
   * - ff_hot, 85 C
     - 0.064 uVrms, not valid (solver failure, Design notes, section Sparse solver on the
       strings' noise at ff_hot)
   * - fs_hot, 85 C
     - 5.35 uVrms

These figures were taken with 150 pad-side cells, before the primary string grew to 140
cells for the 2 kV zap. At fs_hot the cells give nearly all of it, close to the 0.43 uVrms a
cell in quadrature. With the present 170 cells and the feedback network of four and
thirty-six units, the channel's noise row reads 6.98 uVrms at ff_hot and 6.95 uVrms at
fs_hot against the specification's 8 uVrms, in the sign-off run of `bash .ci/run` on
2026-12-23.

Leakage
-------

A strings testbench outside the sign-off swept the pad from 0.3 to 0.7 V with the guard held
by a source at the pad, 5 mV under it and 5 mV over it (gmin 1e-15 S), on the first strings.
Its figures a cell at ff, 1.98 V, 85 C are in the table.

.. list-table::
   :header-rows: 1

   * - Junction
     - Per cell
   * - pnp transport into the substrate
     - 1.95 fA
   * - pnp junction conductance
     - 0.171 pS
   * - npn W1p00L2p00 junction conductance
     - 0.867 pS
   * - npn W1p00L1p00 junction conductance
     - 0.490 pS

The drawn strings with their centres forced 10 mV above and below the pad leak 1099 fA at
ff_hot in `signoff run signoff/esd_strings.toml`, against the specification's 2 pA. In the
channel, whose guard tracks within 3.9 mV, the pad leaks 609 fA at ff_hot and 85 C. Both
figures come from the sign-off run of `bash .ci/run` on commit fe456ee (2026-12-24), which
Verification describes (section Drawn leaves).

Capacitance
-----------

The input bench puts 269 fF on PAD at tt with the guard following and 3610 fF with the guard
held at its operating point (269 to 294 fF and 3607 to 3806 fF over the four corners), in the
sign-off run of `bash .ci/run` on 2026-12-23, while the preamplifier pair's N-well sat on TAIL.
With the N-well on VDD the pad carries more (the datasheet, section Pad, and Design notes,
section Pad capacitance with the pair's N-well on VDD). The deep N-well capacitance of each npn
cell is counted twice, once in the npn model and once in its ps2dn diode, which errs on the
heavy side for the guard buffer's load.
