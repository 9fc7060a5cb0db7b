Model of leakage and noise
==========================

The model writes the pad current as the sum over the pad-side junctions of the strings, each
at its own forward bias. The guard error V_os = GUARD - PAD forward biases the pnp cells (P+
on the pad, N-well on the centre) by -V_os and the npn cells (p-well on the centre, N+ on the
pad) by +V_os. A pnp's current flows into the pad and an npn's flows out of it:

.. code-block:: text

   I_k(v) = I_T,k + I_S,k (1 + 1/beta_k) (exp(v / n_k V_T) - 1) + I_SE,k (exp(v / n_E,k V_T) - 1)

   I_pad(V) = I_pnp(-V_os(V)) - I_npn,primary(+V_os(V)) - I_npn,secondary(+V_os(V))

I_T is the pnp's transport into the substrate at zero bias, which is its I_S. The npn has
none, because its collector sits on its base, and its diffusion term is I_S / beta. The
equations are in phalanxpad/model.py.

Parameters
----------

Every parameter comes from a run of the same corner and mismatch sample, never from a typed
constant. The model bench (phalanxpad/model_bench.py) writes one deck a sample that first
sweeps the channel over 0.3 to 0.7 V and then closes four links that force PAD, GUARD, CPL and
CSL. The guard and the two lower centres are then stepped apart from the pad in turn, from
50 mV of reverse bias to 0.3 V of forward bias, so that the pnp cells, the primary npn cells and
the secondary npn cells each have a sweep of their own. Every sweep steps by 10 mV. Both runs
share one parse, so the strings carry the same mismatch draw in each. The fit takes I_T from
the zero point and fits I_S (1 + 1/beta), n, I_SE and n_E to the rest, on residuals relative to
each point. V_os(V) is the channel run's own GUARD - PAD.

The deck takes every leaf (esd_strings, guard_ota, preamp_ota, preamp_feedback, bias,
rail_clamp) from the sign-off's netlist, so the drawn leaves are simulated from their
extraction, and only the levels above (esd_wells, guard_buffer, preamp, phalanxpad) from
spice/. The bench checks before it simulates that no subcircuit is defined twice and that no
leaf comes from spice/.

At tt and 85 C the nominal fit of `make model` (2026-12-24, on the design with the gain select
and power-down, both drawn leaves extracted) gives the following for each group.

.. list-table::
   :header-rows: 1

   * - Group
     - I_T (fA)
     - Diffusion term (fA)
     - n
     - I_SE (fA)
     - n_E
   * - 170 pnp cells (PAD and IN)
     - 331.9
     - 345.7
     - 1.034
     - 909
     - 1.645
   * - 40 primary npn cells
     - 0
     - 381.6
     - 1.042
     - 1255
     - 1.792
   * - 4 secondary npn cells
     - 0
     - 21.0
     - 1.041
     - 71.7
     - 1.792

The fit's worst error over each sweep is 0.002 % at 85 C and 0.016 % at 27 C in the same run.
At 27 C the I_SE terms carry 98 % of the pad's conductance to the guard (0.70 of 0.71 fA/mV).
That conductance is the sum over the three groups of dI/dv from the 27 C fit, taken at the
guard error that the channel run gives at 0.5 V (-0.34 mV). Without the I_SE terms the model
would read the part of the leakage set by the guard error 53 times low at 27 C.

Model and transistors
---------------------

The model's mean leakage, the mean of \|I\| over 0.3 to 0.7 V, is paired with the transistors'
own from the same channel run. Over the 30 samples of `make model` (seed 7, 2026-12-24) at tt
and 85 C:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Difference
   * - Mean leakage
     - 363.5 fA
     - 363.5 fA
     - 0.0025 %
   * - Part set by the guard error, mean of \|I - I_T\|
     - 94.78 fA
     - 95.02 fA
     - 0.25 %

The transport is 331.0 to 332.9 fA of the 85 C mean in every sample, so the second line is the
one that tests the offset terms. The sign-off holds the first to 25 % (goal
model_agreement_pct) and the second to 25 % (goal model_offset_agreement_pct), and the
project row model_leak_hot holds the model's mean to the specification's 2 pA. The sign-off
reads these rows over another 30 samples, drawn with its own fixed seeds, so its means differ
from the figures above.

Planted faults seen by the model
--------------------------------

The sign-off's fault run plants the pad-side pnp cells with emitter and base swapped twice,
once for leak_hot and once for the model's own row model_leak_hot, which reads the model bench
over 30 mismatch samples at tt and 85 C. The figure that each row read is in Verification,
section Planted faults, with the sign-off run that made it. With the cells swapped, the N-well
sits on the pad and its junction to the substrate leaks into it, which the model reads as
transport at zero bias, so the model's mean rises far above the 2 pA limit. The guard input
pair drawn unequal is caught by track_slow_cold, and no fault run reads the model on it.

Noise
-----

The model's input-referred noise at the pad is the sum of five terms. Each current noise
reaches the pad through the electrode's impedance Z_e (1 Gohm parallel with 1 nF), because
the pad's own admittance is far below the electrode's in the band:

.. code-block:: text

   S(f) = 4kT Re(Z_e) + |Z_e|^2 [ N KF I_B^AF / f + 2q N (I_B + I_C) + e_g(f)^2 g_j^2 ] + e_n(f)^2

e_n is the preamplifier's input noise density from its own .noise run at gain 10, with the bias
block and the input held at 0.5 V. e_g is the guard buffer's output noise as a unity follower
into 20 pF, from a run of its own, and g_j the pad-side junctions' conductance to the guard,
from the leakage model at the guard error that the channel run gives at 0.5 V. KF and AF are
read from the kit's card for pnp_05v5_W0p68L0p68, and I_B and I_C from a one-cell operating
point with the emitter and base at 0.5 V. N is the number of pnp cells with the emitter on PAD
or IN, counted in the extracted strings (170). ngspice places the base current's flicker and
its shot noise between the internal base and emitter and the collector's shot noise between the
internal collector and emitter. With the emitter at the base's level both currents are the
N-well's leakage, so every one of these terms lands on the pad. The block decks are written by
phalanxpad/model_noise.py and run by the model bench. The band is 0.5 to 100 Hz.

The model bench at the four corners, beside the noise bench at gain 10 of the same `make model`
run on 2026-12-24 (uVrms):

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise bench
     - Model
     - Preamplifier
     - pnp flicker
     - Electrode
     - pnp shot
     - Guard
   * - tt
     - 3.432
     - 3.430
     - 3.31
     - 0.014
     - 0.90
     - 0.064
     - 0.0005
   * - ss_cold
     - 3.257
     - 3.256
     - 3.14
     - 0.0004
     - 0.86
     - 0.007
     - 0.00004
   * - ff_hot
     - 6.790
     - 6.789
     - 3.66
     - 5.07
     - 0.98
     - 2.46
     - 0.064
   * - fs_hot
     - 6.793
     - 6.792
     - 3.67
     - 5.06
     - 0.98
     - 2.46
     - 0.057

The terms add in power, so a term's share is the square of its ratio to the model's total.
The preamplifier carries 93 % of the noise power at tt and ss_cold. At 85 C each pad-side pnp
cell draws about 1.13 pA of base current, and over the 170 cells its flicker term carries
56 % of the power at ff_hot and its shot term 13 %, so the cell count is set by the noise
row. Without the shot term the model reads 6.8 % low at ff_hot. The guard's noise reaches the
pad only through g_j and stays under 0.07 uVrms. The model's spectrum at the noisiest corner,
fs_hot in this run, is in build/model/noise_spectrum.png.

Over temperature
----------------

`make model` fits the junctions at nine temperatures from 0 to 85 C without mismatch, draws
10,000 offsets from a normal distribution of the sigma that the Makefile names (MC_SIGMA_MV,
from the longest mismatch run), and adds each to the nominal V_os(V). It writes
build/model/summary.json and a plot of the leakage against temperature. The run of 2026-12-24
draws with that sigma, which is given in Verification, section Long mismatch runs. The paired
run's own sigma is 1.09 mV over its 30 samples at 85 C. The run gave the following.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Mean over draws
     - Largest \|I\|, median
     - Largest \|I\|, 99th percentile
     - Transistors, nominal
   * - 0 C
     - 0.0848 fA
     - 0.175 fA
     - 0.313 fA
     - 0.0645 fA
   * - 27 C
     - 1.10 fA
     - 2.24 fA
     - 4.04 fA
     - 0.850 fA
   * - 50 C
     - 8.61 fA
     - 16.5 fA
     - 29.7 fA
     - 7.20 fA
   * - 85 C
     - 376.0 fA
     - 516.3 fA
     - 708.5 fA
     - 375.0 fA

Every draw lies under 2 pA at 85 C, so the yield against the leakage limit is 100 % of the
10,000 draws. With the specification's largest offset sigma of 2.5 mV the yield is also
100 %. The figures in this section are the model's, except the last column.
