Contact cuts off the manufacturing grid
---------------------------------------

The first drawing of esd_strings failed DRC in both decks. KLayout found 1920 vertices off
the 5 nm grid on mcon, 96 on via and 1896 on via2, with cuts of 169 and 171 nm against
the 170 nm rule and cut spacings under the minimum. Magic flagged six via1 cuts under its
0.26 um rule for a via with its enclosure. The contact arrays were centred in floating
point and rounded to 1 nm, so an array whose spare width was no multiple of 10 nm put
its cuts between grid points. The cut arrays
are now laid out in whole nanometres, with each array's origin snapped to the 5 nm grid
inside its margin, and both decks report no error. `signoff run signoff/esd_strings.toml
--only drc`, before and after the change.

N-well ring of the kit's npn cells held as a path
-------------------------------------------------

The junction sizes that esd_wells must carry are read from the kit's rf_npn cells, and the
script's own check that the N-well ring covers the deep N-well failed on the first read.
The kit draws the outer edge of that ring as a GDS path, which gdstk keeps apart from the
cell's polygons, and the polygons alone end 0.41 um inside the cell. The outline is now
taken from `get_polygons`, which includes the paths, and gives 8.62 x 9.62 um for
W1p00L2p00 and 8.62 x 8.62 um for W1p00L1p00, as in spice/esd_wells.spice.
`tests/test_esd_wells.py`, and the script's `deep_well_junctions` called by hand before it.

Second secondary npn cell left off IN
-------------------------------------

A resize trial with two W1p00L1p00 cells in the secondary lower string stopped the script
with "no room for a via1", because IN came down as a single vertical spine that reached
only the first cell's emitter. IN now runs on its own met2 bus across every secondary npn
emitter, under the GUARD shield, and the spine lands on that bus. The layout script in a
copy with every cell count raised (24, 6, 7, 2 and 3 cells) and RES_L of 4.5 um, followed by
`signoff run signoff/esd_strings.toml --only drc`, which reported no error.
