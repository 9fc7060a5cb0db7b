Design notes
============

Each note is a failure met while the channel was built or drawn, with its cause and the fix
that was taken. The run that showed each one is named beside it.

Preamplifier flicker noise from the mirror
------------------------------------------

The first preamplifier had an nfet_01v8 mirror of W=8, L=4 um a device. A .noise run at
tt gave 8.7 uVrms at the input from 0.5 to 100 Hz, and 8.5 uVrms of that came from the
four mirror devices (about 4.3 uVrms each), against 1.3 uVrms from the input pair. The
mirror's flicker noise is referred to the input by (gm,n / gm,p) squared, and a short,
wide NMOS has both a high gm and a small area. The mirror was lengthened to L=16 um, which
lowers its gm and raises its area, and the figure fell to 3.5 uVrms. Preamplifier test
bench at tt, outside the sign-off.

Preamplifier input pair in triode at fs, 85 C
---------------------------------------------

With the L=16 um mirror in nfet_01v8, the mirror's VGS rose to 0.68 V while the lvt input
pair's VSG fell to 0.22 V at the kit's fs section (slow NMOS, fast PMOS) and 85 C. The
pair's drain then sat 0.04 V under its source and the output stuck at 0.11 V. The mirror
and the second stage were moved to nfet_01v8_lvt, and the pair to W=12.5, L=4 um for a
higher VSG at the same area. The pair now keeps 0.29 V of VSD at fs and 85 C. Preamplifier
test bench at the four corners, outside the sign-off.

Bias start-up device outside its model bin
------------------------------------------

A single pfet_01v8 of W=0.42, L=20 um as the start-up pull-up stopped the ss run with
"Pclm is not positive" from the model's parameter check. Four W=0.42, L=8 um devices in
series replace it. With their gates on VSS the chain still drew 0.28 uA after start-up,
so the gates were moved to VN. The chain now conducts fully while the core is off and
draws under 0.03 uA once it runs. Bias start-up bench at the four corners and with 10 us,
1 ms and 100 ms ramps, outside the sign-off.

Bias core started by the supply ramp
------------------------------------

With every node at zero under uic, the core started at tt and ss_cold with the start-up
injector (XMstart_inject) removed, on both the 1 ms and the 100 ms ramp, so the startup
bench did not show the start-up branch at work. The rising supply turns the PMOS mirror
on while VP still sits at zero. The bench now holds VN at VSS and VP at VDD through two
switches until the ramp ends. Without the injector the guard then settles 8.7 ms after the
supply passes 90 % at tt and not within the run at ss_cold, against 0.11 ms with it. At
85 C the core still starts on its own within 0.12 ms of its release. Startup bench at the
four corners with and without the injector, and at tt and ss_cold on the 100 ms ramp.

Electrode not charged at power-up
---------------------------------

The startup bench set only the pad with .ic, and the pad began at 0.99 V in place of
0.5 V. With uic, ngspice takes a capacitor's initial voltage from the initial values of
both of its nodes, and the electrode source's node counted as zero. Both ends of the
electrode now get an initial value. One-capacitor deck in ngspice, then the startup bench.

Gmin across reverse-biased junctions
------------------------------------

With gmin at 1e-15 S, ngspice puts that conductance across every junction. The plain
pad's pnp emitter-base junctions sit 1.3 V reverse biased, so gmin added about 1.3 fA a
cell out of the pad and nearly cancelled the N+ diodes' leakage into it. The plain pad
read 3.1 fA at 27 C against 29.9 fA at 1e-18 S, and the compare ratio read 8.5 in place
of about 100. The guarded junctions sit near zero bias and barely move. Every bench now
runs at gmin of 1e-18 S. Strings test bench and compare bench at tt.

Leakage read over the pad voltage
---------------------------------

The first extraction took the input range from the pad's own voltage. With the pad-side
pnps turned round, the pad leaked 22.8 pA at 85 C and sat 22 mV under the electrode's
source, so the sweep no longer reached 0.3 V and the run failed without a figure. The
input range is set by the electrode's source, so the extraction now reads every figure
over the source voltage. Such a pad now reads 22.8 pA against the 2 pA limit. dc bench at
ff_hot and fs_hot with the pnps turned round.

Noise bench without an input
----------------------------

The first noise deck named the electrode source as the .noise input, but the source had
no AC value, so ngspice ran no analysis. An AC value on the shared electrode source would
also have driven the loop bench. The noise deck now sets the source's AC magnitude with
alter before its run. noise bench at tt.

Diode current lost in the series resistance
-------------------------------------------

The kit's diode_pw2nd_05v5 carries an internal series resistance of about 1e-11 ohm. Its
internal node differs from the pin by less than the resolution of a double, so with the
anode away from 0 V the branch current came out as zero or noise (0 A in place of 42 nA at
0.4 V forward) while the diode's own current was right. Every pw2nd diode now has
rs_int=0, the instance parameter that the kit's own ESD wrapper uses. The ps2dn diodes have
no such parameter, and their anode is always on VSS here. Strings test bench at tt,
outside the sign-off.

Guard buffer gain under the plan's figure
-----------------------------------------

The plan asked for a guard buffer open-loop gain of 200 or more. Every model bin of the
1.8 V devices with L of 8 um or more is the same, so a longer device gains nothing, and the
mirror's gds/ID caps the gain near 100 at tt and near 70 when hot. The headroom rules at the
bottom of the range (fs, 85 C) and at the top (ss, 0 C) then hold the pair in moderate
inversion. The buffer stands at a gain of 63 to 98 and a systematic error of 2.2 to 3.7 mV
over the input range, which is inside the 10 mV tracking limit and costs about 20 fA of
leakage at 85 C. Guard buffer test bench at the four corners, outside the sign-off.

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
