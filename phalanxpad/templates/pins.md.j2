| Pin | Direction | Range | Function | Bond pad |
|---|---|---|---|---|
| PAD | input | 0.3 to 0.7 V in operation, clamped to VDD and VSS by the ESD strings | Electrode input | may be bonded |
| GPAD | output | follows PAD, 20 pF load | Guard pad for the board's guard trace, 500 ohm from the guard buffer | may be bonded |
| VREF | input | 0.5 V, source at most 100 ohm from DC to 100 Hz | Reference of the preamplifier | must not be bonded |
| OUT | output | {{ out_range }}, 10 pF load | Preamplifier output, G x (PAD - VREF) + VREF with G set by G1 and G0 | must not be bonded |
| G0 | input | CMOS, VSS or VDD | Gain select, low bit | must not be bonded |
| G1 | input | CMOS, VSS or VDD | Gain select, high bit | must not be bonded |
| PD | input | CMOS, VSS or VDD | Power-down of the preamplifier, asserted high | must not be bonded |
| VDD | supply | 1.62 to 1.98 V | Supply | may be bonded |
| VSS | ground | 0 V | Ground and substrate | may be bonded |

| Pin | Direction | Range | Function | Bond pad |
|---|---|---|---|---|
| PAD1 to PAD4 | input | as PAD | Electrode inputs, one a tile | may be bonded |
| GPAD1 to GPAD4 | output | as GPAD | Guard pads, one a tile | may be bonded |
| VREF | input | as VREF | Reference shared by the four tiles | must not be bonded |
| OUT1 to OUT4 | output | as OUT | Preamplifier outputs, one a tile | must not be bonded |
| G0 | input | as G0 | Gain select, low bit, shared by the four tiles | must not be bonded |
| G1 | input | as G1 | Gain select, high bit, shared by the four tiles | must not be bonded |
| PD1 to PD4 | input | as PD | Power-down of each tile's preamplifier | must not be bonded |
| VDD | supply | as VDD | Supply shared by the four tiles | may be bonded |
| VSS | ground | 0 V | Ground and substrate shared by the four tiles | may be bonded |
