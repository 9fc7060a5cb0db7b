Guard OTA layout notes
======================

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
its ad, as, pd and ps. Each failure below was met while the cell was drawn.

Via enclosure on two adjacent edges
-----------------------------------

The first met1 stubs and met2 buses were 0.30 um wide. The kit's rule via.5a asks for
0.085 um of met1 around a via on two adjacent edges, and a 0.30 um strip leaves 0.075 um on
each side, so every via at the end of a stub failed. KLayout reported 54 via.5a errors and
Magic 216 of its via.5a - via.4a rule. Stubs, trunks and buses are now 0.32 um wide.
`signoff run signoff/guard_buffer.toml --only drc`.

Mirror diffusion too far from a substrate tap
---------------------------------------------

The mirror row is 39.45 um wide and had p-taps only at its two ends, so its centre lay
more than 15 um from a tap and Magic reported LU.2 at the middle of the row. A p-tap strip
now runs under the row and joins the end taps into a U, which places every point of the
13 um tall diffusion within 13.3 um of a tap. The same run as above.

Pair sides sharing one diffusion
--------------------------------

The first draft put both devices of a pair row on one diffusion with a shared TAIL source.
Such a row has one width, so an unequal pair could be drawn in the schematic but not in the
layout, and the planted pair fault could not be made in both views alike. Each pair device
is now an island of its own with its dummy on the outer side, and the two sources face each
other across a 0.3 um gap. Every device then sees the same neighbours, and the widths of the
INP and INN sides are set apart at the top of the script. This was found while the fault's
patch was written, before any run.

Unequal pair
------------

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
