Verification
============

phalanxpad is judged by the machine's `signoff` command, the project's sign-off. It simulates
every testbench at every corner and mismatch sample, holds each figure to the specification's
limits, plants the listed faults in copies of the project and checks that each is caught. Its
last line is its verdict, and only SIGNOFF PASS is signed off. `make check` runs the unit tests,
draws the layouts, runs the sign-off on every configuration in signoff/ and then prints the
open items.

The sign-off run quoted in this document is that of `bash .ci/run` (its `make check`) on
commit fe456ee, in a fresh clone with an empty HOME on 2026-12-24, the run A of the datasheet.
All three configurations ended in SIGNOFF PASS, and signoff/pending held only the three
block-alone rows of the leaves that are not drawn yet.

Configurations
--------------

.. list-table::
   :header-rows: 1

   * - Configuration
     - Kind
     - What it judges
   * - signoff/phalanxpad.toml
     - models
     - the channel and the array at the transistor level, the Python model of leakage and
       noise, the stress rows and nine planted faults
   * - signoff/esd_strings.toml
     - analog
     - the drawn ESD strings alone, with DRC, LVS, extraction, the strings' leakage row and one
       planted fault
   * - signoff/guard_buffer.toml
     - analog
     - the drawn guard OTA as a follower, with DRC, LVS, extraction and the tracking row

Each configuration includes its locked limits (signoff/NAME.limits.toml) and adds the cells,
the benches and the faults. The channel is continuous-time. Its only logic is the gain decoder
of six static CMOS gates inside the feedback network, which every bench simulates as
transistors, so the project has no logic bench, reset test or OpenROAD flow.

Every row holds at the four locked corners below unless the specification names fewer, and the
mismatch rows draw 30 samples with the sign-off's own fixed seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - fs_hot
     - fs
     - 1.62 V
     - 85 C
     - typical

The kit's section fs holds slow NMOS and fast PMOS. The channel is also run at the crossings of
the specification's ranges that no locked corner covers, outside CI (see Crossings below).

Blocks and their views
----------------------

The sign-off lists only the leaves as cells, because a listed parent hides its children's
layout. The channel's configuration takes the two drawn leaves from their extracted layouts
and the other leaves from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Ports
     - View in the channel's sign-off
   * - ESD strings (drawn leaf)
     - spice/esd_strings.spice
     - PAD IN GUARD GPAD CPL CSL VDD VSS
     - extracted layout
   * - Deep-N-well junctions (level above)
     - spice/esd_wells.spice
     - CPL CSL VSS
     - schematic, sized from the drawing
   * - Guard OTA (drawn leaf)
     - spice/guard_ota.spice
     - INP INN OUT IB VDD VSS
     - extracted layout
   * - Guard buffer (level above)
     - spice/guard_buffer.spice
     - IN GUARD IB VDD VSS
     - joins OUT to INN
   * - Preamplifier OTA
     - spice/preamp_ota.spice
     - INP INN OUT IB PD VDD VSS
     - schematic
   * - Preamplifier feedback, with the tap switches and the gain decoder
     - spice/preamp_feedback.spice
     - OUT FB VREF G0 G1 VDD VSS
     - schematic
   * - Preamplifier (level above)
     - spice/preamp.spice
     - IN VREF OUT IB G0 G1 PD VDD VSS
     - joins the OTA and its feedback
   * - Bias
     - spice/bias.spice
     - IB_GUARD IB_PRE PD VDD VSS
     - schematic
   * - Rail clamp
     - spice/rail_clamp.spice
     - VDD VSS
     - schematic
   * - Plain pad (reference)
     - spice/plain_pad.spice
     - PAD IN VDD VSS
     - schematic
   * - Channel
     - spice/phalanxpad.spice
     - PAD GPAD VREF OUT G0 G1 PD VDD VSS
     - a level above, never a cell
   * - Array of four channels
     - spice/phalanxpad_array.spice
     - PAD1-4 GPAD1-4 VREF OUT1-4 G0 G1 PD1-4 VDD VSS
     - top level, never a cell

The benches include the leaves through benches/blocks.inc, the levels above through
benches/levels.inc and the channel's surroundings through benches/fixture.inc. The loop bench
can therefore supply its own guard buffer and preamplifier levels with the loop broken inside,
and the model bench can take every leaf from the sign-off's own netlist. The deep-N-well
junctions of the npn cells sit in esd_wells, a level above the drawn strings, for the reason
given in Layout, section ESD strings.

Schematic and extracted rows
----------------------------

A row reads "met on the schematic" while any cell of its bench is taken from its schematic, and
"met on the extracted layout" only when every cell is extracted. Because the bias block, the
preamplifier's two leaves and the rail clamp are not drawn, every row of the channel reads "on
the schematic". The pad leakage at 85 C (leak_hot) nevertheless counts as met on the extracted
layout, because the channel runs both drawn leaves extracted and the strings' own leakage row
is met on their extracted layout. The run also prints the datasheet's figures that have no
limit as project rows, and the datasheet gives them with the rest.

Drawn leaves
------------

Each drawn leaf is also signed off on its own, in a configuration of kind analog that simulates
only its extracted layout with schematic neighbours. Both end in SIGNOFF PASS in the sign-off
run of fe456ee, with no DRC error in Magic or KLayout and an LVS match in netgen.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Limit
     - Worst
     - Where
     - Status
   * - signoff/esd_strings.toml
     - Strings leakage, centres forced 10 mV above and below the pad, 85 C
     - at most 2000 fA
     - 1099 fA
     - ff_hot
     - met on the extracted layout
   * - signoff/guard_buffer.toml
     - Drawn buffer tracking error, 30 samples, ss_cold
     - at most 10 mV
     - 5.05 mV
     - ss_cold
     - met on the extracted layout

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Extracted wiring capacitance
   * - esd_strings
     - 53688 um2
     - 4947 fF
   * - guard_ota
     - 2859 um2
     - 218 fF

The wiring capacitance is the sum of the capacitors in each cell's extracted netlist of the same
run. The drawings, their scripts and their sizes are described in Layout.

Lock check and open items
-------------------------

The lock check compares `signoff/*.limits.toml` with the locked copies in ../shared/lock, which
the specification's owner keeps. In a clone without ../shared beside it, the lock check reports
N/A ("there is no ../shared/lock, so nothing was compared") and every other check runs.

signoff/pending lists, with reasons, every row, block and fault of the specification that is
not met or not built yet, and `make check` prints it. It holds the block-alone rows of the
three leaves that are not drawn yet: bias_start (the bias block), feedback_gain (the
preamplifier's feedback network) and ota_pm (the preamplifier OTA). Their limits are copied
into signoff/, and each row leaves the list when its leaf is drawn and gets a configuration of
its own.

Planted faults
--------------

The sign-off run of fe456ee planted ten faults in copies of the project, nine in the channel's
configuration and one in the strings', and each was caught by the row that it names. A fault
that touches a layout script rebuilds the layouts in its copy before it is simulated.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure
   * - Pad-side pnp cells with emitter and base swapped
     - leak_hot
     - 5.645e+05 fA at ss_cold temp=85
   * - The same, read by the model
     - model_leak_hot
     - 4.067e+08 fA at tt temp=85, mean of 30 samples
   * - Start-up injector removed
     - startup
     - 13.1 ms at ss_cold
   * - The same, read by the bias core's own start-up
     - bias_ready
     - 13.1 ms at ss_cold
   * - Guard input pair drawn unequal
     - track_slow_cold
     - 12.85 mV at ss_cold sample 22
   * - Rail clamp's trigger capacitor left out
     - clamp_hold
     - 17.92 V at ss_cold
   * - One tile's VREF left open in the array
     - array_gain
     - 0.9999 V/V at fs_hot
   * - Taps of gains 5 and 2 exchanged at the decoder
     - gain_5
     - 1.9995 V/V at fs_hot gain_code=1
   * - Power-down pull-up of the preamplifier's bias gate driven by PD instead of its complement
     - gain_typ
     - 4.067 V/V at tt
   * - A guard resistor of the strings left open (signoff/esd_strings.toml)
     - LVS
     - mismatch

Testbenches
-----------

Every bench is a plain ngspice deck in benches/. The electrode is a source behind 1 Gohm in
parallel with 1 nF, the guard pad carries 20 pF, VREF comes from 0.5 V through 100 ohm and OUT
carries 10 pF. G0, G1 and PD are driven through 1 kohm with 1 ns edges, low unless a run sets
them. Leakage is the current of a 0 V source between the electrode and PAD. Every bench runs at
gmin and abstol of 1e-18, because a gmin of 1e-15 S across the plain pad's reverse-biased
junctions hides most of its leakage at 27 C. The dc, compare, noise, loop and response benches
place node 0 at the electrode's source and the chip's ground below it, so that the pad solves
near 0 V, where rounding in the kit's emitter resistances is smallest (Design notes, section
Leakage floor at 27 C). The operating benches take the tile's rail resistances at a thousandth
of their estimate (rail_scale = 1e-3), and the stress decks at the estimate (Design notes,
section Transients from the operating point crawled with the tile's rails).

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Analysis
     - Figures
   * - dc
     - phalanxpad
     - electrode swept from 0.28 to 0.72 V in 5 mV steps at the gain code set by gain_code, leakage and tracking read over 0.3 to 0.7 V
     - leak_max_fa, leak_mean_fa, offset_mv, track_mv, track_low_mv, track_high_mv, gain, preamp_offset_mv, linear_low_v, linear_high_v, out_low_v and out_high_v (OUT at the two edges of the linear range), vref_ua (the largest current drawn from VREF over 0.3 to 0.7 V)
   * - dc_pd
     - phalanxpad
     - as dc from 0.3 to 0.7 V with PD high
     - leak_max_fa, leak_mean_fa, offset_mv, track_mv, track_low_mv, track_high_mv, pd_out_mv
   * - wake
     - phalanxpad
     - transient from the operating point, electrode at 0.52 V: PD falls (event 0), G1 rises (event 1) or G0 rises (event 2) at 0.5 ms
     - settle_ms, idd_before_ua, out_before_mv
   * - noise
     - phalanxpad
     - .noise at 0.5 V, 0.5 to 100 Hz
     - vn_uvrms
   * - loop
     - phalanxpad
     - .ac with each loop broken at its OTA's inverting input, read by Tian's double injection (a voltage and a current injection at the break, each its own run, one loop at a time), at the gain code set by gain_code
     - pm_guard_deg, pm_guard_open_deg (guard pad left open), pm_preamp_deg, dc_gain_guard_db, dc_gain_preamp_db, ugf_guard_hz, ugf_open_hz, ugf_preamp_hz
   * - response
     - phalanxpad
     - .ac from the electrode to OUT, 10 Hz to 100 MHz, then the electrode and the supply source each driven alone at 50 Hz, at the gain code set by gain_code
     - gain_10hz, bw_khz (-3 dB against the 10 Hz gain), psrr_db (input-referred, 50 Hz)
   * - startup
     - phalanxpad
     - supply ramp from zero (1 ms unless ramp is set), bias core held off until the supply passes 90 %, electrode charged, 10 us step limit. With pd_release set, PD rises with the supply and falls at that time, and wake_ms is printed
     - ready_ms, bias_ready_ms, idd_ua, guard_settled, pad_droop_mv, pad_recovery_s, and the pad's fitted return (pad_final_v, pad_offset_mv, pad_offset_at_s, pad_tau_s, pad_fit_from_s)
   * - compare
     - phalanxpad
     - plain pad and phalanxpad on one sweep
     - plain_mean_fa, pad_mean_fa, ratio
   * - strings_noise
     - phalanxpad
     - .noise of the strings alone with the guard held at the pad (no row, so the sign-off does not run it)
     - strings_uvrms
   * - input
     - phalanxpad
     - .ac at 10 Hz with the guard following and then held, and a load at GPAD ramped over 2 ms each way
     - cpad_ff, cpad_held_ff, gpad_source_ua, gpad_sink_ua
   * - clamp
     - phalanxpad
     - the rail clamp alone, supply ramped over 1 ms, idle current averaged over the last 0.5 ms of a 2 ms transient
     - idle_ua, gate_peak_mv
   * - clamp_zap
     - phalanxpad
     - the rail clamp alone, 2 kV HBM zap into VDD with VSS returned
     - hold_v, zap_peak_a
   * - hbm
     - phalanxpad
     - the unpowered channel, a 2 kV HBM zap into a short and then eleven pad cases, each its own run
     - source_peak_a, source_rise_ns, oxide_v, reverse_v, junction_ma_um, resistor_ma_um
   * - hbm_rails
     - phalanxpad
     - the unpowered channel, VDD zapped positive and negative against VSS
     - oxide_v, reverse_v, junction_ma_um, resistor_ma_um
   * - array_dc
     - phalanxpad
     - the array, all four electrodes swept together from 0.3 to 0.7 V in 10 mV steps, then electrode 1 alone beside the others at 0.3, 0.7 and 0.5 V
     - array_leak_max_fa, array_track_mv, array_gain_min, array_gain_max, array_shift_uv
   * - array_ac
     - phalanxpad
     - the array, .ac at 10 Hz with electrode 1 driven alone, with VREF's source at 100 ohm, 1 kohm and 10 kohm
     - array_crosstalk_db, array_crosstalk_1k_db, array_crosstalk_10k_db
   * - array_pd
     - phalanxpad
     - the array from its operating point with tile 1 powered down, electrode 1 at 0.55 V and the others at 0.5 V, then PD1 falling
     - array_pd_shift_uv, array_pd_glitch_uv
   * - array_noise
     - phalanxpad
     - the array, .noise at OUT2 with every electrode at 0.5 V, 0.5 to 100 Hz
     - array_noise_uvrms
   * - array_startup
     - phalanxpad
     - the array, as startup with the electrodes charged to 0.3, 0.5, 0.7 and 0.5 V
     - array_ready_ms, array_idd_ua
   * - array_hbm
     - phalanxpad
     - the unpowered array, PAD1 zapped positive and negative against PAD2 and positive against VSS
     - oxide_v, reverse_v, junction_ma_um, resistor_ma_um
   * - model
     - phalanxpad
     - command: the channel's dc sweep, then the strings with PAD, GUARD, CPL and CSL forced, in one parse a sample; the preamplifier, guard buffer and pnp cell noise runs; the model
     - mean_fa, spice_mean_fa, offset_part_fa, spice_offset_part_fa, transport_fa, offset_mv, fit_error_pct, noise_model_uvrms
   * - strings
     - esd_strings
     - the strings alone, guard forced 10 mV above and then below the pad, electrode swept from 0.3 to 0.7 V
     - leak_max_fa, leak_mean_fa
   * - follower
     - guard_buffer
     - the guard buffer with the bias block, the strings and the guard pad, electrode swept from 0.3 to 0.7 V
     - track_mv, offset_mv

The figures of the dc, startup, compare, strings and follower benches are computed by
phalanxpad/measure.py from the waveforms that each deck writes, those of the array's dc bench by
phalanxpad/array.py, and the stress figures by phalanxpad/hbm.py. Every range and worst case is
taken over the electrode source's voltage. Leakage and tracking are magnitudes, and the offset
is signed.

The linear input range is read against the pad's own voltage. Its edges are where dOUT/dPAD,
taken as the central difference along the sweep, leaves 10 % of its value at 0.5 V,
interpolated between the sweep's points. An edge that the gain never leaves reads as the end of
the sweep, which runs 20 mV past each end of the input range for that reason.

A guard that has not settled at the end of the startup run reads as the whole time observed
after the supply passes 90 % (at least 10 ms), so such a run fails the start-up limit rather
than giving no figure (see Power-up below).

At 27 C and 0 C the channel benches resolve the pad's own current better than 0.001 fA (Design
notes, section Leakage floor at 27 C). At 27 C the pad current follows the guard error and
changes sign where the guard crosses the pad, near 0.45 V at tt. The array's dc bench resolves
tracking to about 0.14 mV, the difference that the sparse solver leaves between tiles that sit
symmetrically, and reads a neighbour's leakage at 27 C up to 6 fA off where that pad sits far
from node 0, which no row uses (benches/array_dc.sp).

The array benches give every tile its own electrode model, 20 pF guard pad and 10 pF output
load, and feed the supply through 1 ohm and VREF through 100 ohm. They run at every corner
without mismatch samples, because each tile's mismatch is held by the channel's own rows.
Substrate coupling between tiles is not modelled by the kit's cards, so no figure includes it.

The tests in tests/ hold these measurements to known answers, including a 100 Tohm resistor
read through the dc bench's own method.

Power-up
--------

The startup bench ramps the supply from zero over 1 ms unless ramp is set, with the electrode
charged to its level and a 10 us step limit. It holds the bias core in its zero-current state
until the supply passes 90 %, so that only the start-up branch can start it. The guard is ready
when its offset from the pad stays within 1 mV of its final value, the mean over the run's last
1 ms. The offset is taken against the pad because the pad itself still recovers for seconds,
and against its own final value because at 0.3 V and 0.7 V the guard's steady tracking error
is about 2 mV. A guard that still moves by more than 1 mV in the last 1 ms, or ends more than
10 mV from the pad, has not settled.

The bias core's own start-up (bias_ready, electrode at 0.5 V) is read from the supply current,
which must stay within 5 % of its settled value within 0.02 ms of the supply passing 90 %. The
core meets it in 0.0010 to 0.0013 ms at every corner. Without the start-up injector the core
stays off at ss_cold, where the guard's own start-up row catches the fault, and elsewhere it
starts late on its own leakage. bias_ready then misses at every corner: 3.65 ms at tt, 13.1 ms
at ss_cold (the whole run, where the core never starts), 0.096 ms at ff_hot and 0.067 ms at
fs_hot (`signoff sim signoff/phalanxpad.toml startup --samples 0` in the project and in a copy
with the fault's patch, 2026-12-24).

While the chip is unpowered, the pad-side junctions pull the pad off the electrode's level, and
the pad then returns through the electrode's 1 Gohm and 1 nF, a time constant of 1 s. The
startup bench starts with the electrode at its own level as the supply ramps, as when the
electrode is connected at power-up. An electrode that has sat on the unpowered chip starts
further off, far more when hot, and OUT at gain 10 can then stay at a rail for seconds. The
startup post fits that return over each run's last 5 ms and extrapolates it, to give the time
until the pad is back within 1 mV of the electrode's level and the time until OUT is inside its
linear range. OUT becomes linear once the pad is inside the linear input range of its corner,
so with the electrode at 0.3 or 0.7 V it never does at gain 10, as in steady operation. At gain 2 the linear range covers the whole 0.3 to 0.7 V, so OUT is linear
once the preamplifier has started. The datasheet, section Power-up, gives both times at 0.3, 0.5
and 0.7 V and every corner, and leaves out the runs that power up with PD high.
The droop is largest hot and with the electrode at 0.7 V, because the 170 pad-side pnp cells
that pull the pad while the guard is low leak most there.

ESD stress
----------

The stress decks zap the unpowered channel with the human-body-model tester of the datasheet,
section ESD stress (benches/hbm_tester.inc). The bonded pins that a case does not name are open
with 1 pF to the tester's ground, the core-side control inputs (G0, G1, PD) are held at VSS
through 1 kohm as on-chip logic holds them, and the strings are their extracted layout. Each
case is its own run from a fresh state.

.. list-table::
   :header-rows: 1

   * - Deck
     - Cases
   * - benches/hbm.sp
     - a short first, which checks the tester, then PAD and GPAD each positive and negative
       against VSS and against VDD, and PAD against GPAD both ways
   * - benches/hbm_rails.sp
     - VDD positive and negative against VSS
   * - benches/array_hbm.sp
     - the array's PAD1 against PAD2 both ways and positive against VSS, with all four rail
       clamps
   * - benches/clamp_zap.sp
     - the rail clamp alone, zapped into VDD with VSS returned

The post (phalanxpad/hbm.py, run as `python3 -m phalanxpad.measure hbm`) flattens the netlist
that the deck simulated and reads every device in every case. The oxide figure is the largest
voltage from gate to source, drain or bulk of any MOSFET and across any MIM capacitor. The
reverse figure is the largest reverse bias of any source or drain junction, diode or bipolar
junction, the junction figure the peak current per um of junction perimeter, and the resistor
figure the peak current per um of width of every res_high_po. A MOSFET's junction current is
taken from the drops across the two 50 ohm body resistors of its card, because ngspice leaves
its [ib] vector empty (Design notes, section MOSFET junction currents missing from the raw
files). The post's log names the case and device that set each figure.

Deep N-well card of the HBM decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the HBM decks alone, the deep N-well junctions of esd_wells take a copy of the kit's ps2dn
card that differs only in its forward-bias capacitance coefficient, fc = 0.1 in place of 0.5
(benches/hbm_wells.inc), and each pw2nd finger of the extracted strings is set to fc = 0.1 by
altermod before each case. With the kit's cards, a zap that forward-biases these junctions past
fc x pb steps their sidewall charge, and the transient stops with a time step too small (Design
notes, sections Deep N-well card in the HBM decks and pw2nd sidewall charge in the HBM decks).
The operating benches keep the kit's cards.

The table compares the kit's cards with the decks' on every case that finishes with both. Each
row is the largest change of the four stress figures, from `signoff sim` of the hbm and
hbm_rails decks at hbm_kv=2 and of copies of them with the kit's cards, at tt on 2026-12-23. No
figure moves by more than 0.22 %.

.. list-table::
   :header-rows: 1

   * - Case
     - Largest change
   * - Tester into a short
     - 0.0000 % (peak and rise)
   * - PAD positive and negative against VSS and VDD
     - 0.0006 %
   * - GPAD positive against VSS and VDD
     - 0.0000 %
   * - PAD positive against GPAD
     - 0.0009 %
   * - PAD negative against GPAD
     - 0.22 % (oxide, 2.4515 V to 2.4569 V)
   * - VDD positive against VSS
     - 0.0000 %

Limits
~~~~~~

The kit publishes no pulse breakdown, failure current or pulse rating. Its bipolar cards have
no breakdown, its diode cards are stated for 0 to 5 V, and no card models failure current. The
limits are therefore the project's own, and every figure is an indication, not a rating.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Reason
   * - hbm_source_peak
     - tester's peak current into a short
     - 1.20 to 1.46 A
     - the standard's 1.33 A within 10 %
   * - hbm_source_rise
     - its 10 to 90 % rise
     - 2 to 10 ns
     - the standard's rise time
   * - hbm_oxide, hbm_rails_oxide, array_hbm_oxide
     - largest gate-oxide voltage of any MOSFET or MIM capacitor over every case
     - at most 4.0 V
     - 4.15 nm gate oxide, with no pulse breakdown in the kit: about 2.2 times its 1.8 V rating
   * - hbm_reverse, array_hbm_reverse
     - largest reverse voltage across any junction
     - at most 10 V
     - the kit documents 10.5 to 12 V of breakdown and its cards model none
   * - hbm_junction, array_hbm_junction
     - peak junction current per um of perimeter of every diode, bipolar cell and MOSFET junction
     - at most 20 mA/um
     - 2 kV ESD diodes of another open kit carry 23 mA/um
   * - hbm_resistor, array_hbm_resistor
     - peak current per um of width in every res_high_po
     - at most 2 mA/um
     - the card is stated to 0.5 mA/um DC, and no pulse rating is given
   * - clamp_hold
     - VDD - VSS of the clamp alone under the zap
     - at most 4.0 V
     - the oxide limit, which the supply must meet while IN and GUARD ride above it

Levels
~~~~~~

At 2 kV on the extracted strings at tt every case meets its rows. `make hbm` runs the hbm and
hbm_rails decks at 0.5, 1, 2, 4 and 5 kV and reports the highest level that meets every stress
row (phalanxpad/stress.py). The table gives its figures (build/signoff/sim/hbm, 2026-12-24) with
the case and device that set each at 2 kV, as its post log names them.

.. list-table::
   :header-rows: 1

   * - Row
     - 2 kV
     - Set by
     - 0.5 kV
     - 1 kV
     - 4 kV
     - 5 kV
   * - hbm_source_peak
     - 1.247 A
     - short
     -
     -
     -
     -
   * - hbm_source_rise
     - 6.06 ns
     - short
     -
     -
     -
     -
   * - hbm_oxide
     - 3.87 V
     - PAD negative against VDD, the preamplifier's input device, gate to bulk
     - 2.71 V
     - 3.10 V
     - 5.78 V
     - 6.91 V
   * - hbm_rails_oxide
     - 2.03 V
     - VDD positive against VSS, the PMOS of the gain-10 tap switch, gate to bulk
     - 1.54 V
     - 1.71 V
     - 3.40 V
     - 4.21 V
   * - hbm_reverse
     - 6.87 V
     - PAD positive against GPAD, a primary npn cell, emitter to base
     - 3.17 V
     - 4.31 V
     - 12.11 V
     - 14.82 V
   * - hbm_junction
     - 11.1 mA/um
     - GPAD negative against VSS, the guard pad's pw2nd
     - 2.77 mA/um
     - 5.56 mA/um
     - 22.3 mA/um
     - 27.8 mA/um
   * - hbm_resistor
     - 1.84 mA/um
     - PAD positive against VDD, a 5.73 um res_high_po
     - 0.97 mA/um
     - 1.11 mA/um
     - 3.65 mA/um
     - 4.56 mA/um

The sign-off run of fe456ee reads the same figures at 2 kV, with array_hbm_oxide at 3.277 V.
The rails run below was taken on the netlist before the decoder's shared device and the
power-down pull-downs on TAIL and D1, which moved hbm_rails_oxide from 2.34 V to 2.03 V and
none of the pad deck's figures.

The highest level that meets every stress row is 2 kV. 0.5, 1 and 2 kV meet them, 4 kV misses
the oxide, reverse, junction and resistor rows of the pad deck, and 5 kV also misses
hbm_rails_oxide. The source rows hold the tester at 2 kV only, so `make hbm` does not judge them
at other levels. The rail clamp alone, zapped into VDD by the same tester, holds the supply to
2.02 to 2.16 V over the four corners (clamp_hold) in the sign-off run of fe456ee.

The preamplifier's input pair has its N-well on VDD, so PAD zapped negative against VDD puts the
clamp's voltage, the secondary string's drop and any rail drop between the strings and the
clamp across that device's gate and bulk. With ideal rails it reads 3.80 V there. Each node of
the bias block's start-up chain (S1 to S3) has about 8 fF of MIM capacitor to VDD, which keeps
it within 0.35 V of the rails in every case (Design notes, section Start-up chain pulled far
below VSS by a zap). The strings reach these figures with 140 primary and 30 secondary pad-side
pnp cells, whose count the noise row at 85 C bounds (ESD strings, section Choice of devices, and
Design notes, section Strings sized by current density alone).

Rails inside a tile
~~~~~~~~~~~~~~~~~~~

spice/phalanxpad.spice joins the strings, the rail clamp and the core through rail resistances
estimated from the tile's floorplan, which the netlist states beside them (Layout, section Tile
floorplan and rails). From the strings to the clamp they are 0.055 ohm on VDD and 0.061 ohm on
VSS, and from the clamp to the core 0.59 ohm on each rail. The table compares the 2 kV figures
at tt with ideal rails and with these (`signoff sim signoff/phalanxpad.toml hbm hbm_rails
array_hbm clamp_zap --corner tt --samples 0`, 2026-12-24, the ideal rails in a copy of the
project with the netlist before the rails).

.. list-table::
   :header-rows: 1

   * - Row
     - Ideal rails
     - Estimated rails
     - Set by, estimated rails
   * - hbm_source_peak, hbm_source_rise
     - 1.247 A, 6.06 ns
     - 1.247 A, 6.06 ns
     - short
   * - hbm_oxide
     - 3.798 V
     - 3.873 V
     - PAD negative against VDD, the preamplifier's input device, gate to bulk
   * - hbm_reverse
     - 6.850 V
     - 6.872 V
     - PAD positive against GPAD, a primary npn cell, emitter to base
   * - hbm_junction
     - 11.13 mA/um
     - 11.13 mA/um
     - GPAD negative against VSS, the guard pad's pw2nd
   * - hbm_resistor
     - 1.835 mA/um
     - 1.835 mA/um
     - PAD positive against VDD, a 5.73 um res_high_po
   * - hbm_rails_oxide
     - 2.341 V
     - 2.344 V
     - VDD negative against VSS, the preamplifier's input device, gate to source
   * - hbm_rails reverse, junction, resistor (printed)
     - 2.062 V, 0.241 mA/um, 0.210 mA/um
     - 2.062 V, 0.242 mA/um, 0.210 mA/um
     - VDD against VSS
   * - array_hbm_oxide
     - 3.245 V
     - 3.277 V
     - PAD1 positive against PAD2, tile 1's preamplifier input device, gate to drain
   * - array_hbm_reverse
     - 5.796 V
     - 5.796 V
     - PAD1 positive against VSS, a primary npn cell of tile 1
   * - array_hbm_junction
     - 5.134 mA/um
     - 5.134 mA/um
     - PAD1 negative against PAD2, a primary npn cell of tile 1
   * - array_hbm_resistor
     - 1.767 mA/um
     - 1.767 mA/um
     - PAD1 positive against VSS, a 5.73 um res_high_po of tile 1
   * - clamp_hold (the clamp alone)
     - 2.034 V
     - 2.034 V
     - VDD positive against VSS

With every rail resistance scaled by the deck parameter rail_scale, hbm_oxide stays within
4.0 V up to 2.6 (3.994 V, 0.14 ohm on VDD and 0.16 ohm on VSS from the strings to the clamp) and
reads 4.002 V at 2.7. With one value in every segment it reads 3.984 V at 0.15 ohm and 4.008 V
at 0.17 ohm. Each time, PAD negative against VDD sets it at the preamplifier's input device,
gate to bulk, and the clamp-to-core resistances play no part, since 0.3 ohm there moved no case
by more than 1 mV. The array deck reads 3.33 V at rail_scale 2.6. The dc, noise and startup
benches at tt give the same figures with and without the rails, within 0.002 mV of tracking,
0.001 uVrms of noise and 0.02 us of start-up (`signoff sim` at tt, 2026-12-24). The drawn metal
from the strings to the clamp must therefore stay below these values.

Long mismatch runs
------------------

The sign-off's 30-sample rows use its own fixed seeds, and `make mc` draws the set that SEED
names, so the two differ by the spread between sets of samples. `make mc VDD=1.62 SEED=7`, run
on 2026-12-24, gives an offset sigma of 1.08 mV at tt and 1.04 mV at ss_cold and a worst
tracking error of 4.59 mV at tt and 4.27 mV at ss_cold over 30 samples each, and a
preamplifier offset sigma of 0.97 mV at tt. `make mc VDD=1.62 SEED=7 SAMPLES=200
CORNER=ss_cold`, run the same day, gives a worst tracking error of 5.95 mV and an offset sigma
of 1.29 mV over 200 samples. This is the longest mismatch run, and the model's yield draws its
offsets with its sigma (Model of leakage and noise, section Over temperature). The Makefile
passes that sigma and the run to the model's report as MC_SIGMA_MV and MC_SIGMA_RUN.

Crossings
---------

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges
that no locked corner covers, the startup bench with 10 us and 100 ms supply ramps at each of
them, and the rail clamp with a 10 us ramp. CI does not run it. The crossings, the figures at
each and the run that made them are in Crossings.

Model against transistors
-------------------------

`make model` pairs the model with the transistors over 30 mismatch samples at tt and 85 C,
compares its noise with the noise bench at every corner, and draws 10,000 offsets with the
sigma of the longest mismatch run, which the Makefile passes to the report as MC_SIGMA_MV with
the run that measured it (MC_SIGMA_RUN). CI does not run it. The figures of its latest run are
in Model of leakage and noise, and the datasheet gives them as its run B.

Make targets
------------

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
   * - `make typ`
     - `make gds`, then the dc bench at tt, at 27 C and 85 C and at gain codes 1 and 2, and the
       leakage plot build/typ_leakage.png
   * - `make check`
     - pytest, `make gds`, `signoff run` on each configuration in signoff/, then signoff/pending,
       which is printed whatever the sign-off ends in, and the target keeps the sign-off's status
   * - `make gds`
     - both layout scripts, into build/gds
   * - `make layout`
     - `make gds`, then `signoff run` on signoff/esd_strings.toml and signoff/guard_buffer.toml
       (DRC, LVS, extraction and the re-simulated rows)
   * - `make corners`
     - `make gds`, then dc, noise, loop and startup at every corner, no mismatch
   * - `make mc VDD=1.62 SEED=7`
     - `make gds`, then the dc bench over SAMPLES mismatch samples (30 unless set) at that supply
       and seed, at tt and ss_cold (the corners of the mismatch rows) or at CORNER=name alone,
       then the statistics
   * - `make hbm`
     - the hbm and hbm_rails benches at 0.5, 1, 2, 4 and 5 kV at tt, then the stress rows at each
       level and the highest level that meets them (phalanxpad/stress.py)
   * - `make compare`
     - `make gds`, then the compare bench at tt, at 0, 27, 50 and 85 C, and
       build/compare_temperature.png
   * - `make crossings`
     - the crossings, with the rail clamp at a 10 us ramp, and the Crossings document
   * - `make timing`
     - each bench's runs and seconds from the sign-off's run folders in build/signoff
   * - `make plots`
     - `make compare`, then the dc, noise and loop benches, and the PNGs in doc/: leakage against
       the input (leakage_tt.png) and against temperature, the noise spectrum, the guard loop and
       the two layouts
   * - `make gmid`
     - gm/ID tables of nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt under build/gmid
   * - `make model`
     - `make gds`, then the model bench at tt from 0 to 85 C, over 30 mismatch samples at 85 C,
       and with the noise bench at every corner. Then phalanxpad/model_report.py writes
       build/model/summary.json and two plots, drawing offsets with the sigma MC_SIGMA_MV of the
       run MC_SIGMA_RUN (both set in the Makefile)
   * - `make datasheet`
     - doc/datasheet.md, the model's two PNGs in doc/ and the README's generated pin, mode and
       results tables, from the sign-off's runs in RUNS (build/signoff unless set) and
       build/model/summary.json, naming the run as RUN_NAME gives it

Each target that simulates writes its own folder, build/signoff/sim/TARGET
(build/signoff/model.* for `make model`), because `signoff sim` empties its folder before it
starts, even when it then refuses an argument. `make check`, `make signoff` and `make layout`
leave the sign-off's own runs in build/signoff/NAME, which `make datasheet` reads. A VDD, SEED or
SAMPLES that is not a number, a SAMPLES under 2 or a CORNER that signoff/phalanxpad.toml does
not have stops `make mc` and `make model` before anything is drawn, run or emptied, and a VDD
outside 1.62 to 1.98 V is warned of. Every target that simulates or draws stops at once when
$PDK_ROOT/sky130A is missing.

The committed datasheet and the README's generated tables were made by one `make datasheet`
from the sign-off run of fe456ee, its three configurations' folders copied to build/signoff_ci,
and from `make model` of 2026-12-24. The datasheet's first line names the command. The
committed plots in doc/ are made by `make plots` (phalanxpad/plots.py), last run on 2026-12-24.

Bench timing
------------

The sign-off runs its benches in parallel on 8 cores. The whole of `.ci/run` of c94b910, in a
fresh clone with an empty HOME on 8 cores of an Intel Xeon at 2.0 GHz, took 2832 s
(47 min 12 s) from the package installs to the open items, of which the channel's rows took
1262 s and its planted faults 1455 s. That is over the 30 minutes that CI aims at. The same
decks took 1257 s in the `.ci/run` of fe456ee (run A), and the simulator's seconds of all
benches together were 2.6 times those of run A (15387 s against 6007 s). `make datasheet` from
the c94b910 run's folders wrote the committed datasheet and the README's generated tables byte
for byte. The fault pnp_emitter_base_swapped_model reruns the model bench's 30 samples with one
job, and it alone sets the faults' time (Design notes, section CI run over its 30 minutes). The
table gives each bench's runs and the simulator's seconds in the run of c94b910, from the
sign-off's own run folders. It is the list-table that `make timing` (phalanxpad/timing.py)
printed with RUNS set to that clone's build/signoff.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Group
     - Bench
     - Runs
     - Seconds, total
     - Seconds, longest run
   * - esd_strings
     - spec
     - strings
     - 4
     - 11
     - 3
   * - guard_buffer
     - spec
     - follower
     - 30
     - 175
     - 11
   * - phalanxpad
     - faults/array_vref_open/run/spec
     - array_dc
     - 4
     - 704
     - 253
   * - phalanxpad
     - faults/clamp_trigger_capacitor_missing/run/spec
     - clamp_zap
     - 4
     - 11
     - 3
   * - phalanxpad
     - faults/gain_taps_exchanged/run/spec
     - dc
     - 4
     - 217
     - 82
   * - phalanxpad
     - faults/guard_pair_unequal/run/spec
     - dc
     - 30
     - 1099
     - 71
   * - phalanxpad
     - faults/pd_pullup_inverted/run/spec
     - dc
     - 1
     - 79
     - 79
   * - phalanxpad
     - faults/pnp_emitter_base_swapped/run/spec
     - dc
     - 4
     - 306
     - 95
   * - phalanxpad
     - faults/pnp_emitter_base_swapped_model/run/spec
     - model
     - 30
     - 2838
     - 137
   * - phalanxpad
     - faults/startup_injector_removed/run/spec
     - startup
     - 4
     - 555
     - 260
   * - phalanxpad
     - faults/startup_injector_removed_bias/run/spec
     - startup
     - 4
     - 535
     - 265
   * - phalanxpad
     - spec
     - array_ac
     - 4
     - 86
     - 24
   * - phalanxpad
     - spec
     - array_dc
     - 8
     - 915
     - 136
   * - phalanxpad
     - spec
     - array_hbm
     - 1
     - 216
     - 216
   * - phalanxpad
     - spec
     - array_noise
     - 4
     - 60
     - 17
   * - phalanxpad
     - spec
     - array_pd
     - 4
     - 430
     - 158
   * - phalanxpad
     - spec
     - array_startup
     - 4
     - 502
     - 137
   * - phalanxpad
     - spec
     - clamp
     - 4
     - 10
     - 3
   * - phalanxpad
     - spec
     - clamp_zap
     - 4
     - 8
     - 2
   * - phalanxpad
     - spec
     - compare
     - 1
     - 29
     - 29
   * - phalanxpad
     - spec
     - dc
     - 76
     - 2830
     - 58
   * - phalanxpad
     - spec
     - dc_pd
     - 8
     - 164
     - 29
   * - phalanxpad
     - spec
     - hbm
     - 1
     - 160
     - 160
   * - phalanxpad
     - spec
     - hbm_rails
     - 1
     - 23
     - 23
   * - phalanxpad
     - spec
     - input
     - 4
     - 159
     - 41
   * - phalanxpad
     - spec
     - loop
     - 12
     - 70
     - 7
   * - phalanxpad
     - spec
     - model
     - 30
     - 2013
     - 82
   * - phalanxpad
     - spec
     - noise
     - 12
     - 26
     - 3
   * - phalanxpad
     - spec
     - response
     - 12
     - 33
     - 3
   * - phalanxpad
     - spec
     - startup
     - 16
     - 803
     - 197
   * - phalanxpad
     - spec
     - wake
     - 12
     - 322
     - 33
   * - all
     -
     -
     - 337
     - 15387
     -
