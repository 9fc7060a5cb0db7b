Layout
======

Two leaves of the channel are drawn, the ESD strings and the guard OTA. Each is written by
a short gdstk script under layout/ that you run from the project's root, and `make gds`
runs both into build/gds. The bias block and the preamplifier are not drawn, and every
channel run takes them from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Cell
     - Script
     - Size
     - Sign-off of the drawing
   * - esd_strings
     - layout/esd_strings.py
     - 178.20 x 301.28 um
     - signoff/esd_strings.toml
   * - guard_ota
     - layout/guard_ota.py
     - 44.45 x 64.32 um
     - signoff/guard_buffer.toml

ESD strings
-----------

The script places the kit's fixed-layout bipolar cells (rf_pnp_05v5_W0p68L0p68,
rf_pnp_05v5_W3p40L3p40, rf_npn_05v5_W1p00L2p00 and rf_npn_05v5_W1p00L1p00), read from the
kit's GDS when it runs, and draws the three pw2nd diodes and the six res_high_po_5p73
resistors itself. The cell is a stack of bands, each with its pad-side cells on the left, its
centre trunk, and its outer device on the right:

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - Primary upper
     - 120 W0p68L0p68 cells in six rows under a PAD plate on met2, one CPU bus on met1 under
       each row, the CPU trunk, and 24 W3p40L3p40 cells whose emitters share a CPU plate
   * - Primary lower
     - 40 W1p00L2p00 cells in five rows of eight under a PAD plate, one CPL bus under each
       row, the CPL trunk, and the outer pw2nd of seven fingers
   * - Series resistor
     - Rs under the PAD trunk, its far head on the IN trunk
   * - Secondary upper and lower
     - 30 W0p68L0p68 cells, the CSU trunk and 4 W3p40L3p40 cells, then the W1p00L1p00 cell,
       the CSL trunk and the outer pw2nd of one finger
   * - Guard pad
     - 24 W3p40L3p40 cells and a pw2nd of seven fingers, both on the GPAD trunk

Each guard resistor lies under its centre trunk, and a met3 strip joins its far head to the
GUARD spine on the left edge. VSS runs on met1 and met2 and VDD on met3 and met4 in one column
on the right edge. The base buses of the W3p40L3p40 cells rise to met3 and met4 beside that
column. Each band has its own p+ rings, tied to VSS by a met1 strip along the band's top. PAD
and IN lie under a GUARD shield on met3. Every count and size is set at the top of the script.

Magic extracts capacitance only, so the sign-off never sees a thin wire on a zap path. The
script therefore stops on any zap wire drawn under 50 mA/um of summed metal width for the
150 ns HBM pulse. This rule is the project's own, because the kit publishes no pulse rating
for its metals. A full 2 kV zap (1.33 A) needs 26.6 um, so the PAD, CPU, CPL and GPAD trunks
and the VDD and VSS column are 13.3 um on each of two metals. A path fed through one 500 ohm
resistor is taken at 0.1 A (50 V across it).

Magic extracts no ps2dn diode outside the photodiode marker, so the deep-N-well junctions of
the npn cells are kept in spice/esd_wells.spice, a level above the leaf. Their area and
perimeter are the outline of each cell's N-well ring over its deep N-well (82.92 um2 and
36.48 um for W1p00L2p00, 74.30 um2 and 34.48 um for W1p00L1p00), which the script reads
from the kit's cells and tests/test_esd_wells.py holds equal to the schematic. Magic
extracts the resistors as res_high_po_5p73 with l = 7.54 um and each pw2nd finger as a diode
of its own, which netgen merges by area and perimeter. The centres CPU and CSU have no port,
and the extraction names them cpu and csu from the schematic.

.. image:: esd_strings_layout.png

Guard OTA
---------

The guard OTA is drawn by layout/guard_ota.py, which writes build/gds/guard_ota.gds when
you run it from the project's root. The cell is 44.45 x 64.32 um. It contains four rows,
each with its met2 buses above it and its gate contacts in one band above the diffusion,
and five met1 trunks on the left edge join the rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Well and tap
   * - Tail
     - dummy, bias diode XMbias, tail units XMtail1 to XMtail4, dummy (W=10, L=2 um)
     - N-well tied to VDD
   * - Pair, upper
     - one INP and one INN device (A B, W=12, L=8 um), each with its dummy on the outer side
     - N-well tied to TAIL
   * - Pair, lower
     - one INN and one INP device (B A)
     - the same N-well
   * - Mirror
     - dummy, XMdiode1, XMout1, XMout2, XMdiode2, dummy (D O O D, W=13, L=8 um)
     - p-tap U tied to VSS

Every dummy has its gate, source and drain on one net, so the LVS drops it. The LVS
compared W and L only and did not ask for the drawn junction areas, so the schematic keeps
its ad, as, pd and ps.

.. image:: guard_ota_layout.png

Planted pair fault
------------------

The planted fault narrows the INN side, whose narrower devices need more gate drive for
their half of the tail current, so the guard settles further below the pad. Narrowing the
INP side instead raises the guard above the pad and lowers the 85 C leakage, because the
pad-side pnp is forward biased when the guard sits below the pad. The table gives the worst
of 30 samples at ss_cold, seed 1, from the dc bench of the channel with the schematic OTA
(`signoff sim signoff/phalanxpad.toml dc --corner ss_cold --samples 30 --seed 1` in a
patched copy) against the specification's 10 mV.

.. list-table::
   :header-rows: 1

   * - INN side
     - Worst track_mv
     - Samples over 10 mV
   * - 2 x 12 um (as drawn)
     - 5.24 mV
     - 0
   * - 12 um and 11 um
     - 8.81 mV
     - 0
   * - 12 um and 10 um
     - 12.59 mV
     - 10
   * - 2 x 11 um (the planted fault)
     - 12.62 mV
     - 10
   * - 2 x 10 um
     - 20.95 mV
     - 30

The tracking error moves by about 1 mV for each percent of width on one side, because the
pair runs near gm/ID of 10, where a width ratio shifts VSG by about ln(ratio) / (gm/ID).
The smallest narrowing that crosses the limit is therefore 2 um of the side's 24 um. With
the fault applied, the extracted follower testbench reads 11.68 mV at ss_cold, and the
patched layout still passes DRC and matches the patched schematic.

Tile floorplan and rails
------------------------

The tile is not drawn yet, but its rail resistances are estimated from a floorplan, which the
channel's netlist (spice/phalanxpad.spice) states beside them. The strings sit at the pad
ring, the rail clamp beside their rail column at the PAD end, and the core beyond the strings.
VDD and VSS enter the tile at the clamp. Straps of met4 (VDD) and met5 (VSS) above the clamp
join the column where the GPAD strings enter it, which brings the strings-to-clamp runs to
0.055 ohm on VDD and 0.061 ohm on VSS; the column alone would give 0.20 and 0.76 ohm, and
hbm_oxide then read 4.74 V. The oxide row holds up to about 0.16 ohm in each segment (2.6
times the estimate, 3.994 V), set by PAD zapped negative against VDD at the preamplifier's
input device, gate to bulk (`signoff sim hbm --corner tt --at rail_scale=...`, 2026-12-24).
The drawn straps must stay below these values, and Magic extracts no resistance, so the
drawing of the tile must compute them from its widths.
