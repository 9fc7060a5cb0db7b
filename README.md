# phalanxpad

phalanxpad is the input pad and electrode channel of a dry-electrode biopotential chip on
SKY130. The electrode lands on a pad protected by two-diode ESD strings. A unity-gain guard
buffer follows the protected input and drives the centre of every string, so the pad-side
diodes see only the buffer's tracking error and the pad leaks femtoamperes where a plain
double-diode pad leaks picoamperes when hot. The same buffer drives an off-chip guard pad
for the board's guard trace. A two-stage preamplifier with a gain of 10 amplifies the
protected input about a 0.5 V reference, and a beta-multiplier bias feeds both amplifiers.
The channel is continuous-time and always on, so it contains no logic.

```
            electrode (testbench)                                   VDD 1.62-1.98 V
   Vel --[1 G || 1 nF]-- PAD ---+------------- Rs 500 -------- IN ---+-------------+
                                |                                    |             |
                     primary strings                      secondary strings   guard_buffer (+ = IN)
                     upper: P+ at PAD, centre CPU          (same form,          |
                     lower: N+ at PAD, centre CPL           centres CSU, CSL)   GUARD
                                |                                    |             |
            CPU, CPL, CSU, CSL <---- 500 ohm each ------------------ GUARD --------+-- 500 -- GPAD (20 pF)
                                                                                   |
                               IN --> preamp (+), gain 10 about VREF --> OUT (10 pF)
                               bias --> IB_GUARD, IB_PRE
```

## Results

Every channel figure below comes from one run of `bash .ci/run` (its `make check`) in a fresh
clone with an empty HOME on 2026-12-23, whose `signoff run signoff/phalanxpad.toml` wrote
spec/table.md. That run takes the two drawn
leaves, esd_strings and guard_ota, from their extracted layouts, and the bias block and the
preamplifier from their schematics with estimated wire loads. The sign-off therefore labels
each channel row "on the schematic", as it does while any cell of a bench is schematic. Each
row is the worst over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high), ff_hot (ff, 1.98 V, 85 C, low) and fs_hot (fs, 1.62 V, 85 C) unless its
Corners column names fewer.

| Row | Limit | Worst | Where | Corners | Status |
|---|---|---|---|---|---|
| Pad leakage over 0.3 to 0.7 V, 85 C | at most 2000 fA | 81.4 fA | ff_hot | all four | met, drawn leaves extracted |
| Pad leakage over 0.3 to 0.7 V, 30 mismatch samples, 27 C | at most 100 fA | 0.419 fA (resolution 0.001 fA) | tt | tt | met, drawn leaves extracted |
| Guard buffer offset sigma, 30 samples, untrimmed | at most 2.5 mV | 1.28 mV | tt | tt | met, drawn leaves extracted |
| Guard tracking error at 0.3 and 0.7 V, every sample | at most 10 mV | 5.22 mV | ss_cold | ss_cold | met, drawn leaves extracted |
| Guard tracking error at 0.3 V (project row) | at most 10 mV | 4.00 mV | fs_hot | fs_hot, ff_hot | met, drawn leaves extracted |
| Input-referred noise, 0.5 to 100 Hz (.noise estimate) | at most 8 uVrms | 4.59 uVrms | ff_hot | all four | met, drawn leaves extracted |
| Guard buffer phase margin, 20 pF guard pad | at least 60 deg | 89.9 deg | ss_cold | all four | met, drawn leaves extracted |
| Preamplifier phase margin, gain 10, 10 pF | at least 60 deg | 82.0 deg | ff_hot | all four | met, drawn leaves extracted |
| Start-up, guard within 1 mV of the pad after the supply passes 90 % | at most 5 ms | 0.0094 ms | ss_cold | all four | met, drawn leaves extracted |
| Supply current | at most 50 uA | 24.6 uA | tt | tt | met, drawn leaves extracted |
| Gain within 30 mV of the reference, typical | 9.9 to 10.1 | 9.979 | tt | tt | met, drawn leaves extracted |
| Gain within 30 mV of the reference | 9.8 to 10.2 | 9.948 | fs_hot | all four | met, drawn leaves extracted |
| Plain pad over phalanxpad, mean leakage, 27 C (stretch) | at least 7.5 | 262 | tt | tt | met, drawn leaves extracted |
| Model against transistors, mean leakage at 85 C | within 25 % | none | | tt | open: the model is not built |

The two drawn leaves are also signed off on their own, each in a configuration of kind
analog that simulates only its extracted layout with schematic neighbours. Both end in
SIGNOFF PASS in the same run, with no DRC error in Magic or KLayout and an LVS
match.

| Configuration | Row | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| signoff/esd_strings.toml | Strings leakage, centres forced 10 mV above and below the pad, 85 C | at most 2000 fA | 143.3 fA | ff_hot | met on the extracted layout |
| signoff/guard_buffer.toml | Drawn buffer tracking error, 30 samples, ss_cold | at most 10 mV | 5.99 mV | ss_cold | met on the extracted layout |

Because the channel runs both drawn leaves extracted and the strings' own row is met on their
extracted layout, the pad leakage at 85 C counts as met on the extracted layout. The channel's
verdict in that run is SIGNOFF OPEN: the model's agreement is its one failing item, and it
stands in signoff/pending with the rest of the work not built yet. Its three planted faults
(the pad-side pnp cells with emitter and base swapped, the start-up injector removed, the
guard pair drawn unequal) are each caught, and so is the layout fault of the strings (a
guard resistor left open, caught by LVS).

At 27 C and 0 C the channel benches resolve better than 0.001 fA, so every leakage figure
there is the pad's own. At 27 C the pad current follows the guard error at about
0.087 fA/mV and changes sign where the guard crosses the pad.

### Long mismatch and crossings

`make mc VDD=1.62 SEED=7 SAMPLES=200 CORNER=ss_cold`, run on 2026-12-23 with the drawn
leaves extracted, gives a worst tracking error of 5.70 mV and an offset sigma of 1.29 mV over
200 samples at ss_cold, beside 5.22 mV and 1.28 mV (tt) from the 30-sample rows.

`make crossings`, run on 2026-12-23, runs each block's shortest bench at sf and fs at 0 C,
ff and ss at 85 C and 1.62 V, and tt with resistors and capacitors high and then low, and
the startup bench with 10 us and 100 ms supply ramps at each of them. Every figure is met
there. The table is in doc/crossings.rst.

### Power-up

The startup bench holds the bias core in its zero-current state until the supply passes
90 %, so that only the start-up branch can start it. The guard then settles within 0.01 ms
at every corner. Without the start-up injector the core stays off at ss_cold, which is how
the planted fault is caught. At 85 C the pad droops while the guard is still low during the
ramp: to 483.5 mV at ff_hot and 486.7 mV at fs_hot, from 0.5 V. It then recovers through
the electrode's 1 Gohm and 1 nF, a time constant of 1 s, and is within 1 mV of 0.5 V after
about 2.8 s (ff_hot) and 2.5 s (fs_hot), extrapolated from the 14 ms startup runs of the
same run.

## Layout

The ESD strings and the guard OTA are drawn by two short gdstk scripts, layout/esd_strings.py
and layout/guard_ota.py, which write build/gds. No GDS is committed. The drawings, their
extraction and their failures are described in doc/layout.rst. The two pictures below are
drawn from build/gds by `make plots` (phalanxpad/plots.py).

| Cell | Size | Area | Extracted wiring capacitance |
|---|---|---|---|
| esd_strings | 103.44 x 70.06 um | 7248 um2 | 256 fF |
| guard_ota | 44.45 x 64.32 um | 2859 um2 | 218 fF |

![esd_strings layout](doc/esd_strings_layout.png)

![guard_ota layout](doc/guard_ota_layout.png)

## Using the project

You need the machine's `signoff` command, which is the project's sign-off. It simulates
the benches at every corner and mismatch sample, holds each figure to the specification's
limits and plants the listed faults. Its last line is its verdict, and only SIGNOFF PASS
is signed off. You also need ngspice, Magic, netgen and KLayout, the SKY130 PDK under
PDK_ROOT, GNU make and the Python packages in requirements.txt (numpy, scipy, matplotlib,
pytest, gdstk). The sign-off's lock check compares signoff/*.limits.toml with the locked
copies in ../shared/lock, so a clone needs the project's shared folder beside it.

Run the whole channel at the typical corner, with the leakage sweep and the gain, and a
plot in build/typ_leakage.png:

    make typ

Run the project's tests, build the layouts, sign off every configuration in signoff/ and
print the open items. The open items are printed whatever the sign-off ends in, and the
target keeps the sign-off's status:

    make check

| Target | What it runs |
|---|---|
| `make typ` | dc bench at tt, 27 C and 85 C, and the leakage plot |
| `make check` | pytest, `make gds`, `signoff run` on each configuration in signoff/, signoff/pending |
| `make gds` | both layout scripts, into build/gds |
| `make layout` | `make gds`, then `signoff run` on signoff/esd_strings.toml and signoff/guard_buffer.toml (DRC, LVS, extraction and the re-simulated rows) |
| `make corners` | dc, noise, loop and startup at every corner, no mismatch |
| `make mc VDD=1.62 SEED=7` | dc bench over SAMPLES mismatch samples (30 unless set) at that supply and seed, at tt and ss_cold (the corners of the mismatch rows) or at CORNER=name alone, then the statistics |
| `make compare` | compare bench at tt, at 0, 27 and 85 C |
| `make crossings` | the crossings of doc/crossings.rst, and that table |
| `make plots` | doc/leakage_tt.png, from the dc bench at tt and the compare bench at 27 and 85 C, and the two layout PNGs in doc/ |
| `make gmid` | gm/ID tables of nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt under build/gmid |
| `make model`, `make datasheet` | not built yet, exit non-zero |

One whole-channel dc sweep (81 points) takes about 0.6 s of ngspice with the kit's models
loaded, timed on the dc deck that the sign-off wrote at tt with the drawn leaves extracted.
The whole of .ci/run, from the package installs to the open items, took 1 min 55 s on
8 cores in the run above.

![Pad leakage at tt, 27 C and 85 C](doc/leakage_tt.png)

The plot shows the pad leakage of phalanxpad and of the plain pad against the electrode
voltage at tt, 27 C and 85 C, with the specification's limits and the bench's resolution.
It is made by `make plots` (phalanxpad/plots.py) from the run of 2026-12-23. At 27 C the pad
current changes sign near 0.45 V, so its magnitude dips there.

## Blocks

| Block | File | Ports | View in the channel's sign-off |
|---|---|---|---|
| ESD strings (drawn leaf) | spice/esd_strings.spice | PAD IN GUARD GPAD CPL CSL VDD VSS | extracted layout |
| Deep-N-well junctions (level above) | spice/esd_wells.spice | CPL CSL VSS | schematic, sized from the drawing |
| Guard OTA (drawn leaf) | spice/guard_ota.spice | INP INN OUT IB VDD VSS | extracted layout |
| Guard buffer (level above) | spice/guard_buffer.spice | IN GUARD IB VDD VSS | joins OUT to INN |
| Preamplifier OTA | spice/preamp_ota.spice | INP INN OUT IB VDD VSS | schematic |
| Preamplifier feedback | spice/preamp_feedback.spice | OUT FB VREF VSS | schematic |
| Preamplifier (level above) | spice/preamp.spice | IN VREF OUT IB VDD VSS | joins the OTA and its feedback |
| Bias | spice/bias.spice | IB_GUARD IB_PRE VDD VSS | schematic |
| Plain pad (reference) | spice/plain_pad.spice | PAD IN VDD VSS | schematic |
| Channel | spice/phalanxpad.spice | PAD GPAD VREF OUT VDD VSS | top level, never a cell |

The sign-off lists only the leaves as cells, because a listed parent hides its children's
layout. The benches include the leaves through benches/blocks.inc and the levels above
apart, so the loop bench can supply its own guard buffer and preamplifier levels with the
loop broken inside. The deep-N-well junctions of the npn cells sit in esd_wells because
Magic extracts no ps2dn diode outside the photodiode marker.

## Testbenches

Every bench is a plain ngspice deck in benches/. The electrode is a source behind 1 Gohm in
parallel with 1 nF, the guard pad carries 20 pF, VREF comes from 0.5 V through 100 ohm and
OUT carries 10 pF. Leakage is the current of a 0 V source between the electrode and PAD.
Every bench runs at gmin and abstol of 1e-18, because a gmin of 1e-15 S across the plain
pad's reverse-biased junctions hides most of its leakage at 27 C. The dc, compare and noise
benches place node 0 at the electrode's source and the chip's ground below it, so that the
pad solves near 0 V, because rounding at the pad otherwise adds up to 0.4 fA at 27 C.

| Bench | Configuration | Analysis | Figures |
|---|---|---|---|
| dc | phalanxpad | electrode swept from 0.3 to 0.7 V in 5 mV steps | leak_max_fa, leak_mean_fa, offset_mv, track_mv, track_low_mv, track_high_mv, gain |
| noise | phalanxpad | .noise at 0.5 V, 0.5 to 100 Hz | vn_uvrms |
| loop | phalanxpad | .ac with each loop broken at its OTA's inverting input, one loop a run | pm_guard_deg, pm_guard_open_deg (guard pad left open), pm_preamp_deg |
| startup | phalanxpad | supply ramp from zero (1 ms unless ramp is set), bias core held off until the supply passes 90 %, electrode charged | ready_ms, bias_ready_ms, idd_ua, guard_settled |
| compare | phalanxpad | plain pad and phalanxpad on one sweep | plain_mean_fa, pad_mean_fa, ratio |
| strings_noise | phalanxpad | .noise of the strings alone with the guard held at the pad | strings_uvrms |
| strings | esd_strings | the strings alone, guard forced 10 mV above and then below the pad, electrode swept from 0.3 to 0.7 V | leak_max_fa, leak_mean_fa |
| follower | guard_buffer | the guard buffer with the bias block, the strings and the guard pad, electrode swept from 0.3 to 0.7 V | track_mv, offset_mv |

The figures of the dc, startup, compare, strings and follower benches are computed by
phalanxpad/measure.py from the waveforms that each deck writes. Every range and worst case
is taken over the electrode source's voltage, leakage and tracking are magnitudes, and the
offset is signed. A guard that has not settled at the end of the startup run reads as the
whole time observed after the supply passes 90 % (at least 10 ms), so such a run fails the
start-up limit rather than giving no figure. The tests in tests/ hold these measurements to
known answers, including a 100 Tohm resistor read through the dc bench's own method.

The channel is continuous-time and contains no logic.

## Open items

signoff/pending lists, with reasons, every row, block and fault of the specification that
is not met or not built yet. `make check` prints it. The design review's cases and their
coverage are kept in doc/design_review.rst, the failures met while the circuits were built
and drawn in doc/design_notes.rst, the strings' own figures in doc/strings.rst, the drawings
in doc/layout.rst and the crossings in doc/crossings.rst.
