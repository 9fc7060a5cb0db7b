ESD strings
===========

The strings hold the pad's leakage to what the pad-side junctions conduct at the guard
buffer's tracking error. This page records the strings on their own, with the guard held
at the pad's level by a source, so that the buffer's share can be told apart later.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Position
     - Primary (PAD)
     - Secondary (IN)
   * - Upper, pad side
     - 20 pnp_05v5_W0p68L0p68, base on CPU
     - 4 pnp_05v5_W0p68L0p68, base on CSU
   * - Upper, outer
     - 1 pnp_05v5_W3p40L3p40, base on VDD
     - 1 pnp_05v5_W0p68L0p68, base on VDD
   * - Lower, pad side
     - 4 npn_05v5_W1p00L2p00, base and collector on CPL, each with its deep-N-well junction in esd_wells
     - 1 npn_05v5_W1p00L1p00, base and collector on CSL, with its deep-N-well junction in esd_wells
   * - Lower, outer
     - diode_pw2nd_05v5 of 50 um2
     - diode_pw2nd_05v5 of 4 um2

Rs and the five guard resistors are res_high_po, 2.85 um wide and 3.13 um long, which is
499.7 ohm at 27 C. The guard pad has two pnp_05v5_W3p40L3p40 cells to VDD and a
diode_pw2nd_05v5 of 25 um2 from VSS.

Noise
-----

The strings_noise bench runs .noise at the pad with the electrode at 0.5 V and the guard
held at 0.5 V. Its figures, from `signoff sim signoff/phalanxpad.toml strings_noise` at the
four corners on 2026-12-23, are in the table. The electrode alone gives 0.98 uVrms at 85 C
and 0.90 uVrms at 27 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise at PAD, 0.5 to 100 Hz
   * - tt, 27 C
     - 0.90 uVrms
   * - ss_cold, 0 C
     - 0.86 uVrms
   * - ff_hot, 85 C
     - 2.33 uVrms
   * - fs_hot, 85 C
     - 2.33 uVrms

At 85 C the 24 pad-side pnp cells give 2.11 uVrms of the total, 0.43 uVrms a cell, of which
0.39 uVrms is the flicker noise of the base current. A single W3p40L3p40 cell in their place
gives 44.5 uVrms, because its base current carries the larger N-well leakage. These splits
come from per-device noise summaries of a strings test bench outside the sign-off.

Leakage
-------

A strings test bench outside the sign-off swept the pad from 0.3 to 0.7 V with the guard
held by a source at the pad, 5 mV under it and 5 mV over it (gmin 1e-15 S). Its figures at
ff, 1.98 V, 85 C are in the table. The fs figures at 85 C agree within 1 %.

.. list-table::
   :header-rows: 1

   * - Junction
     - Per cell
     - Whole pad
   * - pnp transport into the substrate
     - 1.95 fA
     - 46.8 fA for 24 cells, whatever the offset
   * - pnp junction conductance
     - 0.171 pS
     - 4.10 pS
   * - npn W1p00L2p00 junction conductance
     - 0.867 pS
     - 3.47 pS for 4 cells
   * - npn W1p00L1p00 junction conductance
     - 0.490 pS
     - 0.49 pS

The whole pad conducts about 8 fA for each millivolt of guard error at 85 C, on top of the
47 fA of pnp transport. With the guard equal to the pad the pad leaks 47 fA at 85 C and
0.02 fA at 27 C. Note that the pnp cell's conductance is about a tenth of the first
estimate, which took the W3p40L3p40 cell's 1.5 pS.

The guard supplies 250 pA into the centres at 85 C, nearly all of it the outer pw2nd
diodes' leakage, and 0.3 pA at 27 C.

Capacitance
-----------

An .ac run at 10 kHz of the same bench puts 63 fF on PAD (guard held) and 553 fF on GUARD
(pad held) at tt, 27 C. With the guard following the pad, 1.6 fF remains on PAD, which is the
Rs body's capacitance to the substrate. The deep N-well capacitance of each npn cell is
counted twice, once in the npn model and once in its ps2dn diode, which errs on the heavy
side for the guard buffer's load.
