# Datasheet generator

import argparse
import csv
import datetime
import json
import math
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from phalanxpad.measure import ExtractionError, fit_from_figures, time_to_band


class DatasheetError(Exception):
    pass


TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# blocks of each bench, in the words of the datasheet
CHANNEL_CELLS = ["esd_strings", "guard_ota", "bias", "preamp_ota", "preamp_feedback", "rail_clamp"]
BENCH_CELLS = {"compare": CHANNEL_CELLS + ["plain_pad"]}
BLOCK_WORDS = {"preamp_ota": "preamp", "preamp_feedback": "preamp", "plain_pad": "the plain pad", "rail_clamp": "the rail clamp"}


NO_TUNNELLING = "gate tunnelling not modelled"


@dataclass
class Entry:
    row: str
    parameter: str
    conditions: str


SECTIONS = [
    ("Pad", [
        Entry("leak_hot", "Pad leakage", "worst over 0.3 to 0.7 V, 85 C with the process and supply of {corners}, "
              + NO_TUNNELLING),
        Entry("leak_typ", "Pad leakage", "worst over 0.3 to 0.7 V, 27 C, " + NO_TUNNELLING),
        Entry("leak_ratio", "Plain pad over phalanxpad, mean leakage", "27 C, plain pad of equal diode area, "
              + NO_TUNNELLING),
        Entry("cpad", "Pad capacitance, guard following", "10 Hz, electrode at 0.5 V"),
        Entry("cpad_held", "Pad capacitance, guard held (for reference)", "10 Hz, electrode at 0.5 V"),
        Entry("noise", "Input-referred noise", "0.5 to 100 Hz, electrode and ESD network included, .noise estimate"),
    ]),
    ("Guard buffer", [
        Entry("offset_sigma", "Offset, standard deviation", "GUARD - PAD at 0.5 V, untrimmed"),
        Entry("track_slow_cold", "Tracking error", "GUARD - PAD, magnitude at 0.3 V and 0.7 V"),
        Entry("track_low_hot", "Tracking error", "GUARD - PAD, magnitude at 0.3 V"),
        Entry("pm_guard", "Phase margin", "20 pF guard pad load"),
        Entry("gpad_source", "Guard pad drive, sourced", "DC current out of GPAD with GPAD within 10 mV of the pad at 0.5 V"),
        Entry("gpad_sink", "Guard pad drive, sunk", "DC current into GPAD with GPAD within 10 mV of the pad at 0.5 V"),
    ]),
    ("Preamplifier", [
        Entry("gain_typ", "Gain", "pad within 30 mV of the 0.5 V reference"),
        Entry("gain", "Gain", "pad within 30 mV of the 0.5 V reference"),
        Entry("linear_low", "Linear input range, bottom", "pad voltage below 0.5 V where dOUT/dPAD leaves 10 % of its value at 0.5 V"),
        Entry("linear_high", "Linear input range, top", "pad voltage above 0.5 V where dOUT/dPAD leaves 10 % of its value at 0.5 V"),
        Entry("pm_preamp", "Phase margin", "closed-loop gain of 10, 10 pF load, Tian's double injection"),
        Entry("preamp_offset_sigma", "Input offset, standard deviation", "at the 0.5 V reference, gain 10"),
        Entry("bw_g10", "Closed-loop bandwidth", "-3 dB from the electrode to OUT, gain 10"),
        Entry("psrr_50hz", "Supply rejection", "50 Hz, referred to the input, gain 10"),
    ]),
    ("Gain modes", [
        Entry("gain_5", "Gain", "G1 G0 = 01, pad within 30 mV of the 0.5 V reference"),
        Entry("gain_2", "Gain", "G1 G0 = 10, pad within 30 mV of the 0.5 V reference"),
        Entry("linear_g2_low", "Linear input range, bottom", "G1 G0 = 10, pad voltage below 0.5 V where dOUT/dPAD leaves 10 % "
              "of its value at 0.5 V"),
        Entry("linear_g2_high", "Linear input range, top", "G1 G0 = 10, as above, above 0.5 V"),
        Entry("pm_preamp_g5", "Phase margin", "G1 G0 = 01, 10 pF load, Tian's double injection"),
        Entry("pm_preamp_g2", "Phase margin", "G1 G0 = 10, 10 pF load, Tian's double injection"),
        Entry("bw_g5", "Closed-loop bandwidth", "-3 dB, G1 G0 = 01"),
        Entry("bw_g2", "Closed-loop bandwidth", "-3 dB, G1 G0 = 10"),
        Entry("noise_g5", "Input-referred noise", "0.5 to 100 Hz, G1 G0 = 01, .noise estimate"),
        Entry("noise_g2", "Input-referred noise", "0.5 to 100 Hz, G1 G0 = 10, .noise estimate"),
        Entry("gain_settle_g5", "Settling after a gain change", "G0 rising while running, OUT within 10 mV of its final value, "
              "electrode at 0.52 V"),
        Entry("gain_settle_g2", "Settling after a gain change", "G1 rising while running, as above"),
    ]),
    ("Power-down", [
        Entry("idd_pd", "Supply current", "PD high, from a transient"),
        Entry("leak_hot_pd", "Pad leakage", "PD high, worst over 0.3 to 0.7 V, 85 C with the process and supply of {corners}, "
              + NO_TUNNELLING),
        Entry("pd_out", "OUT - VREF", "PD high, electrode at 0.5 V"),
        Entry("wake_ms", "Wake time", "PD falling until OUT stays within 10 mV of its final value, gain 10, electrode at 0.52 V"),
        Entry("startup_pd", "Start-up time", "powered up with PD high, PD released 5 ms after the ramp, electrode at 0.52 V"),
        Entry("wake_powerup", "Wake time", "in the same run, from PD falling"),
    ]),
    ("Supply and start-up", [
        Entry("idd", "Supply current", "whole channel, settled after start-up"),
        Entry("startup", "Start-up time", "supply passing 90 % until the guard's offset from the pad stays within 1 mV "
              "of its final value, 1 ms ramp, electrode at 0.5 V"),
        Entry("startup_ends", "Start-up time", "as above, electrode at 0.3 V and at 0.7 V"),
        Entry("pad_droop", "Pad droop at power-up", "largest excursion of the pad from its starting level, 1 ms ramp, electrode charged to 0.5 V"),
        Entry("pad_droop_high", "Pad droop at power-up", "as above, electrode charged to 0.7 V"),
        Entry("pad_recovery_high", "Pad recovery after power-up", "from the start of the ramp until the pad stays within 1 mV of its "
              "starting level, electrode charged to 0.7 V, extrapolated with the electrode's 1 s time constant"),
    ]),
    ("Array of four channels", [
        Entry("array_leak_hot", "Pad leakage, any tile", "worst over 0.3 to 0.7 V, electrodes together and electrode 1 alone beside "
              "neighbours at 0.3, 0.5 and 0.7 V, 85 C with the process and supply of {corners}, " + NO_TUNNELLING),
        Entry("array_track", "Tracking error, any tile", "GUARD - PAD, magnitude at 0.3 V and 0.7 V, in the same sweeps"),
        Entry("array_gain", "Gain, lowest tile", "electrodes together, pad within 30 mV of the 0.5 V reference"),
        Entry("array_gain_high", "Gain, highest tile", "electrodes together, pad within 30 mV of the 0.5 V reference"),
        Entry("array_crosstalk_db", "Crosstalk", "10 Hz, worst of OUT2 to OUT4 over OUT1, electrode 1 driven alone"),
        Entry("array_crosstalk_1k_db", "Crosstalk", "as above, VREF's source 1 kohm"),
        Entry("array_crosstalk_10k_db", "Crosstalk", "as above, VREF's source 10 kohm"),
        Entry("array_shift_uv", "Input shift of a neighbour", "largest change of OUT/10 of tiles 2 to 4 at 0.5 V while electrode 1 "
              "sweeps 0.3 to 0.7 V"),
        Entry("array_noise", "Input-referred noise, tile 2", "0.5 to 100 Hz, all four tiles running, .noise estimate"),
        Entry("array_ready", "Start-up time, slowest tile", "as the channel's, electrodes charged to 0.3, 0.5, 0.7 and 0.5 V"),
        Entry("array_idd", "Supply current", "whole array, settled after start-up"),
        Entry("array_pd_shift_uv", "Input shift of a neighbour when a tile wakes", "settled change of OUT/10 of tiles 2 to 4 when "
              "PD1 falls, electrode 1 at 0.55 V, the others at 0.5 V"),
        Entry("array_pd_glitch_uv", "Input glitch of a neighbour when a tile wakes", "largest excursion of OUT/10 of tiles 2 to 4 "
              "in the same run"),
    ]),
]

PLOTS = [
    ("leakage_tt.png", "Pad leakage of phalanxpad and of the plain pad against the electrode voltage, tt, 27 C and 85 C"),
    ("leakage_temperature.png", "Mean pad leakage of phalanxpad and of the plain pad, and their ratio, against temperature, tt"),
    ("noise_spectrum.png", "Input-referred noise density of the channel at each corner (.noise estimate)"),
    ("guard_loop.png", "Guard loop gain and phase at each corner, with the 20 pF guard pad and with GPAD open"),
    ("esd_strings_layout.png", "Layout of esd_strings"),
    ("guard_ota_layout.png", "Layout of guard_ota"),
]
MODEL_PLOTS = {
    "temperature": ("model_leakage_temperature.png", "Pad leakage from the model against temperature"),
    "noise": ("model_noise_spectrum.png", "Noise spectrum from the model"),
}

DESCRIPTION = """\
# phalanxpad datasheet

phalanxpad is the input pad and electrode channel of a dry-electrode biopotential chip on
SKY130. The electrode lands on a pad protected by two-diode ESD strings. A unity-gain guard
buffer follows the protected input and drives the centre of every string, so the pad-side
diodes see only the buffer's tracking error and the pad leaks femtoamperes where a plain
double-diode pad leaks picoamperes when hot. The same buffer drives the guard pad GPAD, which
you connect to the board's guard trace around the electrode's input. A two-stage
preamplifier amplifies the protected input by 10 about the reference VREF, and a
beta-multiplier biases both amplifiers. The channel is continuous-time. Two static modes
make it usable over the whole input range and let you switch off a channel you do not use:
a gain select (G0, G1) and a power-down of the preamplifier (PD).

## Pins

| Pin | Direction | Range | Function | Bond pad |
|---|---|---|---|---|
| PAD | input | 0.3 to 0.7 V in operation, protected to VDD and VSS by the ESD strings | Electrode input | may be bonded |
| GPAD | output | follows PAD, 20 pF load, drive as in the table below | Guard pad for the board's guard trace, 500 ohm from the guard buffer | may be bonded |
| VREF | input | 0.5 V from a buffered reference | Reference of the preamplifier | must not be bonded |
| OUT | output | 0.1 to 1.7 V, 10 pF load | Preamplifier output, G x (PAD - VREF) + VREF with G set by G0 and G1 | must not be bonded |
| G0 | input | CMOS, VSS or VDD | Gain select, low bit | must not be bonded |
| G1 | input | CMOS, VSS or VDD | Gain select, high bit | must not be bonded |
| PD | input | CMOS, VSS or VDD | Power-down of the preamplifier, asserted high | must not be bonded |
| VDD | supply | 1.62 to 1.98 V | Supply | may be bonded |
| VSS | ground | 0 V | Ground and substrate | may be bonded |

Only PAD, GPAD, VDD and VSS have ESD protection, so only they may reach a bond pad. VREF and
OUT are core-side ports for the chip's own reference buffer and converter, and G0, G1 and PD
are core-side CMOS inputs from the chip's own logic at VDD levels. VREF reaches the
preamplifier's gates through its feedback resistors alone, and OUT has only its drains'
junctions, so a zap on either pin would reach thin oxide unclamped. Route both on chip.

## Modes

| G1 | G0 | Gain | Tap of the feedback string | Use |
|---|---|---|---|---|
| 0 | 0 | 10 | 4 of 40 units above VREF | the specification's channel, pad within about -40 and +110 mV of VREF |
| 0 | 1 | 5 | 8 units | pad within about -90 and +220 mV of VREF |
| 1 | 0 | 2 | 20 units | the whole 0.3 to 0.7 V |
| 1 | 1 | 2 | 20 units | as 10 |

The gain is forty units of the feedback string over the selected tap's units, whatever the
sheet resistance. Each tap has its own lead capacitor across the string above it, so the
compensation changes with the tap. You may change G0 and G1 while the channel runs, and OUT
settles as in the table under Gain modes. Tie G0, G1 and PD low for the specification's
channel. Every figure outside the Gain modes and Power-down tables is at gain 10 with PD low.

PD high turns off the preamplifier and the bias block's branch that feeds it. The guard
buffer, the bias core and the rail clamp keep running, because the guard supplies the
strings' centres, so the pad's leakage and the guard's tracking hold while the channel is
powered down. OUT is then undriven and settles towards VREF through the feedback string, a few
tens of microseconds. At 85 C the output devices' leakage holds OUT up to about 71 mV above
VREF (Power-down table). The preamplifier wakes within microseconds of PD falling.

## Array

phalanxpad_array places four channel tiles side by side. Each tile has its own strings,
guard buffer, preamplifier, bias and rail clamp, and only VDD, VSS and VREF cross from tile
to tile, so a tile starts and guards on its own. VREF is routed as a star from its pin, so
that no tile's return current flows in another tile's wire. Each preamplifier returns its
signal current into VREF through R1, so the reference's source resistance sets the
crosstalk between tiles (100 ohm for the figures below). The four rail clamps are in
parallel.

| Pin | Function | Bond pad |
|---|---|---|
| PAD1 to PAD4 | electrode inputs, as PAD | may be bonded |
| GPAD1 to GPAD4 | guard pads, one a tile, as GPAD | may be bonded |
| VREF | shared 0.5 V reference | must not be bonded |
| OUT1 to OUT4 | preamplifier outputs, as OUT | must not be bonded |
| G0, G1 | gain select shared by the four tiles | must not be bonded |
| PD1 to PD4 | power-down of each tile's preamplifier | must not be bonded |
| VDD, VSS | shared supply and ground | may be bonded |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| Electrode | 1 Gohm in parallel with 1 nF |
| PAD, signal range | 0.3 to 0.7 V |
| PAD, range of the gain figures | within 30 mV of VREF |
| GPAD load | 20 pF |
| OUT load | 10 pF |
| VREF source | 0.5 V through 100 ohm |
| G0, G1, PD | driven through 1 kohm with 1 ns edges, low unless a table says otherwise |
"""

NOT_MODELLED = """\
## What the figures do not include

- Gate tunnelling current. About 400 um2 of 1.8 V gate oxide sits on IN, the inputs of the
  guard buffer and of the preamplifier. The kit's 1.8 V MOSFET models have no tunnelling
  current (igcmod = igbmod = 0), so no leakage or input-current figure here includes it.
- Failure under ESD. The stress figures above are voltages and current densities under the
  kit's cards, which have no breakdown for the bipolar cells, are stated for 0 to 5 V for the
  diodes and model no failure current, so they are an indication, not a rating.
- The board's own leakage. Every figure is the chip's, with the electrode as its only
  source. Leakage across the board's surface, and the guard trace's own leakage to other
  nets, which GPAD must supply within its drive, are yours to add.
"""


def _fail(message):
    raise DatasheetError(message)


def read_config(path):
    """A sign-off configuration with its included files merged, as the sign-off reads it."""
    path = Path(path)
    if not path.is_file():
        _fail(f"{path}: no configuration")
    root = path.resolve().parent.parent
    config = tomllib.loads(path.read_text())
    included = config.pop("include", None)
    for name in [included] if isinstance(included, str) else included or []:
        part = root / name
        if not part.is_file():
            _fail(f"{path}: included {name} is missing")
        for key, value in tomllib.loads(part.read_text()).items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            else:
                config.setdefault(key, value)
    return config


def read_table(path):
    """Limit, unit and status of each row of the sign-off's spec/table.md, by its about text."""
    path = Path(path)
    if not path.is_file():
        _fail(f"{path}: no sign-off table")
    rows = {}
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        _fail(f"{path}: no rows in the table")
    # split on the pipes between cells, not on a pipe escaped inside one (|I - I_T|)
    cells = [[cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
             for line in lines]
    if cells[0] != TABLE_HEADER:
        _fail(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    for number, row in enumerate(cells[2:], 3):
        if len(row) != len(TABLE_HEADER) or not lines[number - 1].startswith("|"):
            _fail(f"{path}:{number}: {len(row)} cells where the header names {len(TABLE_HEADER)}")
        rows[row[0]] = dict(zip(TABLE_HEADER, row))
    return rows


def read_values(path):
    """Every value of the sign-off's spec/values.csv, by row, in the order written."""
    path = Path(path)
    if not path.is_file():
        _fail(f"{path}: no values file")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            _fail(f"{path}: the header is not {','.join(VALUES_HEADER)}")
        for number, record in enumerate(reader, 2):
            if len(record) != len(VALUES_HEADER):
                _fail(f"{path}:{number}: {len(record)} fields where the header names {len(VALUES_HEADER)}")
            row, where, text, unit, netlist = record
            try:
                value = float(text)
            except ValueError:
                _fail(f"{path}:{number}: '{text}' is not a number")
            if not math.isfinite(value):
                _fail(f"{path}:{number}: the value is not finite")
            values.setdefault(row, []).append({"where": where, "value": value, "unit": unit, "netlist": netlist})
    if not values:
        _fail(f"{path}: no values")
    return values


def _number(data, key, where):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(f"{where}: {key} must be a finite number, not {value!r}")
    return float(value)


def _text(data, key, where):
    value = data.get(key)
    if not isinstance(value, str) or not value.strip():
        _fail(f"{where}: {key} must be a text")
    return value


def _object(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        _fail(f"{where}: {key} must be an object")
    return value


def _records(data, key, where, fields, texts=()):
    value = data.get(key)
    if not isinstance(value, list) or not value:
        _fail(f"{where}: {key} must be a list of one or more entries")
    for index, record in enumerate(value):
        if not isinstance(record, dict):
            _fail(f"{where}: {key}[{index}] must be an object")
        for field in texts:
            _text(record, field, f"{where}: {key}[{index}]")
        for field in fields:
            _number(record, field, f"{where}: {key}[{index}]")
    return value


def read_summary(path):
    """build/model/summary.json, every key checked."""
    path = Path(path)
    if not path.is_file():
        _fail(f"{path}: no model summary (make model writes it)")
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        _fail(f"{path}: not JSON ({error})")
    if not isinstance(summary, dict):
        _fail(f"{path}: not a JSON object")
    where = str(path)
    _text(summary, "generator", where)
    _text(summary, "run", where)
    paired = _object(summary, "paired", where)
    _text(paired, "corner", f"{where}: paired")
    for key in ["temp_c", "samples", "model_mean_fa", "spice_mean_fa", "agreement_pct", "model_offset_part_fa",
                "spice_offset_part_fa", "offset_agreement_pct"]:
        _number(paired, key, f"{where}: paired")
    _records(summary, "temperature", where, ["temp_c", "mean_fa", "max_fa_median", "max_fa_p99"])
    expected = _object(summary, "yield", where)
    for key in ["temp_c", "limit_fa", "draws", "offset_sigma_mv", "yield_pct", "spec_offset_sigma_mv", "spec_yield_pct"]:
        _number(expected, key, f"{where}: yield")
    _text(expected, "offset_sigma_run", f"{where}: yield")
    _records(summary, "noise", where, ["model_uvrms", "bench_uvrms"], texts=["corner"])
    plots = _object(summary, "plots", where)
    for key in MODEL_PLOTS:
        _text(plots, key, f"{where}: plots")
    return summary


def _format(value):
    if value is None:
        return "–"
    return f"{value:.4g}"


def _corner_of(where):
    return where.replace(",", " ").split()[0]


def _corner_words(corners):
    if len(corners) == 4:
        return "every corner"
    if len(corners) == 1:
        return corners[0]
    return ", ".join(corners[:-1]) + " and " + corners[-1]


def spread(records):
    """Least, typical (tt) and greatest value of a row over its corners or samples.

    A row of mismatch samples at tt takes the samples' mean as its typical value. A row with a
    single value shows it as typical when it is at tt, and as least and greatest otherwise.
    """
    values = [record["value"] for record in records]
    at_typical = [record["value"] for record in records if _corner_of(record["where"]) == "tt"]
    typical = sum(at_typical) / len(at_typical) if at_typical else None
    if len(values) == 1:
        return (None, typical, None) if typical is not None else (values[0], None, values[0])
    return min(values), typical, max(values)


def sample_count(row, records):
    """Mismatch samples behind a row: one value a sample, or a statistic that names its count."""
    found = re.search(r"of (\d+) samples", records[0]["where"])
    if len(records) == 1 and found:
        return int(found.group(1))
    if not all(re.search(r" sample \d+$", record["where"]) for record in records):
        _fail(f"row {row} holds mismatch samples, but its values are not one a sample")
    return len(records)


def views(config, bench, netlist):
    """Which blocks of a bench's runs came from the extracted layout and which from the schematic."""
    if netlist not in ("schematic", "extracted", "layout"):
        _fail(f"netlist '{netlist}' is neither schematic nor extracted")
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    cells = BENCH_CELLS.get(bench, CHANNEL_CELLS)
    listed = set(config.get("library", {}).get("cells", []))
    unknown = [cell for cell in cells if cell not in listed]
    if unknown:
        _fail(f"the configuration lists no cell {', '.join(unknown)}")
    extracted = _join_blocks([cell for cell in cells if cell in drawn])
    schematic = _join_blocks([cell for cell in cells if cell not in drawn])
    if netlist != "schematic":
        return "extracted layout"
    if not extracted or not schematic:
        return "schematic"
    return f"extracted {extracted}, schematic {schematic}"


def check_run_views(config, run_folder):
    """Hold the drawn cells of the configuration to the netlists that the run simulated, where it kept them."""
    netlists = Path(run_folder) / "netlists"
    if not netlists.is_dir():
        return
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    for cell in config.get("library", {}).get("cells", []):
        if (netlists / f"{cell}.schematic.spice").is_file():
            took = "schematic"
        elif (netlists / f"{cell}.spice").is_file():
            took = "layout"
        else:
            _fail(f"{netlists}: no netlist of {cell}")
        if (took == "layout") != (cell in drawn):
            _fail(f"the run took {cell} from its {took}, which the configuration no longer does: run the sign-off again")


def _join_blocks(cells):
    words = []
    for cell in cells:
        word = BLOCK_WORDS.get(cell, cell)
        if word not in words:
            words.append(word)
    if len(words) <= 1:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def characteristics(config, table, values):
    """Lines of the electrical characteristics, one table a section."""
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    lines = []
    for title, entries in SECTIONS:
        lines += [f"### {title}", "",
                  "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run | Source |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for entry in entries:
            spec = specs.get(entry.row)
            if spec is None:
                _fail(f"the configuration has no row {entry.row}")
            row = table.get(spec["about"])
            if row is None:
                _fail(f"the sign-off table has no row '{spec['about']}' ({entry.row})")
            records = values.get(entry.row)
            if not records:
                _fail(f"the values file has no value of row {entry.row}")
            unit = spec.get("unit", "")
            for record in records:
                if record["unit"] != unit:
                    _fail(f"row {entry.row} is in {record['unit']} in the values file and in {unit} in the configuration")
            if row["Unit"] != unit:
                _fail(f"row {entry.row} is in {row['Unit']} in the sign-off table and in {unit} in the configuration")
            if len({record["netlist"] for record in records}) != 1:
                _fail(f"row {entry.row} mixes netlists")
            least, typical, greatest = spread(records)
            corners = list(dict.fromkeys(_corner_of(record["where"]) for record in records))
            conditions = entry.conditions.format(corners=_corner_words(corners))
            if "{corners}" not in entry.conditions:
                conditions += f", at {_corner_words(corners)}"
            if "samples" in spec:
                conditions += f" over {sample_count(entry.row, records)} mismatch samples"
                if typical is not None and len(records) > 1:
                    conditions += ", Typ is their mean"
            limit = "none" if row["Limit"] == "no limit" else row["Limit"]
            if spec.get("stretch") and limit != "none":
                limit += " (stretch)"
            status = row["Status"]
            if not (status.startswith("met") or status.startswith("measured")):
                limit += f" ({status})"
            bench = spec["figure"].split(".")[0]
            lines.append(f"| {entry.parameter} | {conditions} | {_format(least)} | {_format(typical)} | "
                         f"{_format(greatest)} | {unit} | {limit} | A | {views(config, bench, records[0]['netlist'])} |")
        lines.append("")
    return lines


ESD_TEXT = """\
## ESD stress

The pad is zapped by a human-body-model tester in ngspice (100 pF charged to 2 kV, 1500 ohm
and 5 uH, 1.33 A peak into a short) with the chip unpowered, the bonded pins that a case does
not name left open, the core-side control inputs (G0, G1, PD) held at VSS through 1 kohm as
on-chip logic holds them, and the strings taken from their extracted layout. Each case is
its own run from a fresh state: PAD and GPAD each zapped positive and negative against VSS and against
VDD, PAD against GPAD both ways, and VDD against VSS both ways. In the array PAD1 is zapped
against PAD2 both ways and positive against VSS with all four rail clamps. The rail clamp
alone is also zapped into VDD. The limits are the project's own, because the kit publishes no
pulse breakdown, failure current or pulse rating, and every figure is an indication. The
figures are read at every device of the flattened netlist: the oxide figure is the largest
voltage from gate to source, drain or bulk of any MOSFET and across any MIM capacitor, the
reverse figure the largest reverse bias of any junction, the junction figure the peak current
per um of junction perimeter and the resistor figure the peak current per um of width of
every res_high_po. The deep N-well and pw2nd junctions take a copy of the kit's card with a
forward-bias capacitance coefficient (fc) of 0.1 in these decks alone, because the kit's
card stops a transient once such a junction is forward biased. On the cases that finish with
either card, no figure moves by more than 0.22 %. `make hbm` runs the channel's decks at
0.5, 1, 2, 4 and 5 kV, and 2 kV is the highest level at which every row is met.

Inside a tile the zap crosses metal between the strings, the rail clamp and the core. The
channel's netlist carries an estimate from its floorplan (the clamp beside the strings' rail
column at the PAD end, VDD and VSS entering at the clamp): 0.055 ohm on VDD and 0.061 ohm on
VSS from the strings to the clamp, and 0.59 ohm on each rail from the clamp to the core. The
oxide row holds with these resistances scaled up to 2.6 times (0.14 ohm on VDD and 0.16 ohm
on VSS from the strings to the clamp). Past that, PAD zapped negative against VDD sets the
oxide figure at the preamplifier's input device (gate to bulk), because the clamp's current
pulls the strings' VSS, and IN with it, further below the core's rails. The drawn metal from
the strings to the clamp must therefore stay below these values.
"""


def esd_section(config, table, values):
    """The stress rows of run A, each stated as not measured where the run gave no value."""
    lines = [ESD_TEXT, "| Parameter | Value at tt | Unit | Limit | Status |", "|---|---|---|---|---|"]
    for spec in config.get("spec", []):
        if not spec["figure"].startswith(("hbm.", "hbm_rails.", "array_hbm.", "clamp_zap.")):
            continue
        row = table.get(spec["about"])
        records = values.get(spec["name"], [])
        about = spec["about"].replace("|", "\\|")
        if row is None or not records:
            lines.append(f"| {about} | not measured | {spec.get('unit', '')} | - | not measured in run A |")
            continue
        typical = [float(record["value"]) for record in records if _corner_of(record["where"]) == "tt"]
        value = _format(typical[0]) if typical else "-"
        limit = "none" if row["Limit"] == "no limit" else row["Limit"]
        lines.append(f"| {about} | {value} | {spec.get('unit', '')} | {limit} | {row['Status']} |")
    return lines + [""]


def linear_range(values):
    """The preamplifier's linear input range at tt and the narrowest over the corners, from run A."""
    lows, highs = values.get("linear_low"), values.get("linear_high")
    if not lows or not highs:
        _fail("the values file has no linear_low or linear_high row")
    typical = [(low["value"], high["value"]) for low, high in zip(lows, highs) if _corner_of(low["where"]) == "tt"]
    if not typical:
        _fail("the values file has no linear range at tt")
    narrowest = (max(low["value"] for low in lows), min(high["value"] for high in highs))
    return ["## Linear input range", "",
            "The preamplifier amplifies about the fixed 0.5 V of VREF, so its output leaves the linear region "
            f"well inside the pad's 0.3 to 0.7 V. The gain dOUT/dPAD stays within 10 % of its value at 0.5 V for a "
            f"pad from {typical[0][0]:.3f} to {typical[0][1]:.3f} V at tt, and from {narrowest[0]:.3f} to "
            f"{narrowest[1]:.3f} V at every corner (run A, dc bench in 5 mV steps). Outside that range the output "
            "rails and the channel's gain and noise figures no longer apply. The guard buffer and the pad's leakage "
            "figures hold over the whole 0.3 to 0.7 V.", ""]


POWER_UP_TEXT = """\
## Power-up

The guard is ready within microseconds of the supply passing 90 % (Start-up time below). The
pad takes far longer. While the supply ramps, the unpowered guard lets the pad-side junctions
pull the pad off the electrode's level, and it returns through the electrode's own 1 Gohm and
1 nF, a time constant of about 1 s. OUT is inside its linear range once the pad is inside the
linear input range of its corner. With the electrode at 0.3 or 0.7 V the pad never enters
that range, so OUT stays at a rail, as it does in steady operation. Each time is taken from
the start of the 1 ms supply ramp, in the startup runs of run A, and is extrapolated from the
exponential fitted to each run's last 5 ms once the pad is beyond the run.
"""


def read_printed(path):
    """Figures that a bench's post printed, name = value a line."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if " = " not in line:
            continue
        name, _, text = line.partition(" = ")
        try:
            figures[name.strip()] = float(text)
        except ValueError:
            _fail(f"{path}:{number}: '{text}' is not a number")
    if not figures:
        _fail(f"{path}: no figures")
    return figures


def _seconds(value):
    return "never" if math.isinf(value) else _format(value)


def power_up(config, spec_folder, values):
    """Pad recovery and the time until OUT is linear, from every startup run of run A."""
    corners = [corner["name"] for corner in config.get("corner", [])]
    edges = {}
    for row in ("linear_low", "linear_high"):
        for record in values.get(row, []):
            if record["where"] in corners:
                edges.setdefault(record["where"], {})[row] = record["value"]
    logs = sorted(Path(spec_folder).glob("startup/*/post.log"))
    if not logs:
        _fail(f"{spec_folder}: no startup run")
    points = []
    for log in logs:
        folder = log.parent.name
        # leave out the runs that power up with PD high, whose OUT is undriven until PD falls
        if "pd_release" in folder:
            continue
        corner = next((name for name in corners if folder == name or folder.startswith(name + "_")), None)
        if corner is None:
            _fail(f"{log}: the run {folder} is at no corner of the configuration")
        if set(edges.get(corner, {})) != {"linear_low", "linear_high"}:
            _fail(f"the values file has no linear range at {corner}")
        figures = read_printed(log)
        for name in ("pad_final_v", "pad_droop_mv", "pad_recovery_s"):
            if name not in figures:
                _fail(f"{log}: no {name}")
        low, high = edges[corner]["linear_low"], edges[corner]["linear_high"]
        level = figures["pad_final_v"]
        try:
            linear = time_to_band(fit_from_figures(figures), low, high)
        except ExtractionError:
            # no fit is printed for a pad that never left 1 mV of its level
            if figures["pad_recovery_s"] != 0:
                _fail(f"{log}: no pad fit for a pad that recovers after {figures['pad_recovery_s']:g} s")
            linear = 0.0 if low < level < high else math.inf
        points.append((level, corners.index(corner), corner, figures["pad_droop_mv"], figures["pad_recovery_s"], linear))
    lines = [POWER_UP_TEXT, "| Electrode | Corner | Pad droop (mV) | Pad within 1 mV after (s) | OUT linear after (s) |",
             "|---|---|---|---|---|"]
    for level, _, corner, droop, recovery, linear in sorted(points):
        lines.append(f"| {level:g} V | {corner} | {_format(droop)} | {_seconds(recovery)} | {_seconds(linear)} |")
    return lines + [""]


MISMATCH_SEEDS = ("The mismatch rows of run A use the sign-off's own fixed seeds. `make mc SEED=7` draws another set "
                  "of samples, so its figures differ from these rows by the spread between sets of 30 samples.")


def agreement_limit(config, figure="model_agreement_pct"):
    """The bound of one of the model's agreement goals, in percent."""
    for goal in config.get("goal", []):
        if goal.get("figure") == figure and "max" in goal:
            return goal["max"]
    _fail(f"the configuration has no goal {figure} with a max")


def _paired_value(values, row):
    records = values.get(row)
    if not records or len(records) != 1:
        _fail(f"the values file needs one value of row {row}, the mean over the paired samples")
    return records[0]["value"], sample_count(row, records)


def model_section(summary, values, limit_pct, offset_limit_pct):
    expected = summary["yield"]
    model_mean, samples = _paired_value(values, "model_leak")
    spice_mean, _ = _paired_value(values, "spice_leak")
    model_part, _ = _paired_value(values, "model_offset_leak")
    spice_part, _ = _paired_value(values, "spice_offset_leak")
    lines = [
        "### Model of leakage and noise", "",
        f"The model is paired with the transistors sample by sample over {samples} mismatch samples at tt, 85 C, "
        f"in run A. The figures over temperature and the noise come from run B. Every leakage figure of the "
        f"model leaves out gate tunnelling, as the transistors do.", "",
        "| Parameter | Model | Transistors | Agreement | Limit | Unit | Run | Source |",
        "|---|---|---|---|---|---|---|---|",
        f"| Mean pad leakage over 0.3 to 0.7 V, {NO_TUNNELLING} | {_format(model_mean)} | {_format(spice_mean)} | "
        f"{_format(abs(model_mean / spice_mean - 1) * 100)} % | within {limit_pct:g} % | fA | A | model against the transistors |",
        f"| Part of the mean leakage that depends on the offset | {_format(model_part)} | {_format(spice_part)} | "
        f"{_format(abs(model_part / spice_part - 1) * 100)} % | within {offset_limit_pct:g} % | fA | A | "
        "model against the transistors |",
        "",
        f"At {expected['temp_c']:g} C the model draws {expected['draws']:g} channels (run B). With the offset sigma of "
        f"{_format(expected['offset_sigma_mv'])} mV measured by {expected['offset_sigma_run']}, "
        f"{_format(expected['yield_pct'])} % of them leak at most {expected['limit_fa']:g} fA over the input range. "
        f"With the specification's largest sigma of {_format(expected['spec_offset_sigma_mv'])} mV, "
        f"{_format(expected['spec_yield_pct'])} % do.", "",
        "| Temperature (C) | Mean leakage (fA) | Worst over the range, median (fA) | Worst over the range, 99th percentile (fA) | Run | Source |",
        "|---|---|---|---|---|---|",
    ]
    for point in summary["temperature"]:
        lines.append(f"| {point['temp_c']:g} | {_format(point['mean_fa'])} | {_format(point['max_fa_median'])} | "
                     f"{_format(point['max_fa_p99'])} | B | model |")
    lines += ["", "| Corner | Noise, model (uVrms) | Noise, .noise bench (uVrms) | Run | Source |", "|---|---|---|---|---|"]
    for point in summary["noise"]:
        lines.append(f"| {point['corner']} | {_format(point['model_uvrms'])} | {_format(point['bench_uvrms'])} | B | model |")
    return lines + [""]


def run_date(path):
    stamp = Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


def corners_table(config):
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in config.get("corner", []):
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typical')} |")
    return lines


def write_datasheet(config_path, spec_folder, summary_path, output, command, floor_fa=None):
    config = read_config(config_path)
    spec_folder = Path(spec_folder)
    table = read_table(spec_folder / "table.md")
    values = read_values(spec_folder / "values.csv")
    check_run_views(config, spec_folder.parent)
    summary = read_summary(summary_path)
    output = Path(output)
    folder = output.parent

    # check every plot before anything is written
    missing = [name for name, _ in PLOTS if not (folder / name).is_file()]
    missing += [summary["plots"][key] for key in MODEL_PLOTS if not Path(summary["plots"][key]).is_file()]
    if missing:
        _fail(f"no plot {', '.join(missing)}")

    date = run_date(spec_folder / "values.csv")
    signoff_command = f"signoff run {config_path}"
    lines = [f"<!-- Generated by {command}. Do not edit: run make datasheet again. -->", "", DESCRIPTION]
    lines += linear_range(values)
    lines += power_up(config, spec_folder, values)
    lines += ["## Electrical characteristics", "",
              "The sign-off figures are taken at the corners below. Min and Max are the least and greatest "
              "value over the corners or mismatch samples of a row, and Typ is the value at tt. A dash stands "
              "where a row has no such value, for example a row held at a single corner. The Source column "
              "names the blocks that the row's runs took from the extracted layout and those taken from the "
              "schematic with estimated wire loads.", ""]
    lines += corners_table(config) + [""]
    lines += ["| Run | Command | Date | Tables |", "|---|---|---|---|",
              f"| A | `{signoff_command}` | {date} | {spec_folder}/table.md, values.csv |",
              f"| B | `{summary['generator']}` | {summary['run']} | {summary_path} |", ""]
    lines += characteristics(config, table, values)
    lines += [MISMATCH_SEEDS, ""]
    lines += model_section(summary, values, agreement_limit(config), agreement_limit(config, "model_offset_agreement_pct"))
    if floor_fa:
        lines += [f"At 0 C and 27 C the leakage benches resolve better than {floor_fa:g} fA, so every leakage "
                  "figure there is the pad's own.", ""]
    lines += esd_section(config, table, values)
    lines += [NOT_MODELLED, "## Plots", ""]
    lines += ["The plots in this folder are made by `make plots` from its own runs of the benches, with the same "
              "blocks extracted as in run A. The model's plots are copied from run B.", ""]
    for name, caption in PLOTS:
        lines += [f"![{caption}]({name})", "", f"*{caption}.*", ""]

    # copy the model's plots beside the datasheet
    for key, (name, caption) in MODEL_PLOTS.items():
        shutil.copyfile(summary["plots"][key], folder / name)
        print(f"copied {summary['plots'][key]} to {folder / name}")
        lines += [f"![{caption}]({name})", "", f"*{caption} (run B).*", ""]
    output.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {output} from run A of {date} and run B ({summary['run']})")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Datasheet of phalanxpad from the latest sign-off and model runs.")
    parser.add_argument("--config", default="signoff/phalanxpad.toml")
    parser.add_argument("--spec", default="build/signoff/phalanxpad/spec", help="spec folder of the sign-off run")
    parser.add_argument("--summary", default="build/model/summary.json")
    parser.add_argument("--floor", type=float, default=None, help="resolution of the leakage benches, in fA")
    parser.add_argument("--output", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    command = "make datasheet (python3 -m phalanxpad.datasheet " + " ".join(argv) + ")"
    try:
        write_datasheet(args.config, args.spec, args.summary, args.output, command, args.floor)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
