Design review
=============

The plan of phalanxpad was read against the specification before circuit work, once by
three readers who each hunted one kind of fault and once more by a second reading of the
plan. Neither reading ran a simulation. The table keeps each case that held, the fix that
was taken and the run or test that now covers it. No limit of the specification was eased.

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
     - known-answer test of the dc bench's method (tests of the leakage extraction); the
       model bench itself is not built yet and stands in the pending list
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
     - Each junction type gets its own bias sign.
     - not built yet (model)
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
     - rows offset_sigma and track_slow_cold; make mc at 200 samples is not run yet and
       stands in the pending list
   * - The CI time left out the planted faults and rested on an unmeasured time a run.
     - minor
     - One whole-channel dc run is timed and the whole CI run is quoted in the README.
     - README (one dc run and the whole CI run are timed there)
