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
bench did not show the start-up branch at work. The rising supply turns the PMOS mirror on
while VP still sits at zero. The bench now holds VN at VSS and VP at VDD through two
switches until the supply passes 90 %. Without the injector the guard then settles 3.65 ms
later at tt and never within the run at ss_cold, against 0.009 ms with it. At 85 C the core
starts on leakage alone within 0.1 ms of its release. A guard that never settles now reads
as the whole time observed after the supply passes 90 % (13.1 ms), so the row fails in
place of the run giving no figure. `signoff sim signoff/phalanxpad.toml startup` at the four
corners, with and without the injector.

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

Leakage floor at 27 C
---------------------

The dc and compare benches read pad leakage as the current of a 0 V source (vleak) between
the electrode and PAD. At 27 C the pad conducts well under 1 fA, so the bench must resolve
far less than that.


ngspice solves for absolute node voltages, and it solves for the whole solution at every
Newton step rather than for a correction. The pad reaches the internal emitter nodes of the
kit's bipolar cells through their emitter resistances, 15 ohm in each of the four
npn_05v5_W1p00L2p00 cells and 219 ohm in each of the twenty pnp_05v5_W0p68L0p68 cells. With
the pad at 0.3 to 0.7 V from node 0, a rounding of 1e-16 V in one of these branches is
already 7e-18 A, and the rounding summed at the pad's row reached 0.4 fA of i(vleak) that no
device conducts. It is a fixed point of the iteration, so tighter reltol and vntol leave it in
place. A 1 mohm electrode leaves it too, because the source current is taken from the same
row.


The channel fixture (benches/channel.inc) places node 0 at the electrode's source and the
chip ground (vss) vel below it, so the circuit and every device voltage are those of
before, but the pad solves within a microvolt of 0 V. The dc and compare decks refer the
voltages they write to vss, and the noise bench takes its output as v(out,vss). Gain,
offset and tracking at tt agree with those of before to 0.1 uV, and the noise and loop
figures are unchanged in their printed digits.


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

Guard pad drive on a dc sweep
-----------------------------

The first input bench swept a dc current source at GPAD and read the current at which GPAD
left 10 mV of the pad. At ff_hot the sink figure read 0.035 uA against 0.24 uA at the other
corners. Past the first few points the sweep had jumped to a second solution of the channel,
with the pad pulled above VDD through the lower string, and stayed there. The bench now
ramps the load from zero over 2 ms in a transient run, far slower than the guard loop, so
that the channel follows its operating point. At tt the ramp gives 0.1989 uA against
0.1984 uA on the sweep's correct branch. `signoff sim signoff/phalanxpad.toml input` at the
four corners.

Noise model without the pnp shot terms
--------------------------------------

The first noise model took the pad-side pnp cells' flicker alone and read 2.1 % under the
noise bench at ff_hot and fs_hot, while it matched at tt and ss_cold. A run of the
strings_noise bench at ff_hot that printed each device's noise showed two shot terms of
0.133 uVrms a cell beside the 0.389 uVrms of flicker: 2q|I_B| between the internal base and
emitter, and 2q|I_C| between the internal collector and emitter. With the emitter at the
base's level both currents are the N-well's leakage, so both land on the pad. The model now
carries the term, and it agrees with the bench within 0.03 % at the four corners.
`make model`.

Rail clamp pull-up leaking when hot
-----------------------------------

The first inverter of rail_clamp had five pfet_01v8 fingers of W=20, L=0.15 um as its
pull-up. A transient of the clamp alone, supply ramped to 1.98 V over 1 ms at ff and 85 C,
read 4.26 uA of idle current against the clamp's own 1 uA row. Each pull-up finger leaked
0.85 uA at VSG = 0 into the conducting pull-down, while the 2000 um clamp device leaked only
5.4 nA in all. The pull-up is now pfet_01v8_hvt of the same size, and the clamp draws 6.8 nA
at ff_hot and 0.17 nA at tt. The hvt pull-up starts to conduct later in a zap, so VDD rises
to about 1.95 V for 0.2 ns before the gate follows (tt, 1.33 A forced into VDD, 20 ps time
step). At 2000 um that lies below the 2.12 V that the clamp holds at the pulse's peak.
`signoff sim signoff/phalanxpad.toml clamp --samples 0` at the four corners, after the change.

Clamp idle current read as lacking its unit
-------------------------------------------

At tt the clamp bench prints idle_ua = 0.00017, and the sign-off refused the row clamp_idle
as a figure that seems not to be printed in uA, because it lies so far below the row's 1 uA.
The figure is right (0.17 nA, mostly the clamp device's subthreshold leakage), so the bench
now lists idle_ua under as_printed. `signoff sim signoff/phalanxpad.toml clamp --corner tt`.

Rail clamp voltage at 1.33 A
----------------------------

With 1.33 A forced into VDD (6 ns rise, 150 ns decay, VSS grounded, tt, 27 C), the clamp of
2000 um holds VDD - VSS at 2.12 V at the pulse's peak, above the 2.05 V first estimated
from the card and above the 2 V aimed for. Wider clamps are cheap in idle current, because
the thin-oxide nfet leaks about 3 pA/um at ff and 85 C. The width stays at 2000 um until the
HBM benches set it.

.. list-table::
   :header-rows: 1

   * - Clamp width
     - VDD - VSS at the pulse's peak
     - Highest VDD - VSS, first 0.3 ns included
     - Idle current at ff, 1.98 V, 85 C
   * - 2000 um
     - 2.12 V
     - 2.12 V
     - 6.8 nA
   * - 3000 um
     - 1.70 V
     - 1.98 V
     - 9.9 nA
   * - 4000 um
     - 1.49 V
     - 2.00 V
     - 13.0 nA

Each figure is from a one-deck trial of the clamp alone with the fingers repeated, and the
inverter kept at 100 um.

Start-up never settled at the ends of the input range
-----------------------------------------------------

The startup figure first timed the guard into a 1 mV band around the pad. With the electrode
charged to 0.3 V, the tt run read 13.1 ms, the whole run, and called the guard unsettled,
although the bias started in 0.001 ms. The guard's steady tracking error there is 2.0 mV, so
it never enters a band of 1 mV around the pad. Ready now means the guard's offset from the
pad within 1 mV of its final value, the mean over the last 1 ms. The offset is taken rather
than the guard alone because at 0.7 V the pad still recovers by about 0.08 mV/ms from its
power-up droop. A guard that still moves by more than 1 mV in the last 1 ms, or ends more
than 10 mV from the pad, reads as unsettled. The same run now reads 0.0068 ms. `signoff sim
signoff/phalanxpad.toml startup --corner tt,ff_hot,fs_hot,ss_cold --samples 0 --at
vpad=0.3,0.7`.

The startup bench run on a copy with the start-up injector removed then found a second
failure. At ss_cold the guard ends 467 mV from the pad, which the new definition reads as
unsettled, but the pad drifted away from its start behind the dead guard and the new
pad-recovery figure stopped the whole measurement with an error instead of a start-up time.
A pad behind an unsettled guard now reads its recovery as the whole run, and the copy reads
13.1 ms at ss_cold, over the 5 ms limit. `signoff sim signoff/phalanxpad.toml startup
--samples 0` in a copy patched with the fault.

Pad droop at power-up at 0.7 V
------------------------------

In the same runs the pad charged to 0.7 V droops 77.3 mV at ff_hot and 103.4 mV at fs_hot,
against 16.3 mV at 0.5 V in the sign-off run. While the supply ramps, the guard and the
string centres are still low, so the pad discharges through its pad-side junctions, and
more from 0.7 V than from 0.5 V. The pad
then recovers through the electrode's 1 s time constant and is within 1 mV of its start
after 4.27 s and 4.58 s, extrapolated from each run's last 5 ms. Nothing in the channel
limits this, and it is stated in the datasheet as pad_droop_high and pad_recovery_high.

Preamplifier linear only near the reference
-------------------------------------------

The preamplifier amplifies by 10 about a fixed 0.5 V, so its output rails for a pad more
than about 45 mV below or 120 mV above it. The dc bench at tt shows dOUT/dPAD within 10 % of
its value at 0.5 V only from 0.458 to 0.623 V, and at 1.62 V supply the top edge falls to
0.605 V. The gain and noise rows are taken at 0.5 V and within 30 mV of it, as specified,
so they were met while the channel read as working over the whole range. The dc bench now
prints the range as linear_low_v and linear_high_v, and the datasheet states it (section Linear
input range).
`signoff sim signoff/phalanxpad.toml dc --corner tt,ss_cold,ff_hot,fs_hot --samples 0`.

Mirror noise comment against the noise run
------------------------------------------

The mirror's comment in the preamplifier OTA said that it referred its flicker noise to the
input at about a third of the pair's. A .noise run of the noise bench's ff_hot deck that
printed every device's integrated contribution gives 3.55 uVrms at the input from the four
mirror devices and 1.69 uVrms from the eight pair devices, 0.5 to 100 Hz, nearly all of it
flicker. The comment now gives those figures. The devices were not resized, because the
channel's noise of 4.59 uVrms at ff_hot meets the 8 uVrms limit.

`make typ` in a fresh clone
---------------------------

`make typ` stopped in a fresh clone with "layout of esd_strings: there is no file
build/gds/esd_strings.gds", because the configuration takes both drawn leaves from
build/gds and nothing had drawn them. Every target that simulates now draws the layouts
first. The same clone showed that `make typ`, `make mc` and `make plots` all wrote
build/signoff/phalanxpad.sim.dc, which `signoff sim` empties before it checks its
arguments, so `make mc VDD=abc` lost the earlier results. Each target now writes its own
folder, and make refuses a VDD, SEED or SAMPLES that is not a number before it runs
anything. `git clone` of the project, then `make typ`.

Model yield drawn from the short run's sigma
--------------------------------------------

The model's yield drew offsets with the sigma of its own 30-sample run at 85 C, 1.02 mV,
while the offset row reads 1.28 mV and the longest mismatch run about the same (Verification,
section Long mismatch runs). The yield now draws from the sigma of the longest mismatch run,
given to the report with the run that measured it, and is also stated at the specification's
2.5 mV. `make model`.

Drawn pw2nd at the pad
----------------------

The resized strings first had a drawn diode_pw2nd_05v5 at the primary lower pad-side
position, N+ on PAD in a p-well over deep N-well, with the p-well and the deep N-well on CPL.
It extracted as planned and matched LVS, but the strings leaked 22.8 pA at ff_hot with their
centres forced 10 mV from the pad, against the specification's 2 pA. The pw2nd card's
saturation current is far above that of the npn cell's emitter. In a one-device .op at ff,
85 C and 10 mV, a pw2nd of 84 um2 and 112 um conducts 22.9 pA, one of 1 um2 and 4 um 577 fA,
and one npn_05v5_W1p00L2p00 cell 9.7 fA. The position went back to npn cells, now 40 of
them, and the strings leak 997 fA. `signoff run signoff/esd_strings.toml` before and after.

Extracted pd2nw diodes on the centres
-------------------------------------

The same resize drew the upper outer devices as diode_pd2nw_05v5 (P+ on CPU, CSU and GPAD,
N-well on VDD). The strings passed their own sign-off, but the channel's dc sweep at tt fell
onto a false solution at most points, with the guard up to 0.4 V under the pad and a gain
of 0.001. The extracted pd2nw diodes keep the kit's internal series resistance of about
1e-11 ohm, which Magic's netlist cannot set to zero. With rs_int=0 added to every extracted
pd2nw by hand, the sweep was correct again (the guard 2.0 mV above the pad at 0.3 V). With
only one group of them mended, the guard moved by up to 3 mV, or the sweep stayed on the
false solution. The upper outer devices are now W3p40L3p40 pnp cells, and the channel's rows
are met at the four corners. `signoff sim signoff/phalanxpad.toml dc noise --samples 0 --out
build/signoff/strings_check -j 2`, and copies of its tt deck run by hand.

Base bus on the swapped pnp cells
---------------------------------

The first rows of pad-side pnp cells were spaced so that each row's CPU bus overlapped the
base contacts of the row below, which is harmless while both are CPU. In the planted swap of
emitter and base those contacts join PAD, so the patched layout shorted PAD to CPU and its
LVS failed, while the fault must still match. The rows are now spaced so that every bus
keeps 0.28 um from the base contacts below it. `signoff run signoff/esd_strings.toml --only
lvs,drc` in a patched copy, before and after.

Sparse solver on the strings' noise at ff_hot
---------------------------------------------

With 120 primary pad-side cells, the strings_noise bench reads 0.064 uVrms at ff_hot, below
the electrode's own 0.98 uVrms. An .ac run of the same deck puts a pad gain of 6.2e-4 at
1 Hz with the sparse solver and 0.9954 with KLU, and the sparse solver agrees with KLU again
when any ten cells are removed. Its operating point is correct (the pad 0.34 mV under its
source). The noise decks need the sparse solver, because KLU breaks .noise. The bench has no
row, and the channel's noise bench reads 6.68 uVrms at ff_hot and 6.63 uVrms at fs_hot, as
the cell count predicts. It is not mended. Copies of the strings_noise deck at ff_hot run by
hand.

Strings sized by current density alone
--------------------------------------

A 2 kV zap into the first strings (20 pad-side W0p68L0p68 cells, 4 npn cells) lifted PAD to
57.6 V and IN to 25.8 V in a one-deck trial at tt, because the cell's card has 219 ohm of
emitter resistance and a 33 uA ikf, so its emitter sits 5.7 V above its base at 10 mA. The
strings were resized by each path's forward drop and drawn again (120 pad-side pnp cells,
24 W3p40L3p40 outer cells, 40 npn cells, 5.73 um resistors). With the HBM benches on that
drawing, two rows were still missed at 2 kV: the thin-oxide figure read 4.60 V (VDD - IN,
PAD zapped negative against VDD), because IN was pulled below VSS through a single secondary
npn cell, and Rs carried 2.07 mA/um with PAD zapped positive against VDD. The secondary lower
string now has 4 npn cells and the primary upper 140 pad-side cells, and the same benches
read 3.80 V and 1.84 mA/um. A 3000 um clamp was tried on the schematic as well and left out,
because its gate lags the first nanosecond of the zap and the peak supply voltage did not
fall. `signoff sim signoff/phalanxpad.toml hbm --corner tt` on each drawing.

HBM decks stalled by the extracted diodes
-----------------------------------------

The first HBM decks ran with the sign-off's tolerances, initial conditions from zero and the
tester's ground as node 0, and several cases stopped with a time step too small at CPL, CSL
or PAD, one of them after 79 minutes. Extracted diodes keep the kit's 1e-11 ohm series
resistance, whose rounding current at a node several volts off node 0 is far above an abstol
of 1e-18 A, and the pin relays were switches with an off-to-on ratio of 1e17. The decks now
place node 0 on VSS with the tester's ground as its own node, relax abstol to 1 uA and reltol
to 1e-3 for themselves, use Gear integration with a 0.2 ns step limit, set the pin relays as
resistors chosen by the case, and give every pin 1 pF to the tester's ground. Eleven pad cases
and VDD zapped positive run in about 10 s each. VDD zapped negative against VSS still stops at
7.9 ns with a time step too small at the tester's ground under every setting tried, so the
supply deck gives no figure and its row is listed as open. Single-case decks at tt.

Clamp fault caught by a crash
-----------------------------

With the trigger capacitor left out, the pad deck stopped with a time step too small instead
of giving a figure, and a crash is no catch. The fault is held by the clamp's own zap bench
(clamp_zap), the clamp alone with the same tester into VDD: 2.02 to 2.16 V over the four
corners, and 17.3 V at tt with the capacitor left out. `signoff sim signoff/phalanxpad.toml
clamp_zap` on the design and on a patched copy.

Start-up chain pulled far below VSS by a zap
--------------------------------------------

Read device by device, the HBM decks put the bias block's start-up chain far outside the
supply. With VDD zapped positive against VSS, node S3 (between XMstart_pull3 and
XMstart_pull4) fell to -21.8 V while VDD stood at 2.0 V, and to -23.4 V with PAD zapped
negative against VDD. That is 23.8 V of reverse bias on a P+ to N-well junction and 22 V
across a gate oxide rated for 1.8 V. The node is not floating. Its pull-up XMstart_pull4 is
fully on, because VN stays below 0.25 V while VDD rises. But the four channels of the chain
form within the zap's first nanoseconds and draw their charge through S1 to S3, which carry
only about 0.7 fF of junction each, and the kit's pfet card models no breakdown of that
junction (a DC sweep of one chain device to 60 V of reverse bias drew only its channel's 1.5
to 3 uA).

Each run below is a copy of the hbm deck with VDD zapped positive and PAD zapped negative
against VDD, run by `signoff sim` at tt on 2026-12-23. The figure is the lowest voltage that
S1, S2 or S3 reached.

.. list-table::
   :header-rows: 1

   * - Run
     - Lowest of S1 to S3
   * - As drawn
     - -21.8 V and -23.4 V
   * - abstol 1e-12 in place of 1e-6
     - -24.8 V and -23.6 V
   * - A copy of the pfet_01v8 card with its non-quasi-static charge turned on
     - -4.40 V and -4.45 V, 4.5 V from VN
   * - 1 fF from each node to VDD
     - -2.63 V and -2.88 V
   * - 2 fF from each node to VDD
     - -0.75 V and -0.89 V
   * - 5 fF from each node to VDD
     - 0.00 V
   * - 5 fF from each node to VSS
     - -0.96 V and -1.02 V
   * - 4 um2 of MIM capacitor (about 8 fF) from each node to VDD
     - 0.00 V

The excursion does not depend on the tolerances, and even the non-quasi-static card, which
suits an 8 um channel under a nanosecond edge better, leaves 4.5 V across the gate oxide. It
is therefore taken as real. XCstart1 to XCstart3 in spice/bias.spice now hold the three nodes
to VDD, and in every case of the hbm, hbm_rails and array_hbm decks they stay within 0.35 V of
VSS and VDD (`signoff sim` of the three decks at tt, 2026-12-23). The startup bench with the
capacitors in place reads 0.0098 ms at tt, and in a copy with the start-up injector removed,
as in the planted fault, 13.1 ms at ss_cold, so the capacitors do not start the core on their
own (`signoff sim signoff/phalanxpad.toml startup`, tt and ss_cold, 2026-12-23).

Deep N-well card in the HBM decks
---------------------------------

VDD zapped negative against VSS stopped with a time step too small at 5.64 ns. GPAD zapped
negative stopped as well, at 3.39 ns against VSS and at 4.57 ns against VDD, the latter also
before the start-up capacitors were added. Each of these zaps pulls the string centres below VSS
and forward-biases the deep N-well junctions of esd_wells. In the ngspice source read for this,
the forward branch of a diode's sidewall charge starts from the bottom junction's constant. The
kit's ps2dn card has mj = 0.49 and mjsw = 0.20, so at its fc of 0.5 the charge steps by 0.028 V
times the sidewall capacitance where the forward bias crosses 0.27 V. A copy of the card with
fc = 0.5 stopped at the same 5.6392 ns as the kit's card, a copy with fc = 0.9 at 5.63 ns, and
copies with fc of 0.05, 0.1 and 0.2 finished. VDD zapped negative then read the same 1.173 V of
oxide stress with each of the three. The HBM decks therefore take esd_wells on a copy of the card
with a smaller fc, which Verification describes with its check against the kit's card (section
Deep N-well card of the HBM decks).

MOSFET junction currents missing from the raw files
---------------------------------------------------

The junction-density figure took the guard OTA's drains on GUARD at the MOSFET's bulk current.
Under savecurrents ngspice leaves the [ib] vector empty for every MOSFET in the HBM decks,
whose cards set rbodymod = 1, although @m[ibd] and @m[ibs] exist, so the bulk current could
not be read even for a clamp drain carrying milliamperes forward. The measurement now takes
each drain and source junction's current from the drops across the two 50 ohm body resistors
that leave its internal body node. In a DC sweep of one clamp finger with its drain pulled
below VSS, that reading matched the drain source's current within 0.04 % from 1.2 uA to
8.8 mA (`signoff sim` of a one-device deck at tt, 2026-12-23). In a one-device deck of a
20 um nfet_01v8 finger with gate and drain at -0.8 V, the reading, @m[ibd] and the drain
source's current agreed at 339.3 uA (`ngspice -b` at tt, 2026-12-24).

pw2nd sidewall charge in the HBM decks
--------------------------------------

The array's PAD1 zapped positive against PAD2 stopped at 98.7 ns with a time step too small,
in the pulse's tail, and it stopped at the same point with a 0.1 ns step limit and with
trapezoidal integration. The idle tiles' pw2nd fingers are forward-biased early in the zap and
relax slowly through 0.1 V, where the kit's pw2nd card (sidewall potential 0.2 V against
0.73 V at the bottom) has the same step in charge as the deep N-well card. The sweep of levels
that `make hbm` runs met it as well: VDD zapped negative against VSS stopped at 128.0 ns at
0.5 kV and at 229.1 ns at 1 kV, each where the guard pad's pw2nd fingers crossed 0.1000 V of
forward bias.

Every HBM deck therefore sets fc = 0.1 on each pw2nd finger of the extracted strings with
altermod before each case, which makes the step six times smaller, and every case then finishes
at 0.5, 1, 2, 4 and 5 kV, and in the array deck. Over the first 98.7 ns of the array case, the
part that both runs cover, the four stress figures agree within 0.01 % with and without the
change, and the channel's cases at 2 kV move as Verification shows (section Deep N-well card of
the HBM decks). Single-case copies of the array deck and `signoff sim` of the hbm and hbm_rails
decks with `--at hbm_kv=0.5,1,2,4,5`, at tt on 2026-12-23.

.. list-table:: Stress figures at tt from that run and the array deck
   :header-rows: 1

   * - Level
     - Oxide (hbm, hbm_rails)
     - Reverse
     - Junction
     - Resistor
   * - 0.5 kV
     - 2.54 V, 1.50 V
     - 3.16 V
     - 2.77 mA/um
     - 0.98 mA/um
   * - 1 kV
     - 2.97 V, 1.67 V
     - 4.30 V
     - 5.56 mA/um
     - 1.12 mA/um
   * - 2 kV
     - 3.47 V, 2.03 V
     - 6.85 V
     - 11.1 mA/um
     - 1.84 mA/um
   * - 4 kV
     - 4.37 V, 3.40 V
     - 12.06 V
     - 22.3 mA/um
     - 3.65 mA/um
   * - 5 kV
     - 4.86 V, 4.20 V
     - 14.73 V
     - 27.8 mA/um
     - 4.56 mA/um
   * - 2 kV, array
     - 3.31 V
     - 5.80 V
     - 5.13 mA/um
     - 1.77 mA/um

Reverse voltage, junction and resistor density are the hbm deck's, and hbm_rails reads less
in each at every level. The highest level that meets every stress row is 2 kV.

Crosstalk through the shared reference
--------------------------------------

Four tiles share VREF, and each preamplifier returns (IN - VREF)/R1 into it. With R1 of one
res_high_po unit, a neighbour saw 0.9 x 100 ohm / R1 of an electrode's signal through the
bench's 100 ohm reference, about -61 dB, and three units would still have missed -70 dB at
ff_hot, where one unit measures 88.9 kohm. R1 is now four units and R2 thirty-six, so the
gain keeps its ratio of units and each tile returns a quarter of the current. The longer R2
carries its own capacitance to the substrate, and a loop run at every corner with the old
0.2 pF lead capacitor gave 85 degrees of preamplifier phase margin and 0.13 pF gave 57
degrees. The lead capacitor is 0.29 pF (w = l = 12), and `signoff sim signoff/phalanxpad.toml
loop noise dc --samples 0` of 2026-12-23 gives 116 to 130 degrees, a gain of 9.965 to 9.991
and 6.98 uVrms of noise at ff_hot (6.95 before).

Start-up runs pinned by their step limit
----------------------------------------

The channel's startup deck took 133 to 158 s a run at tt, about 15,000 points for a 14 ms
transient, because its step limit of 1 us held every step short long after the fast edges.
An array of four tiles at that limit would have pushed CI past its 30 minutes. The start-up
decks now take a 10 us limit, and the corners of the supply ramp and of the bias release
are breakpoints, so the edges are still taken in small steps. At tt, with the electrode at
0.5 and 0.7 V, a run takes about 7 s and 2,205 points, and every figure agrees with the
1 us deck within 0.23 % (pad_recovery_s, extrapolated from 12 uV of change) and the rest
within 0.01 % (`signoff sim signoff/phalanxpad.toml startup --corner tt --at vpad=0.5,0.7`
with both decks, 2026-12-23).

Array start-up stalled by dead cores
------------------------------------

With the start-up injector removed from all four tiles, the array's start-up run stalled
just after the ramp under the sign-off's abstol of 1e-18 A (ss_cold ran out its time, and
tt had not passed 1.0 ms after 3 minutes at 1e-15 A), because four cores sitting at their
zero-current state leave nodes whose currents are picoamperes. The array's deck sets abstol
to 1 pA for itself, which the figures (milliseconds and microamperes) do not feel. Every
run of the patched copy then finished in 23 to 39 s, and ss_cold read 13.1 ms, which the
start-up row fails (`signoff sim` of array_startup at every corner on a patched copy,
2026-12-23).

Pad recovery measured against its first sample
----------------------------------------------

The startup post first took the pad's starting level from its first sample, 10 ns into the
run. By then the unpowered strings' junctions, which the run starts at zero, have taken
their charge from the pad, so that sample sat 0.2 to 5.5 mV below the electrode's level, and
the fitted time constant read 0.893 s at tt against the electrode's 1 s. The post now takes
the level from the electrode's source, v(el), and the fit reads 1.003 s. At tt and 0.5 V the
pad's recovery within 1 mV moved from 0.81 s to 1.02 s (`signoff sim
signoff/phalanxpad.toml startup --corner tt --at vpad=0.3,0.5,0.7`, 2026-12-23).

A longer preamplifier pair raised the noise
-------------------------------------------

At a gain of 2 with the pad at 0.3 V the preamplifier's input pair left saturation at fs and
85 C: TAIL sat 0.10 V over the second stage's gate D2, and the gain fell 10 % at a pad of
0.326 V. A longer pair of the same gate area raises VSG, and at L = 16 um (four fingers of
W = 3.125 um a side) it left 0.48 V of VSD there. The noise row then read 11.2 uVrms at
ff_hot, and 8.29 uVrms at L = 8 um, against 6.98 uVrms at L = 4 um, because the pair moves
from weak into moderate inversion and its input-referred flicker and thermal noise rise with
it. The pair was kept at W = 12.5, L = 4 um a finger and its N-well moved from TAIL to VDD, so
that body effect raises its threshold by about 0.15 V. TAIL - D2 at fs_hot rose to 0.24 V,
the linear range at a gain of 2 reaches 0.2856 V there, and the noise fell to 6.79 uVrms at
ff_hot. One-off dc and .noise runs of each pair at the four corners and `signoff sim noise`,
2026-12-24.

Lead capacitors at the taps alone left the low gains unstable
-------------------------------------------------------------

Each tap's resistance and the pair's 1.7 pF of gate capacitance put a pole in the feedback
path below the loop's crossover. With a lead capacitor across the string above each tap
(0.29, 0.51 and 0.80 pF for gains 10, 5 and 2) and the OTA's 1.8 pF Miller capacitor, Tian's
double injection gave 46 to 54 degrees at a gain of 10, 32 to 40 at 5 and 33 to 41 at 2. The
extra capacitors raise the feedback factor at high frequency, and at a gain of 2 the loop
crosses near the second stage's pole. The Miller capacitor was raised to 7.2 pF and the
nulling resistor to about 25 kohm, four times 1/gm of the second stage, which places a zero
near 1 MHz in the left half-plane. The margins are now 112.6, 97.1 and 80.5 degrees at worst
(ff_hot). A larger lead capacitor at the tap of 2 (1.8 pF) lowered that margin, so 0.80 pF
stays. One-off Tian decks of the OTA and string with an ideal input, 2026-12-24, and
`signoff sim loop` at every code.

Switched lead capacitors left nodes without a DC path
-----------------------------------------------------

The first feedback network put each lead capacitor in series with its own transmission gate
to the OTA's inverting input. An off gate left the capacitor's lower plate with no DC path but
leakage. The noise bench then read 4190 uVrms at tt, and the dc sweep jumped to a false
solution with the pad near 2 V. Each lead capacitor is now wired across the string above its
own tap, so it enters the loop through that tap's gate and no node floats. `signoff sim dc
noise loop --corner tt`, 2026-12-24.

A decoder node between two off devices
--------------------------------------

The decoder's two NOR gates each had a series pair of PMOS devices. At gain code 10 (G1 high,
G0 low) both devices of the gain-5 gate were off, and the node between them was held only by
leakage. At ss_cold and 0 C the dc sweep then failed gmin and source stepping at 85 of 89
points and settled on a false solution with 622 mV of guard offset and a gain of zero. A
1e12 ohm resistor on that node alone removed every failure, which located it. The two gates
now share their G1 device, and below it one branch takes G0 and the other G0B, so the shared
node always has a conducting path to an output. `signoff sim dc --corner ss_cold --at
gain_code=2` and ngspice on its deck, 2026-12-24.

Powered-down OTA nodes held by leakage
--------------------------------------

With PD high the first power-down pulled only the bias gate to VDD and the second stage's
gate to VSS. TAIL and D1 were then held by subthreshold leakage alone. The operating point
needed gmin stepping, and the wake transient stopped at tt and ss_cold at 30 to 90 ns with a
time step too small on the PD source's branch. Any small change to the deck, even a 1e12 ohm
resistor elsewhere, let it finish, so the failure was fragile rather than a setting to tune.
TAIL and D1 are now pulled to VSS by PD as well. The trapezoidal rule still stopped once at
ss_cold (75 ns), and gear integration then finished every corner. `signoff sim wake`,
2026-12-24. The deck's integration changed again with the tile's rails (below).

A loop deck with one channel a loop at gain code 10
---------------------------------------------------

The first Tian loop deck placed one channel for each loop. At gain code 10 its operating
point was found only by ngspice's transient fallback, which returned the channel 10 us after
start-up, and the guard loop read -6 dB of DC gain. The deck now takes every loop on one
channel in turn, and `optran 1 1 1 0 10u 0` turns the fallback off in the loop, response and
noise decks, so that an operating point that fails stops the run. That run was made before
the decoder above was changed. `signoff sim loop`, 2026-12-24.

Control inputs left on the socket's stray in the stress decks
-------------------------------------------------------------

Once G0, G1 and PD existed, the HBM decks left them open with only the socket's 1 pF to the
tester's ground, as they leave VREF and OUT. They then stayed near 0 V while the unpowered
rails swung, and array_hbm_oxide read 8.35 V, set by PAD1 negative against PAD2 at a
power-down inverter's gate; the channel's PAD negative against GPAD read 3.67 V at a decoder
gate. On a chip these inputs come from logic on the same rails, never from a bond pad, so the
stress decks now tie them to VSS through 1 kohm, as the operating benches do. The array then
read 3.245 V and the channel case 3.297 V. `signoff sim hbm array_hbm --corner tt`,
2026-12-24.

The pair's N-well on VDD costs oxide margin under a zap
-------------------------------------------------------

Moving the preamplifier pair's N-well from TAIL to VDD put the pair's gate-to-bulk oxide
between IN and VDD. With ideal rails hbm_oxide rose from 3.47 to 3.798 V, now set by PAD
negative against VDD at the input device, gate to bulk, and hbm_rails_oxide from 2.03 to
2.341 V. The rows still hold, but the tile's rail resistance had less room than the earlier
estimate of 0.6 ohm. `signoff sim hbm hbm_rails --corner tt`, 2026-12-24.

Rails inside a tile on the strings' own column
----------------------------------------------

The first floorplan joined the strings to the clamp by the strings' own 13.3 um rail column
alone, 0.20 ohm on VDD (met3 and met4) and 0.76 ohm on VSS (met1 and met2), and hbm_oxide read
4.74 V. A 70 um strap of met4 for VDD and one of met5 for VSS above the clamp, joined to the
column where the GPAD strings enter it, bring the runs to 0.055 and 0.061 ohm, and the row
reads 3.873 V. The circuit is unchanged. With every rail segment scaled together the row holds
up to 2.6 times the estimate (3.994 V; 4.002 V at 2.7), and with one value in every segment up
to about 0.16 ohm (3.984 V at 0.15 ohm, 4.008 V at 0.17). `signoff sim hbm --corner tt --at
rail_scale=...`, 2026-12-24.

Transients from the operating point crawled with the tile's rails
-----------------------------------------------------------------

Once the channel's netlist carried the tile's rail resistors, the input and wake benches no
longer finished: the first whole sign-off run stopped there after 20 minutes, and the
transient from the operating point advanced about 1e-13 s a step near 10 ns at the
configuration's reltol of 1e-6. Shorting each resistor in turn located it at the 0.061 ohm
between the strings' VSS and the clamp; with it shorted, or with the deep N-well junctions
tied to VSS instead of the strings' VSS, the input bench finished in 14 s. abstol, gmin,
vntol, chgtol, trtol and gear integration did not help, and reltol 1e-4 helped one deck but
not the other at every corner. With reltol 1e-4 in both decks, the second whole run then
stopped in array_dc at ff_hot, where one point of a sweep failed every operating-point method
and its transient fallback crawled in the same way. The rails carry about 25 uA in operation
and drop about 15 uV, so they matter under a zap alone. The stress decks take them at the
estimate, and every operating bench sets rail_scale to 1e-3, with which wake, input and
array_dc finish at every corner with the configuration's own tolerances. The failure is a
numerical one of ngspice's that was not explained further. ngspice on the decks that the
sign-off wrote and `signoff sim` of wake, input and array_dc, 2026-12-24.

Pad capacitance with the pair's N-well on VDD
---------------------------------------------

With its N-well on TAIL the preamplifier pair's gate-to-bulk capacitance followed IN, and the
pad read 269 to 293 fF with the guard following. On VDD it no longer follows, and the pad
reads 517 to 559 fF over the corners (`signoff sim input` in a copy of the project,
2026-12-24). The row has no limit; the datasheet prints it.

CI run over its 30 minutes
--------------------------

The sign-off run of `bash .ci/run` on commit a62471a (2026-12-24) took 2242 s in all, over the 30
minutes that CI aims at, and its planted faults took 1432 s of that. The fault
pnp_emitter_base_swapped_model reruns the model bench's 30 samples with one job, and each
sample swept the channel and the forced strings in 5 mV steps. The model bench steps both of
its sweeps by 10 mV instead, which halves the points of each. At 5 mV the paired means were
within 0.03 % of those at 10 mV and the fit error was the same (`signoff sim model` at tt,
85 C, 2026-12-24). The `.ci/run` of fe456ee then took 1257 s, with 699 s for the faults.
On 8 cores of an Intel Xeon at 2.0 GHz the `.ci/run` of c94b910, with the same decks, took
2832 s, over the 30 minutes again, with 1455 s for the faults, because its benches together
took 2.6 times the simulator's seconds. The one-job model fault still sets the faults' time
there, and it is not mended.
Verification gives its bench times (section Bench timing).
