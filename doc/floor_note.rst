Leakage floor of the channel benches
====================================

The dc and compare benches read pad leakage as the current of a 0 V source (vleak) between
the electrode and PAD. At 27 C the pad conducts well under 1 fA, so the bench must resolve
far less than that.

Cause
-----

ngspice solves for absolute node voltages, and it solves for the whole solution at every
Newton step rather than for a correction. The pad reaches the internal emitter nodes of the
kit's bipolar cells through their emitter resistances, 15 ohm in each of the four
npn_05v5_W1p00L2p00 cells and 219 ohm in each of the twenty pnp_05v5_W0p68L0p68 cells. With
the pad at 0.3 to 0.7 V from node 0, a rounding of 1e-16 V in one of these branches is
already 7e-18 A, and the rounding summed at the pad's row reached 0.4 fA of i(vleak) that no
device conducts. It is a fixed point of the iteration, so tighter reltol and vntol leave it in
place. A 1 mohm electrode leaves it too, because the source current is taken from the same
row.

Fix
---

The channel fixture (benches/channel.inc) places node 0 at the electrode's source and the
chip ground (vss) vel below it, so the circuit and every device voltage are those of
before, but the pad solves within a microvolt of 0 V. The dc and compare decks refer the
voltages they write to vss, and the noise bench takes its output as v(out,vss). Gain,
offset and tracking at tt agree with those of before to 0.1 uV, and the noise and loop
figures are unchanged in their printed digits.

Runs
----

Each run is a copy of the dc deck that the sign-off wrote at tt, 27 C, run with ngspice -b
and num_threads=1. Where the guard is ideal, the guard buffer is replaced by a unity
follower. The figure is i(vleak) over 0.3 to 0.7 V.

.. list-table::
   :header-rows: 1

   * - Run
     - i(vleak)
   * - As signed off
     - -0.29 to 0.41 fA, with steps of 0.4 to 0.6 fA at 0.35, 0.47 and 0.585 V
   * - reltol 1e-9, vntol 1e-13
     - the same within 0.03 fA
   * - bypass=0
     - identical
   * - KLU in place of the sparse solver
     - the same pattern, 0.45 fA at most
   * - A separate .op at every point
     - the same pattern, so the sweep's history plays no part
   * - esd_wells removed
     - the same
   * - Ideal guard
     - 0.15 to 0.37 fA, where the devices at the pad sum to 0.02 fA
   * - Ideal guard, Rseries as a plain 500 ohm resistor
     - 0.17 to 0.40 fA
   * - Ideal guard, the four pad-side npn cells removed
     - 0.01 fA, smooth
   * - npn emitter resistance set to 0 in a copy of the card
     - within 0.044 fA of the fixed bench
   * - Node 0 at the electrode
     - -0.152 to 0.235 fA, smooth
   * - Node 0 at the electrode, 1 mohm electrode
     - the same

At 0.5 V the emitter currents of the twenty pnp and four npn cells and the current of
Rseries sum to 0.048 fA. Before the fix i(vleak) read 0.183 fA there, and after it
0.0504 fA, within 1e-8 fA of the device sum.

Resolution
----------

The 27 C sweep now departs from a fifth-order fit by at most 5e-5 fA, and the 0 C sweep by
at most 3e-6 fA. You can take the bench's resolution as better than 0.001 fA at 27 C and
0 C. The 27 C current follows the guard error at about 0.087 fA/mV (the guard is 2.0 mV
above the pad at 0.3 V and 2.5 mV below it at 0.7 V), against the 0.09 fA/mV that the kit's
cards predict, on top of about 0.02 fA with the guard equal to the pad.

.. list-table:: Figures at tt before and after the fix
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - leak_max_fa, 27 C
     - 0.396 fA
     - 0.235 fA
   * - leak_mean_fa, 27 C
     - 0.153 fA
     - 0.103 fA
   * - leak_max_fa, 85 C
     - 68.96 fA
     - 68.84 fA
   * - leak_mean_fa, 85 C
     - 51.50 fA
     - 51.52 fA
   * - leak_max_fa, worst of 30 mismatch samples, 27 C
     - 0.616 fA
     - 0.580 fA
   * - Compare ratio, 0 C
     - 2.95
     - 90.8
   * - Compare ratio, 27 C
     - 183
     - 262
   * - Compare ratio, 85 C
     - 289
     - 289

Note that any new bench which reads a pad current below 1 fA must keep the pad near node 0
in the same way.
