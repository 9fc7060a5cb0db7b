| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pad leakage, worst over 0.3 to 0.7 V, at 85 C | at most 2000 | 80 | fA | ff_hot temp=85 | 50 | 80 | met on the schematic |
| Pad leakage, worst over 0.3 to 0.7 V and 30 mismatch samples, 27 C | at most 100 | 0.4 | fA | tt sample 1 | 0.1 | 0.4 | met on the schematic |
| Guard buffer offset at 0.5 V, standard deviation over 30 mismatch samples, untrimmed | at most 2.5 | 1.25 | mV | tt, sigma of 3 samples | 1.25 | 1.25 | met on the schematic |
| Guard tracking error at 0.3 V and 0.7 V, every mismatch sample, ss 1.62 V 0 C | at most 10 | 5.5 | mV | ss_cold sample 2 | 2.5 | 5.5 | met on the schematic |
| Channel input-referred noise, 0.5 to 100 Hz, electrode and ESD network included (.noise estimate) | at most 8 | 4.5 | uVrms | ff_hot | 3.25 | 4.5 | met on the schematic |
| Guard buffer phase margin into the 20 pF guard pad load | at least 60 | 89.5 | deg | ss_cold | 89.5 | 90.5 | met on the schematic |
| Preamplifier phase margin at a closed-loop gain of 10 | at least 60 | 82 | deg | ff_hot | 82 | 86.5 | met on the schematic |
| Time after the supply passes 90 % until the guard stays within 1 mV of its final offset from the pad, 1 ms supply ramp, electrode charged to 0.5 V | at most 5 | 0.0095 | ms | ss_cold | 0.0042 | 0.0095 | met on the schematic |
| Supply current, whole channel, settled after start-up | at most 50 | 24.5 | uA | tt | 24.5 | 24.5 | met on the schematic |
| Channel gain, pad within 30 mV of the 0.5 V reference, typical | at least 9.9, at most 10.1 | 9.975 | V/V | tt | 9.975 | 9.975 | met on the schematic |
| Channel gain, pad within 30 mV of the 0.5 V reference | at least 9.8, at most 10.2 | 9.95 | V/V | fs_hot | 9.95 | 9.98 | met on the schematic |
| Mean leakage of the plain double-diode pad of equal diode area over that of phalanxpad, 27 C | at least 7.5 | 262 | x | tt | 262 | 262 | met on the schematic (stretch) |
| Guard tracking error at 0.3 V, fs and ff at 85 C (project row) | at most 10 | 4 | mV | fs_hot | 2 | 4 | met on the schematic |
| Pad capacitance at 10 Hz with the guard following, electrode at 0.5 V (project row) | no limit | 66 | fF | tt | 66 | 82 | measured on the schematic (stretch) |
| Pad capacitance at 10 Hz with the guard held at its operating point, electrode at 0.5 V (project row) | no limit | 575 | fF | tt | 531 | 649 | measured on the schematic (stretch) |
| Guard pad drive, the DC current out of GPAD at which GPAD leaves 10 mV of the pad at 0.5 V, load ramped over 2 ms (project row) | no limit | 0.2 | uA | tt | 0.18 | 0.205 | measured on the schematic (stretch) |
| Guard pad drive, the DC current into GPAD at which GPAD leaves 10 mV of the pad at 0.5 V, load ramped over 2 ms (project row) | no limit | 0.215 | uA | tt | 0.19 | 0.24 | measured on the schematic (stretch) |
| Largest excursion of the pad from its starting level during power-up, 1 ms supply ramp, electrode charged (project row) | no limit | 1.75 | mV | tt | 0.75 | 16.25 | measured on the schematic (stretch) |
| Bottom of the linear input range, the pad voltage below 0.5 V where dOUT/dPAD leaves 10 % of its value at 0.5 V (project row) | no limit | 0.4625 | V | fs_hot | 0.457 | 0.4625 | measured on the schematic |
| Top of the linear input range, the pad voltage above 0.5 V where dOUT/dPAD leaves 10 % of its value at 0.5 V (project row) | no limit | 0.64 | V | ff_hot | 0.605 | 0.64 | measured on the schematic |
| Time after the supply passes 90 % until the guard stays within 1 mV of its final offset from the pad, electrode charged to 0.3 V and to 0.7 V, 1 ms supply ramp (project row) | at most 5 | 0.0105 | ms | ss_cold vpad=0.7 | 0.0037 | 0.0105 | met on the schematic |
| Largest excursion of the pad from its starting level during power-up, electrode charged to 0.7 V, 1 ms supply ramp (project row) | no limit | 103.5 | mV | fs_hot vpad=0.7 | 19.75 | 103.5 | measured on the schematic |
| Time from the start of the supply ramp until the pad stays within 1 mV of its starting level, electrode charged to 0.7 V, extrapolated from the run's last 5 ms (project row) | no limit | 4.5 | s | fs_hot vpad=0.7 | 2.875 | 4.5 | measured on the schematic |
| Mean pad leakage over 0.3 to 0.7 V from the model, mean of 30 mismatch samples, 85 C | no limit | 52.5 | fA | tt temp=85, mean of 3 samples | 52.5 | 52.5 | measured on the schematic |
| Mean pad leakage over 0.3 to 0.7 V from the transistors, paired with the model sample by sample, 85 C | no limit | 50 | fA | tt temp=85, mean of 3 samples | 50 | 50 | measured on the schematic |
| Mean of \|I - I_T\| over 0.3 to 0.7 V from the model, mean of 30 mismatch samples, 85 C (project row) | no limit | 12.5 | fA | tt temp=85, mean of 3 samples | 12.5 | 12.5 | measured on the schematic |
| Mean of \|I - I_T\| over 0.3 to 0.7 V from the transistors, paired with the model, 85 C (project row) | no limit | 12 | fA | tt temp=85, mean of 3 samples | 12 | 12 | measured on the schematic |
| Pad leakage of the array, worst of any tile at any point of the electrodes swept together over 0.3 to 0.7 V and of electrode 1 swept alone beside neighbours at 0.3, 0.7 and 0.5 V, 85 C (project row) | at most 2000 | 615 | fA | ff_hot temp=85 | 450 | 615 | met on the schematic |
| Guard tracking error of the array, worst of any tile with its electrode at 0.3 V and at 0.7 V, in the sweeps together and alone (project row) | at most 10 | 4.25 | mV | fs_hot | 2.25 | 4.25 | met on the schematic |
| Lowest tile gain of the array, electrodes swept together, pad within 30 mV of the 0.5 V reference (project row) | at least 9.8, at most 10.2 | 9.985 | V/V | ss_cold | 9.955 | 9.985 | met on the schematic |
| Highest tile gain of the array, electrodes swept together, pad within 30 mV of the 0.5 V reference (project row) | at least 9.8, at most 10.2 | 9.99 | V/V | ss_cold | 9.96 | 9.99 | met on the schematic |
| Crosstalk at 10 Hz, worst of OUT2, OUT3 and OUT4 over OUT1 with electrode 1 driven alone and the others at 0.5 V (project row) | at most -70 | -72 | dB | ff_hot | -74 | -72 | met on the schematic |
| Largest change of a fixed tile's OUT/10 while electrode 1 is swept over 0.3 to 0.7 V, tiles 2 to 4 held at 0.5 V (project row) | no limit | 47 | uV | ff_hot | 30 | 47 | measured on the schematic (stretch) |
| Input-referred noise of tile 2 with all four tiles running and every electrode at 0.5 V, 0.5 to 100 Hz, electrode and ESD network included (.noise estimate) (project row) | at most 8 | 7 | uVrms | ff_hot | 3.25 | 7 | met on the schematic |
| Time after the supply passes 90 % until the slowest tile's guard stays within 1 mV of its final offset from its pad, electrodes charged to 0.3, 0.5, 0.7 and 0.5 V, 1 ms supply ramp (project row) | at most 5 | 0.0132 | ms | ss_cold | 0.005 | 0.0132 | met on the schematic |
| Supply current, four-channel array, settled after start-up (project row) | at most 200 | 88.5 | uA | tt | 88.5 | 88.5 | met on the schematic |
| Preamplifier input offset at the 0.5 V reference, standard deviation over 30 mismatch samples (project row) | no limit | 0.21 | mV | tt, sigma of 3 samples | 0.21 | 0.21 | measured on the schematic (stretch) |
| Closed-loop -3 dB bandwidth from the electrode to OUT against its 10 Hz gain, gain 10, 10 pF load (project row) | no limit | 50 | kHz | ff_hot | 31 | 50 | measured on the schematic (stretch) |
| Supply rejection at 50 Hz referred to the input, the gain from the electrode to OUT over the gain from the supply source to OUT, gain 10 (project row) | no limit | 72 | dB | fs_hot | 71 | 72 | measured on the schematic (stretch) |
| Channel gain at gain code 01, pad within 30 mV of the 0.5 V reference (project row) | at least 4.9, at most 5.1 | 4.998 | V/V | tt gain_code=1 | 4.997 | 4.998 | met on the schematic |
| Channel gain at gain code 10, pad within 30 mV of the 0.5 V reference (project row) | at least 1.96, at most 2.04 | 1.9998 | V/V | ss_cold gain_code=2 | 1.9995 | 1.9998 | met on the schematic |
| Bottom of the linear input range at gain code 10, the pad voltage below 0.5 V where dOUT/dPAD leaves 10 % of its value at 0.5 V (project row) | at most 0.3 | 0.2856 | V | fs_hot gain_code=2 | 0.2798 | 0.2856 | met on the schematic |
| Top of the linear input range at gain code 10, the pad voltage above 0.5 V where dOUT/dPAD leaves 10 % of its value at 0.5 V (project row) | at least 0.7 | 0.7194 | V | ff_hot gain_code=2 | 0.7194 | 0.72 | met on the schematic |
| Preamplifier phase margin at a closed-loop gain of 5, 10 pF load, Tian's double injection (project row) | at least 60 | 97 | deg | ff_hot gain_code=1 | 97 | 105 | met on the schematic |
| Preamplifier phase margin at a closed-loop gain of 2, 10 pF load, Tian's double injection (project row) | at least 60 | 80.5 | deg | ff_hot gain_code=2 | 80.5 | 87.5 | met on the schematic |
| Closed-loop -3 dB bandwidth from the electrode to OUT against its 10 Hz gain, gain 5, 10 pF load (project row) | no limit | 76 | kHz | ff_hot gain_code=1 | 49 | 76 | measured on the schematic (stretch) |
| Closed-loop -3 dB bandwidth from the electrode to OUT against its 10 Hz gain, gain 2, 10 pF load (project row) | no limit | 644 | kHz | ff_hot gain_code=2 | 371 | 644 | measured on the schematic (stretch) |
| Channel input-referred noise at gain code 01, 0.5 to 100 Hz (.noise estimate) (project row) | no limit | 6.8 | uVrms | ff_hot gain_code=1 | 3.3 | 6.8 | measured on the schematic (stretch) |
| Channel input-referred noise at gain code 10, 0.5 to 100 Hz (.noise estimate) (project row) | no limit | 6.9 | uVrms | ff_hot gain_code=2 | 3.4 | 6.9 | measured on the schematic (stretch) |
| Time after G0 rises, gain 10 to 5 while running, until OUT stays within 10 mV of its final value, electrode at 0.52 V (project row) | no limit | 0.0077 | ms | ss_cold event=2 | 0.0047 | 0.0077 | measured on the schematic (stretch) |
| Time after G1 rises, gain 10 to 2 while running, until OUT stays within 10 mV of its final value, electrode at 0.52 V (project row) | no limit | 0.004 | ms | ss_cold event=1 | 0.0025 | 0.004 | measured on the schematic (stretch) |
| Supply current with PD high, averaged over 0.3 ms of a transient (project row) | at most 10 | 7.2 | uA | tt | 7.2 | 7.2 | met on the schematic |
| Pad leakage with PD high, worst over 0.3 to 0.7 V, at 85 C (project row) | at most 2000 | 609 | fA | ff_hot temp=85 | 449 | 609 | met on the schematic |
| OUT about the 0.5 V reference with PD high, electrode at 0.5 V (project row) | no limit | 71 | mV | fs_hot | 0 | 71 | measured on the schematic (stretch) |
| Time after PD falls until OUT stays within 10 mV of its final value, gain 10, electrode at 0.52 V (project row) | at most 1 | 0.0099 | ms | ss_cold | 0.0057 | 0.0099 | met on the schematic |
| Time after the supply passes 90 % until the guard stays within 1 mV of its final offset from the pad, PD high from power-up and released 5 ms after the 1 ms ramp, electrode at 0.52 V (project row) | at most 5 | 0.012 | ms | ss_cold pd_release=0.006 vpad=0.52 | 0.0053 | 0.012 | met on the schematic |
| Time after PD falls until OUT stays within 10 mV of its final value, in a run that powered up with PD high, gain 10, electrode at 0.52 V (project row) | at most 1 | 0.008 | ms | ss_cold pd_release=0.006 vpad=0.52 | 0.0045 | 0.008 | met on the schematic |
| Crosstalk at 10 Hz as array_crosstalk_db, VREF from a 1 kohm source (project row) | no limit | -52 | dB | ff_hot | -53.9 | -52 | measured on the schematic (stretch) |
| Crosstalk at 10 Hz as array_crosstalk_db, VREF from a 10 kohm source (project row) | no limit | -32.7 | dB | ff_hot | -34.5 | -32.7 | measured on the schematic (stretch) |
| Largest settled change of OUT2, OUT3 or OUT4 over 10 when tile 1 wakes from power-down, electrode 1 at 0.55 V, electrodes 2 to 4 at 0.5 V (project row) | no limit | 12.1 | uV | ff_hot | 9.3 | 12.1 | measured on the schematic (stretch) |
| Largest peak excursion of OUT2, OUT3 or OUT4 from its starting level over 10 while tile 1 wakes from power-down, electrode 1 at 0.55 V, electrodes 2 to 4 at 0.5 V (project row) | no limit | 12.1 | uV | ff_hot | 9.3 | 12.1 | measured on the schematic (stretch) |
| Time after the supply passes 90 % until the supply current stays within 5 % of its settled value, bias core held off until then, electrode charged to 0.5 V, 1 ms supply ramp (project row) | at most 0.02 | 0.0013 | ms | ss_cold | 0.001 | 0.0013 | met on the schematic |
| Rail clamp idle current, settled after a 1 ms supply ramp (project row) | at most 1 | 0.0068 | uA | ff_hot | 0.0001 | 0.0068 | met on the schematic |
| Supply current, whole channel, settled after start-up, at every corner (project row) | at most 50 | 34.2 | uA | ff_hot | 19 | 34.2 | met on the schematic |
| Current that the tile draws from VREF, largest magnitude over 0.3 to 0.7 V, gain code 00 (project row) | no limit | 0.35 | uA | ff_hot | 0.3 | 0.35 | measured on the schematic (stretch) |
| Bottom of the linear input range at gain code 01, as linear_g2_low (project row) | no limit | 0.42 | V | fs_hot gain_code=1 | 0.405 | 0.42 | measured on the schematic (stretch) |
| Top of the linear input range at gain code 01, as linear_g2_high (project row) | no limit | 0.72 | V | tt gain_code=1 | 0.7 | 0.72 | measured on the schematic (stretch) |
| OUT at the bottom of the linear input range, gain code 00 (project row) | no limit | 0.1 | V | fs_hot | 0.07 | 0.1 | measured on the schematic (stretch) |
| OUT at the top of the linear input range, gain code 00 (project row) | no limit | 1.9 | V | ff_hot | 1.58 | 1.9 | measured on the schematic (stretch) |
| OUT at the bottom of the linear input range, gain code 01 (project row) | no limit | 0.08 | V | fs_hot gain_code=1 | 0.05 | 0.08 | measured on the schematic (stretch) |
| OUT at the top of the linear input range, gain code 01 (project row) | no limit | 1.6 | V | tt gain_code=1 | 1.45 | 1.6 | measured on the schematic (stretch) |
| OUT at the bottom of the linear input range, gain code 10 (project row) | no limit | 0.071 | V | fs_hot gain_code=2 | 0.06 | 0.071 | measured on the schematic (stretch) |
| OUT at the top of the linear input range, gain code 10 (project row) | no limit | 0.94 | V | tt gain_code=2 | 0.938 | 0.94 | measured on the schematic (stretch) |
| HBM tester's peak current into a short, 2 kV (project row) | at least 1.2, at most 1.46 | 1.247 | A | tt | 1.247 | 1.247 | met on the schematic |
| HBM tester's 10 to 90 % current rise into a short, 2 kV (project row) | at least 2, at most 10 | 6.06 | ns | tt | 6.06 | 6.06 | met on the schematic |
