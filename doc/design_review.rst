Design review
=============

The design of phalanxpad was read against the specification six times: before circuit
work, by three readers who each hunted one kind of fault; before the core was drawn, by one
reader of the drawing and model phase; after the first cut landed, by a reading of its
netlists and waveforms with three short runs of its dc deck; after the channel landed, by a
reading of its netlists and waveforms and a hand reading of the stress phase; and after the
stress phase landed, by a reading of its netlists and raw files with decks of the reader's
own and a hand reading of the array's plan with four one-resistor runs; and after the array
landed, by a reading of its netlists and waveforms with decks of the reader's own, a trial
as a new user and integrator in a fresh clone, and a hand reading of the modes and the drawing
plan with a one-deck check of the OTA and its string at every corner. The first two readings
ran no simulation. The table keeps each case that held, the fix that was taken and
the run or test that now covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - VREF fed through 1 kohm adds to R1, so the gain reads 9.57 at tt and 9.5 with low
       resistors, under both gain rows.
     - serious
     - VREF is fed through 100 ohm (a buffered reference). R1 is one res_high_po unit of
       100 kohm or more, R2 nine equal units, with a lead capacitor across R2.
     - rows gain_typ and gain (dc bench); pm_preamp with the lead capacitor in place
   * - Bottom of the guard buffer's input range. A strong-inversion mirror puts the
       diode-side input device in triode at the kit's fs section, hot, with the input at
       0.3 V, so tracking and then hot leakage fail.
     - serious
     - The mirror runs in weak inversion and the rule
       Vgs,n - Vsg,p + Vsd,sat,p <= 0.25 V at 0.3 V input sizes it. The locked corner
       fs_hot (fs, 1.62 V, 85 C) holds the case.
     - dc track_low_mv and track_high_mv printed at every corner; the project row
       track_low_hot at fs_hot and ff_hot; rows leak_hot and track_slow_cold
   * - Flicker noise of the pad-side pnp. ngspice puts KF IB^AF/f across the emitter-base
       junction with IB including the N-well leakage, about 44 uVrms a W3p40L3p40 cell at
       85 C.
     - serious
     - Pad-side upper positions are pnp_05v5_W0p68L0p68 cells.
     - strings_noise bench at every corner (ESD strings, Noise); row noise at ff_hot and
       fs_hot
   * - Model agreement of 25 % against the scatter of two unpaired 30-sample means.
     - serious
     - The model bench pairs model and transistors sample by sample. The leakage read is
       held to a known 100 Tohm resistor within 5 %, with abstol at 1e-18 A.
     - goal model_agreement_pct on the model bench, whose deck runs the channel and then its
       strings with their centres forced in one parse, so both see one mismatch draw;
       known-answer test of the dc bench's method (tests of the leakage extraction)
   * - Start-up. The first budget was a thousand times off, so ready_ms could read zero
       and show nothing. An empty electrode capacitor leaves the pad near zero for about
       0.9 s, and at 85 C the unpowered guard lets the pad droop during the ramp.
     - minor
     - ready_ms is measured after the supply passes 90 %, bias_ready_ms is printed beside
       it, and the electrode starts charged.
     - row startup
   * - A guard that never starts reads ready at once. If the bias stays in its zero-current
       state the guard never enters the 1 mV band around the pad, so it never leaves it,
       and a time of zero passes the 5 ms limit. A guard that leaves the band for good
       passes too.
     - serious
     - ready_ms is the last time at which the guard is more than 1 mV from the pad, and the
       extraction fails the run when the guard is still outside the band at its end.
     - row startup; extraction tests with a guard that never settles and one that leaves
       the band for good
   * - At 27 C the pad current takes the offset's sign, so a signed maximum would meet its
       limit only by being negative.
     - minor
     - Leakage and tracking are magnitudes, the offset is signed.
     - extraction tests with the worst value at either end of the range and of either sign
   * - The model biased every pad-side junction at -V_os, mirroring the npn's curvature.
     - minor
     - Each junction type gets its own bias sign, -V_os for P+ on the pad and +V_os for N+
       on the pad, and its own current sign.
     - tests/test_model.py: a pnp and an npn at plus and minus 10 mV against currents worked
       by hand, and the sum of both
   * - Leakage arithmetic used the pnp's growth from 30 C and left out the npn's offset
       term.
     - minor
     - Budget corrected, npn emitter area kept to what ESD needs. The strings on their own
       later showed 0.17 pS a pnp cell, about a tenth of the estimate, and about 8 fA/mV for
       the whole pad at 85 C.
     - row leak_hot; ESD strings, Leakage
   * - The tracking budget took 2.5 sigma as a bound on 30 samples and referred only 0.4 of
       the mirror's mismatch.
     - minor
     - Budget at 3.3 sigma with the mirror referred one to one, larger weak-inversion
       mirror.
     - rows offset_sigma and track_slow_cold; `make mc VDD=1.62 SEED=7 SAMPLES=200
       CORNER=ss_cold` (worst tracking 6.85 mV, offset sigma 1.38 mV)
   * - The CI time left out the planted faults and rested on an unmeasured time a run.
     - minor
     - One whole-channel dc run is timed and the whole CI run is quoted in Verification.
     - Verification, section Bench timing
   * - A row reads "met on the schematic" while any cell of its bench is schematic, and bias
       and preamp stay schematic, so leak_hot could never read as met on the layout.
     - serious
     - leak_hot counts as met on the extracted layout when signoff/phalanxpad.toml takes
       esd_strings and guard_ota from their layouts and strings_leak_hot is met on the drawn
       strings. Verification names the blocks that each run takes from the layout.
     - rows leak_hot (phalanxpad) and strings_leak_hot (esd_strings); the sign-off's note of
       schematic cells
   * - A fault is planted in a copy of the project. The layout key points at a built GDS, so a
       patch to a layout script without a rebuild simulates the clean drawing.
     - serious
     - Every fault that touches a layout script has build = "make gds", and both scripts
       write build/gds by a path relative to the project's root.
     - faults pnp_emitter_base_swapped and guard_pair_unequal (phalanxpad) and
       guard_resistor_open (esd_strings)
   * - The model's rows are stretch and a goal cannot catch a fault, so no fault could be
       caught by a model figure. An unequal pair narrowed on the wrong side lowers the 85 C
       leakage.
     - serious
     - The pair fault narrows the INN side, which makes the guard lag below the pad, and
       fails track_slow_cold. The project row model_leak_hot holds the model's own mean at
       85 C to 2 pA, and a second entry of the pnp swap fails it.
     - faults pnp_emitter_base_swapped (leak_hot), pnp_emitter_base_swapped_model
       (model_leak_hot) and guard_pair_unequal (track_slow_cold)
   * - About 70 % of the 85 C mean is the pnp transport, so the model's agreement passes with
       the offset term halved. Forcing GUARD alone cannot separate pnp from npn.
     - serious
     - A goal on the offset-dependent part, and a junction fit with CPL and CSL forced apart
       from GUARD, swept to 0.3 V of forward bias so that I_S and I_SE separate.
     - project goal model_offset_agreement_pct; tests/test_model.py (a fit that recovers
       known I_S, n, I_SE and n_E, a transport-only case)
   * - A command bench's own decks are not filtered, so a model deck that includes the
       schematic leaves simulates them while the run records them as extracted.
     - serious
     - The model's decks take every listed cell from $SIGNOFF_NETLIST and only the levels
       above from spice/.
     - tests/test_model.py (the deck defines each cell once and takes no leaf from spice/,
       and the check finds a leaf included from spice/); the model bench runs the same check
       before it simulates and fails on a find
   * - The deep N-well junction was sized as the 7.82 x 8.82 um well, but the cell's N-well
       ring over it reaches 8.62 x 9.62 um. Magic extracts no ps2dn outside the photodiode
       marker, so a ps2dn inside the drawn leaf fails LVS.
     - minor
     - The junctions sit in esd_wells, a level above the leaf, with the outline of the N-well
       ring (82.92 um2, 36.48 um; 74.30 um2, 34.48 um) that the layout script reads from the
       kit's cells. Every pw2nd anode stays on VSS, because extracted diodes lose rs_int=0.
     - tests/test_esd_wells.py; LVS of signoff/esd_strings.toml
   * - Start-up is not shown. Under uic with every node at zero, the rising supply turns the
       PMOS mirror on and starts the core without its start-up branch (ready_ms 0 to 0.08 ms
       at tt and ss_cold with the injector removed).
     - serious
     - The startup bench holds the core in its zero-current state (VN at VSS, VP at VDD)
       until the supply passes 90 %. Without the injector the core then stays off at
       ss_cold and takes 3.7 ms at tt. At 85 C it starts on leakage alone.
     - row startup; fault startup_injector_removed (13.1 ms at ss_cold against 5 ms)
   * - At 27 C the pad current wandered by plus and minus 0.3 fA with steps, so leak_typ and
       the compare ratio measured the bench. The cause was rounding in the kit's emitter
       resistances with the pad 0.3 to 0.7 V off node 0.
     - minor
     - The channel fixture places node 0 at the electrode's source, so the pad solves near
       0 V. The bench now resolves better than 0.001 fA at 27 C and 0 C.
     - dc and compare benches at tt (Leakage floor of the channel benches, in the design
       notes)
   * - The loop bench copied the top level's wiring twice, and both copies had drifted (no wire
       loads on IB_GUARD and IB_PRE), so it would not follow the extracted OTA.
     - minor
     - The loop bench keeps spice/phalanxpad.spice and supplies its own guard_buffer and
       preamp levels with the injection source inside. It runs the guard loops and then the
       preamp loop, so that no injection reaches the other loop.
     - row pm_guard and pm_preamp with guard_ota extracted
   * - The ESD strings are sized for leakage and noise, and nothing checks their pulse
       current. The pad-side pnp has 9.2 um2 of emitter against 120 um2 for the standard pad
       in Ultra-low Leakage ESD Protection Achieving 10.5 fA Leakage (section IV, Table I).
     - minor
     - Cell counts sit at the top of the layout script, so a resize is one line. The HBM
       benches now size them (see the stress rows below).
     - rows hbm_oxide, hbm_reverse, hbm_junction and hbm_resistor
   * - The strings as first built do not survive 2 kV under the kit's cards: PAD reached
       58.5 V and IN 27.3 V with 47 mA into GUARD, because the W0p68L0p68 cell's beta
       collapses above its 33 uA ikf and the zap leaves through the base into CPU.
     - serious
     - HBM benches with rows on thin-oxide voltage, reverse junction voltage, junction and
       resistor current density; strings, outer devices and secondary sized by each path's
       forward drop; an RC-triggered rail clamp; the outer pnp's comment corrected.
     - hbm and hbm_rails benches and the rows hbm_*; `make hbm`
   * - At the plan's first resize IN still rode far above VDD and below VSS, and Rs carried
       9 to 14 mA/um.
     - serious
     - 140 primary and 30 secondary pad-side cells, 4 secondary npn cells, every 500 ohm
       resistor 5.73 um wide. At 2 kV the oxide figure reads 3.80 V and Rs 1.84 mA/um.
     - rows hbm_oxide and hbm_resistor
   * - Both PAD polarities reverse-bias the other string's pad-side junctions beyond any
       breakdown the cards lack, so a density row could pass on a path silicon would not take.
     - serious
     - Project row on the largest reverse junction voltage, at most 10 V. The noise row stays
       met with the larger cell count (6.95 uVrms at ff_hot).
     - rows hbm_reverse and noise at every corner
   * - With rail_clamp instanced, the model bench's decks miss it and the deck test, which
       checked only duplicates, stays green.
     - serious
     - rail_clamp is in the library's cells, the model bench's cell list and
       benches/blocks.inc; the deck test fails on any instanced subcircuit without a
       definition.
     - test of the model bench's decks (a netlist without rail_clamp); model rows
   * - A power-down that turns off the guard buffer would draw the centres' N-well leakage
       from the pad, about 50 pA at 85 C.
     - serious
     - Power-down switches off only the preamplifier. The array is built without a
       power-down, so every tile's guard buffer always runs.
     - none: no power-down is built
   * - The preamplifier is linear only near its 0.5 V reference, so a user would read the
       channel as working over the whole electrode range.
     - serious (product)
     - The linear input range is measured from the dc bench at every corner and stated in
       the datasheet. An offset servo belongs to the array phase.
     - rows linear_low and linear_high
   * - Start-up could only pass at 0.5 V, because the guard's steady error of about 2 mV at
       0.3 and 0.7 V exceeds a 1 mV band around the pad.
     - minor
     - Ready means the guard's offset within 1 mV of its own final value. The startup bench
       also runs at 0.3 and 0.7 V.
     - row startup_ends
   * - Lesser cases: the preamplifier mirror's noise comment was wrong, the pad's droop at
       0.7 V and gate tunnelling were not stated, the first clamp fault would have turned the
       clamp on, HBM cases inherited charge in one run, PAD against GPAD was missing, and the
       HBM deck's run time was unknown.
     - minor
     - Comment corrected from a .noise run; droop at 0.7 V and tunnelling in the datasheet;
       the fault leaves the trigger capacitor out; each case is its own run from a fresh
       state; PAD against GPAD added; the pad deck's eleven cases take about 100 s at tt.
     - rows pad_droop_high, pad_recovery_high, clamp_hold and its fault; hbm cases
   * - A new user's `make typ` failed in a fresh clone, `make mc VDD=abc` emptied the earlier
       mc results, the seeds of each figure were unnamed, two documents quoted the model
       row from different runs, and the model's yield drew from a short run's sigma.
     - serious (first command)
     - `make typ` builds the layouts it needs; every target has its own output folder and
       refuses a malformed number; seeds and runs named; the yield drawn from the 200-sample
       run's sigma and also stated at 2.5 mV.
     - `make typ` in a fresh clone; README and datasheet
   * - VDD zapped negative against VSS stopped with a time step too small at 5.6 to 8 ns
       under every integration setting. The stop came where the strings' deep N-well
       junctions crossed the ps2dn card's fc x pb of forward bias, not from the tester.
     - serious
     - The HBM decks take esd_wells on a copy of the ps2dn card that differs only in fc =
       0.1, and set fc = 0.1 on the pw2nd fingers, which stopped the array's zaps the same
       way. On every case that finishes with either card no figure moves by more than
       0.22 %. hbm_rails_oxide reads 2.03 V at tt.
     - row hbm_rails_oxide; design notes Deep N-well card in the HBM decks and pw2nd sidewall
       charge in the HBM decks
   * - The stress rows read ten top-level nets. The bias start-up node S3 fell to -23.4 V
       with PAD zapped negative against VDD, whatever the tolerances, and the preamplifier's
       pair saw more than the listed pairs.
     - serious
     - The hbm post reads gate to source, drain and bulk of every MOSFET, every MIM
       capacitor and the reverse bias of every junction over the flattened netlist, and
       names the case and device of each figure. S3 was real (the start-up chain's channels
       drain 0.7 fF nodes), so S1 to S3 each take about 8 fF of MIM capacitor to VDD. At
       2 kV the oxide figure reads 3.47 V, set by the preamplifier's input pair.
     - rows hbm_oxide, hbm_reverse, hbm_rails_oxide; tests of the hbm post with known
       answers, both orders and missing or garbled raw files
   * - VREF reaches only the preamplifier's gates through R1, and OUT has only drain
       junctions, while no case zaps either.
     - serious
     - VREF and OUT are core-side ports that must not be bonded, which the datasheet's pin
       table says. The array zaps PAD1 against PAD2 both ways.
     - datasheet pin table; rows array_hbm_*
   * - R1 of three units would miss the array's -70 dB crosstalk at ff_hot, where a unit
       measures 88.9 kohm.
     - serious
     - R1 of four units and R2 of thirty-six, the lead capacitor resized to 0.29 pF. The
       crosstalk reads -71.95 dB at ff_hot, the preamplifier's margin 116 degrees and the
       noise 6.98 uVrms at ff_hot. VREF is routed as a star.
     - rows array_crosstalk_db, pm_preamp, noise and gain at every corner; the model's noise
       pairing
   * - The plan's outline counted an offset servo toward the crosstalk, which it does not
       touch at 10 Hz.
     - moderate
     - Claim struck. No servo is built.
     - the plan
   * - The array's start-up at the channel's 1 us step limit could push CI past 30 minutes.
     - moderate
     - The start-up decks take a 10 us step limit with the ramp and the bias release as
       breakpoints.
     - CI time and the timing table in Verification
   * - After power-up the pad droops up to 158 mV and recovers within 1 mV only after
       seconds, while the start-up row reads microseconds.
     - minor
     - The datasheet's power-up section gives the time until the pad is back within 1 mV
       and until OUT is inside its linear range, at 0.3, 0.5 and 0.7 V.
     - the datasheet's power-up section, from every startup run of the sign-off; tests of
       the pad's fit, time_to_band and the power-up table
   * - Lesser cases: the clamp ran only on a 1 ms ramp, the README quoted a stale CI time,
       an unfinished fault run and figures from before the strings' resize, and the locked
       start-up row's text was out of date.
     - minor
     - The clamp runs at a 10 us ramp among the crossings; every figure in the documents
       names its finished run; `make mc`, `make crossings` and `make model` rerun; the lock's text
       copied.
     - `make crossings`; Verification
   * - The array's crosstalk and noise rows hold only for the benches' 100 ohm VREF source:
       -52 dB at 1 kohm and -21 dB behind a follower, and VREF's noise reaches each input at
       0.90 V/V, while the datasheet gave only the benches' source as a condition.
     - serious
     - array_ac also prints the crosstalk with VREF's source at 1 kohm and 10 kohm. The
       datasheet's integrator section (VREF's requirement and noise budget) is not written yet.
     - rows array_crosstalk_1k_db and array_crosstalk_10k_db at every corner
   * - The preamplifier's margin was taken by one voltage injection at a feedback node of
       hundreds of kohm, which overstated it by about 20 degrees (95.0 against 116.0 at
       ss_cold).
     - moderate
     - benches/loop.sp takes every loop by Tian's double injection at the same break, and
       every margin row reads it.
     - rows pm_guard, pm_preamp, pm_preamp_g5 and pm_preamp_g2 at every corner
   * - At a gain of 2 with the pad at 0.3 V the preamplifier's input pair leaves saturation at
       fs_hot, and the slope falls 10 % at 0.326 V.
     - serious
     - The pair's N-well moved from TAIL to VDD, which raises its VSG by about 0.15 V at the
       same gate area and noise; a longer pair of equal area was tried and raised the noise
       to 11.2 uVrms (design notes). The linear range at a gain of 2 now reaches 0.2856 V at
       fs_hot.
     - rows linear_g2_low and linear_g2_high at every corner; row noise
   * - A gain of 1 has about 15 degrees of margin, and gains of 5 and 2 on the bare taps are
       unstable.
     - serious
     - No gain of 1 is offered (codes 10 and 11 give 2). Each tap has its own lead capacitor
       across the string above it, the Miller capacitor is 7.2 pF and the nulling resistor
       about 25 kohm. Worst margins 112.6, 97.1 and 80.5 degrees at gains 10, 5 and 2.
     - rows pm_preamp, pm_preamp_g5 and pm_preamp_g2 at every corner
   * - The plan's power-down fault (a switch left out of one branch) moves idd_pd by at most
       1 uA, within its limit.
     - moderate
     - The fault drives the power-down pull-up of the preamplifier's bias gate with the wrong
       phase of PD, so that the preamplifier is unbiased in normal operation.
     - fault pd_pullup_inverted, caught by gain_typ (4.07 at tt)
   * - Lesser cases: minimum-length tap switches leak several millivolts through a tap of
       hundreds of kohm when hot; plain_pad takes no layout key; the bias resistor's length
       and the feedback network's area were understated.
     - minor
     - The tap switches are L = 1 um transmission gates. The rest belongs to the drawing of
       the remaining leaves.
     - rows gain_5 and gain_2 at every corner
   * - A new user and integrator cannot find the pins, the instantiation or VREF's
       requirement, three figures differ between the README and the datasheet, and a
       mistyped CORNER or SAMPLES empties earlier results.
     - serious
     - The README is a user guide (what the IP is, its pins in port order, instantiation,
       modes, quick start, results), and the verification detail is in Verification. The
       datasheet is written from a Jinja2 template and gains the reference input, physical
       data, OUT's linear swing at each gain, the supply current at every corner and VREF's
       current. `make datasheet` writes the README's pin, mode and results tables from the
       same run as the datasheet. The Makefile refuses an unknown CORNER and a SAMPLES under
       2 before any folder is emptied, and warns of a VDD outside 1.62 to 1.98 V.
     - tests of the datasheet generator (both documents from one run, byte-identical when
       regenerated) and of the Makefile's argument check; rows vref_current, idd_corners,
       linear_g5_low and linear_g5_high, and OUT's edges at each gain
   * - A kind-analog row of the gain on both preamplifier leaves together would pass an OTA
       drawn with its Miller capacitor open.
     - moderate
     - The locked limits of preamp_feedback (feedback_dc.gain) and preamp_ota
       (ota_loop.pm_deg) are copied, and their rows wait in signoff/pending until the two
       leaves are drawn.
     - not covered yet; signoff/pending rows feedback_gain and ota_pm
   * - The channel joined the strings, the clamp and the core on ideal rails; 0.6 ohm a rail
       lifts the worst oxide figure from 3.47 to 3.87 V and 1.0 ohm past the 4.0 V row.
     - serious
     - spice/phalanxpad.spice carries estimated rail resistances from a stated floorplan with
       the clamp beside the strings and straps of met4 and met5 above it (0.055 and 0.061 ohm
       from the strings to the clamp). hbm_oxide reads 3.873 V on them, and the row holds up
       to about 0.16 ohm a segment (design notes, Rails inside a tile on the strings' own
       column).
     - rows hbm_oxide, hbm_rails_oxide and array_hbm_oxide at tt
   * - The planted start-up fault was caught at ss_cold only: without the injector the core
       starts on its own leakage elsewhere.
     - minor
     - A project row on the bias's own settling, bias_ready (at most 0.02 ms, electrode at
       0.5 V), with a second fault entry of the same patch. With the fault it reads 3.6 ms at
       tt, 5.8 ms at ss_cold, 0.096 ms at ff_hot and 0.067 ms at fs_hot, and 0.0010 to
       0.0013 ms without it.
     - row bias_ready; fault startup_injector_removed_bias
   * - Two stated reasons were wrong: ngspice does not report zero bulk current for the kit's
       MOSFETs (the [ib] vectors are empty while @m[ibd] and @m[ibs] exist), and the deep
       N-well card's effect was quoted as under 1 % where it was at most 0.22 %.
     - minor
     - Both texts corrected in phalanxpad/hbm.py, benches/hbm_wells.inc and the design notes.
     - the texts
   * - The power-up times read as if they held for any power-up. They start with the
       electrode at its own level, and one left on the unpowered chip starts far off.
     - minor
     - The datasheet and Verification state the start.
     - the texts
