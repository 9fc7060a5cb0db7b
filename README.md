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

Every figure below comes from one run of `signoff run signoff/phalanxpad.toml` on
2026-12-23 (its spec/table.md), with every block simulated as transistors from its
schematic. No block is drawn yet, so no figure comes from an extracted layout. Each row is
the worst over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high), ff_hot (ff, 1.98 V, 85 C, low) and fs_hot (fs, 1.62 V, 85 C) unless it
names fewer.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Pad leakage over 0.3 to 0.7 V, 85 C | at most 2000 fA | 81.5 fA | ff_hot | met on the schematic |
| Pad leakage over 0.3 to 0.7 V, 30 mismatch samples, 27 C | at most 100 fA | 0.63 fA | tt | met on the schematic |
| Guard buffer offset sigma, 30 samples, untrimmed | at most 2.5 mV | 1.61 mV | tt | met on the schematic |
| Guard tracking error at 0.3 and 0.7 V, every sample | at most 10 mV | 6.03 mV | ss_cold | met on the schematic |
| Guard tracking error at 0.3 V (project row) | at most 10 mV | 4.00 mV | fs_hot | met on the schematic |
| Input-referred noise, 0.5 to 100 Hz (.noise estimate) | at most 8 uVrms | 4.59 uVrms | ff_hot | met on the schematic |
| Guard buffer phase margin, 20 pF guard pad | at least 60 deg | 90.0 deg | ss_cold | met on the schematic |
| Preamplifier phase margin, gain 10, 10 pF | at least 60 deg | 82.1 deg | ff_hot | met on the schematic |
| Start-up, guard within 1 mV of the pad after the supply passes 90 % | at most 5 ms | 0 ms | every corner | met on the schematic |
| Supply current | at most 50 uA | 24.6 uA | tt | met on the schematic |
| Gain within 30 mV of the reference, typical | 9.9 to 10.1 | 9.979 | tt | met on the schematic |
| Gain within 30 mV of the reference | 9.8 to 10.2 | 9.948 | fs_hot | met on the schematic |
| Plain pad over phalanxpad, mean leakage, 27 C (stretch) | at least 7.5 | 183 | tt | met on the schematic |
| Model against transistors, mean leakage at 85 C | within 25 % | none | | open: the model is not built |

The startup bench holds the bias core in its zero-current state (VN at VSS, VP at VDD)
until the ramp ends, because under uic the ramp alone starts the core. The start-up time
therefore includes the last 0.1 ms of the ramp. The bench fails outright when the guard is
still outside the 1 mV band at the end of its 14 ms run.

The sign-off's verdict for this run is SIGNOFF OPEN: the model's agreement is the one
failing item, and it stands in signoff/pending with everything else not built yet.

The guard OTA is drawn (layout/guard_ota.py, 44.45 x 64.32 um), and signoff/guard_buffer.toml
signs the guard buffer off on its own. That run takes the OTA from its extracted layout and
the bias block and ESD strings from their schematics. It passes Magic's and KLayout's DRC
with no error and the LVS match, and its follower bench reads a worst tracking error of
5.99 mV over 30 mismatch samples at ss_cold against the limit of 10 mV. The channel's rows
above still run the schematic OTA. The layout and its failures are described in
doc/layout_notes_ota.rst.

## Using the project

You need the machine's `signoff` command, which is the project's sign-off. It simulates
the benches at every corner and mismatch sample, holds each figure to the specification's
limits and plants the listed faults. Its last line is its verdict, and only SIGNOFF PASS
is signed off. You also need ngspice, the SKY130 PDK under PDK_ROOT, GNU make and the
Python packages in requirements.txt (numpy, scipy, matplotlib, pytest).

Run the whole channel at the typical corner, with the leakage sweep and the gain, and a
plot in build/typ_leakage.png:

    make typ

Run the project's tests, the sign-off of every configuration in signoff/, and print the
open items:

    make check

| Target | What it runs |
|---|---|
| `make typ` | dc bench at tt, 27 C and 85 C, and the leakage plot |
| `make check` | pytest, `signoff run` on each configuration in signoff/, signoff/pending |
| `make corners` | dc, noise, loop and startup at every corner, no mismatch |
| `make mc VDD=1.62 SEED=7` | dc bench over 30 mismatch samples (SAMPLES=N for more) at that supply and seed, then the offset statistics |
| `make compare` | plain pad against phalanxpad at 0, 27 and 85 C |
| `make gmid` | gm/ID tables of nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt under build/gmid |
| `make layout`, `make model`, `make datasheet` | not built yet, exit non-zero |

One whole-channel dc sweep (81 points) takes about 1.1 s of ngspice with the kit's models
loaded, timed on the dc deck that the sign-off wrote at tt. The whole `signoff run` took
38 s on 8 cores in the run above, and the whole of .ci/run, from the package installs to the
pending list, took 37 s on 8 cores in its last run in a fresh clone with an empty HOME on 2026-12-23.

![Pad leakage at tt, 27 C and 85 C](doc/leakage_tt.png)

The plot of pad leakage against the pad voltage at tt, 27 C and 85 C, is made by `make typ`
(phalanxpad/plots.py) and copied to doc/leakage_tt.png. At 27 C the pad current follows the
guard error and changes sign near 0.45 V, so its magnitude shows a dip there. The channel
benches place node 0 at the electrode, because rounding at the pad otherwise added up to
0.4 fA at 27 C (doc/floor_note.rst). They resolve better than 0.001 fA at 27 C and 0 C.

## Blocks

| Block | File | Ports |
|---|---|---|
| ESD strings | spice/esd_strings.spice | PAD IN GUARD GPAD VDD VSS |
| Guard buffer | spice/guard_buffer.spice | IN GUARD IB VDD VSS |
| Preamplifier | spice/preamp.spice | IN VREF OUT IB VDD VSS |
| Bias | spice/bias.spice | IB_GUARD IB_PRE VDD VSS |
| Plain pad (reference) | spice/plain_pad.spice | PAD IN VDD VSS |
| Channel | spice/phalanxpad.spice | PAD GPAD VREF OUT VDD VSS |

The guard buffer and the preamplifier each contain their OTA as a subcircuit of its own
(guard_ota, preamp_ota), and the preamplifier its feedback network (preamp_feedback), so
that the loop bench can open each loop at the OTA's inverting input.

## Testbenches

Every bench is a plain ngspice deck in benches/. The electrode is a source behind
1 Gohm in parallel with 1 nF, the guard pad carries 20 pF, VREF comes from 0.5 V through
100 ohm and OUT carries 10 pF. Leakage is the current of a 0 V source between the
electrode and PAD. Every bench runs at gmin and abstol of 1e-18, because a gmin of 1e-15 S
across the plain pad's reverse-biased junctions hides most of its leakage at 27 C.

| Bench | Analysis | Figures |
|---|---|---|
| dc | electrode swept from 0.3 to 0.7 V in 5 mV steps | leak_max_fa, leak_mean_fa, offset_mv, track_mv, track_low_mv, track_high_mv, gain |
| noise | .noise at 0.5 V, 0.5 to 100 Hz | vn_uvrms |
| loop | .ac with each loop opened at an OTA's inverting input | pm_guard_deg, pm_guard_open_deg (guard pad left open), pm_preamp_deg |
| startup | 1 ms supply ramp from zero, bias core held off until the ramp ends, electrode charged | ready_ms, bias_ready_ms, idd_ua |
| compare | plain pad and phalanxpad on one sweep, 27 C | plain_mean_fa, pad_mean_fa, ratio |
| follower | the guard buffer alone with the bias, the strings and the guard pad, electrode swept from 0.3 to 0.7 V | track_mv, offset_mv |

The figures of the dc, startup and compare benches are computed by phalanxpad/leakage.py
from the waveforms that each deck writes. Every range and worst case is taken over the
electrode source's voltage, leakage and tracking are magnitudes, and the offset is signed.
The tests in tests/ hold that extraction to known answers, including a 100 Tohm resistor
read through the dc bench's own method.

## Open items

signoff/pending lists, with reasons, every row, block and fault of the specification that
is not met or not built yet. `make check` prints it. The design review's findings and
their coverage are kept in doc/design_review.rst, the failures met while the circuits were
built in doc/design_notes.rst, and the strings' own figures in doc/strings.rst.
