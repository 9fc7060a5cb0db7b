# Datasheet generator

import argparse
import csv
import datetime
import json
import math
import re
import shlex
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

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
TEMPLATES = Path(__file__).resolve().parent / "templates"
README_BLOCKS = ("pins", "modes", "results")

# area budgets of the leaves not drawn yet, from the plan's table (Architecture, Drawing the remaining leaves)
AREA_BUDGETS_UM2 = {"bias": 3500, "preamp_ota": 9000, "preamp_feedback": 20000, "rail_clamp": 7000}
LEAF_NAMES = {"esd_strings": "ESD strings", "guard_ota": "Guard OTA", "bias": "Bias", "preamp_ota": "Preamplifier OTA",
              "preamp_feedback": "Preamplifier feedback, switches and decoder", "rail_clamp": "Rail clamp"}

# the gain codes, their tap and the rows of each
GAIN_MODES = [
    {"g1": 0, "g0": 0, "gain": 10, "tap": "4 of 40 units above VREF", "gain_row": "gain_typ", "noise_row": "noise",
     "linear": ("linear_low", "linear_high"), "out": ("out_low_g10", "out_high_g10")},
    {"g1": 0, "g0": 1, "gain": 5, "tap": "8 units", "gain_row": "gain_5", "noise_row": "noise_g5",
     "linear": ("linear_g5_low", "linear_g5_high"), "out": ("out_low_g5", "out_high_g5")},
    {"g1": 1, "g0": 0, "gain": 2, "tap": "20 units", "gain_row": "gain_2", "noise_row": "noise_g2",
     "linear": ("linear_g2_low", "linear_g2_high"), "out": ("out_low_g2", "out_high_g2")},
]
# VREF's source resistance behind each crosstalk row of the array
CROSSTALK_ROWS = [("array_crosstalk_db", "100 ohm"), ("array_crosstalk_1k_db", "1 kohm"), ("array_crosstalk_10k_db", "10 kohm")]
# words of the specification's goals in the README's results
GOAL_WORDS = {"model_agreement_pct": "Model against the transistors, mean pad leakage over the paired mismatch samples, 85 C (goal)"}
# ends of the dc bench's sweep, which an edge of the linear range reads where the gain never leaves its band
SWEEP_V = (0.28, 0.72)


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
        Entry("out_low_g10", "OUT at the bottom of the linear range", "gain 10"),
        Entry("out_high_g10", "OUT at the top of the linear range", "gain 10"),
        Entry("pm_preamp", "Phase margin", "closed-loop gain of 10, 10 pF load, Tian's double injection"),
        Entry("preamp_offset_sigma", "Input offset, standard deviation", "at the 0.5 V reference, gain 10"),
        Entry("bw_g10", "Closed-loop bandwidth", "-3 dB from the electrode to OUT, gain 10"),
        Entry("psrr_50hz", "Supply rejection", "50 Hz, referred to the input, gain 10"),
        Entry("vref_current", "Current drawn from VREF", "largest magnitude over 0.3 to 0.7 V, gain 10"),
    ]),
    ("Gain modes", [
        Entry("gain_5", "Gain", "G1 G0 = 01, pad within 30 mV of the 0.5 V reference"),
        Entry("gain_2", "Gain", "G1 G0 = 10, pad within 30 mV of the 0.5 V reference"),
        Entry("linear_g2_low", "Linear input range, bottom", "G1 G0 = 10, pad voltage below 0.5 V where dOUT/dPAD leaves 10 % "
              "of its value at 0.5 V"),
        Entry("linear_g2_high", "Linear input range, top", "G1 G0 = 10, as above, above 0.5 V"),
        Entry("linear_g5_low", "Linear input range, bottom", "G1 G0 = 01, as above, below 0.5 V"),
        Entry("linear_g5_high", "Linear input range, top", "G1 G0 = 01, as above, above 0.5 V"),
        Entry("out_low_g5", "OUT at the bottom of the linear range", "G1 G0 = 01"),
        Entry("out_high_g5", "OUT at the top of the linear range", "G1 G0 = 01"),
        Entry("out_low_g2", "OUT at the bottom of the linear range", "G1 G0 = 10"),
        Entry("out_high_g2", "OUT at the top of the linear range", "G1 G0 = 10"),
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
        Entry("idd_corners", "Supply current", "whole channel, settled after start-up"),
        Entry("clamp_idle", "Rail clamp idle current", "settled after a 1 ms supply ramp, included in the supply current"),
        Entry("startup", "Start-up time", "supply passing 90 % until the guard's offset from the pad stays within 1 mV "
              "of its final value, 1 ms ramp, electrode at 0.5 V"),
        Entry("startup_ends", "Start-up time", "as above, electrode at 0.3 V and at 0.7 V"),
        Entry("bias_ready", "Bias start-up time", "supply passing 90 % until the supply current stays within 5 % of its settled "
              "value, electrode at 0.5 V"),
        Entry("pad_droop", "Pad droop at power-up", "largest excursion of the pad from its starting level, 1 ms ramp, "
              "electrode at its own level of 0.5 V when the ramp starts"),
        Entry("pad_droop_high", "Pad droop at power-up", "as above, electrode at its own level of 0.7 V when the ramp starts"),
        Entry("pad_recovery_high", "Pad recovery after power-up", "from the start of the ramp until the pad stays within 1 mV of its "
              "starting level, electrode at its own level of 0.7 V when the ramp starts, extrapolated with the "
              "electrode's 1 s time constant"),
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
    ("noise_spectrum.png", "Input-referred noise density of the channel at each corner and gain code (.noise estimate)"),
    ("guard_loop.png", "Guard loop gain and phase at each corner, with the 20 pF guard pad and with GPAD open"),
    ("esd_strings_layout.png", "Layout of esd_strings"),
    ("guard_ota_layout.png", "Layout of guard_ota"),
]
MODEL_PLOTS = {
    "temperature": ("model_leakage_temperature.png", "Pad leakage from the model against temperature"),
    "noise": ("model_noise_spectrum.png", "Noise spectrum from the model"),
}

def _fail(message):
    raise DatasheetError(message)


def _included(path, config):
    """The files that a configuration includes, each checked to exist, relative to the project's root."""
    included = config.get("include")
    parts = []
    for name in [included] if isinstance(included, str) else included or []:
        part = Path(path).resolve().parent.parent / name
        if not part.is_file():
            _fail(f"{path}: included {name} is missing")
        parts.append(part)
    return parts


def read_config(path):
    """A sign-off configuration with its included files merged, as the sign-off reads it."""
    path = Path(path)
    if not path.is_file():
        _fail(f"{path}: no configuration")
    config = tomllib.loads(path.read_text())
    parts = _included(path, config)
    config.pop("include", None)
    for part in parts:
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


def _read_json(path, missing):
    """A JSON object from path, with missing as the reason when there is no such file."""
    path = Path(path)
    if not path.is_file():
        _fail(f"{path}: {missing}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        _fail(f"{path}: not JSON ({error})")
    if not isinstance(data, dict):
        _fail(f"{path}: not a JSON object")
    return data


def read_summary(path):
    """build/model/summary.json, every key checked."""
    summary = _read_json(path, "no model summary (make model writes it)")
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



def _spec_line(config, table, row):
    """A row's entry in the configuration and its line in the sign-off's table."""
    spec = next((spec for spec in config.get("spec", []) if spec["name"] == row), None)
    if spec is None:
        _fail(f"the configuration has no row {row}")
    line = table.get(spec["about"])
    if line is None:
        _fail(f"the sign-off table has no row '{spec['about']}' ({row})")
    return spec, line


def _row_cells(config, table, values, entry):
    spec, row = _spec_line(config, table, entry.row)
    records = _records_of(values, entry.row)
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
    limit = _limit(row)
    if spec.get("stretch") and limit != "none":
        limit += " (stretch)"
    status = row["Status"]
    if not (status.startswith("met") or status.startswith("measured")):
        limit += f" ({status})"
    bench = spec["figure"].split(".")[0]
    return [entry.parameter, conditions, _format(least), _format(typical), _format(greatest), unit, limit, "A",
            views(config, bench, records[0]["netlist"])]


def characteristics(config, table, values):
    """The electrical characteristics, one table a section."""
    return [{"title": title, "rows": [_row_cells(config, table, values, entry) for entry in entries]}
            for title, entries in SECTIONS]


def _limit(row):
    return "none" if row["Limit"] == "no limit" else row["Limit"]


def _records_of(values, row):
    records = values.get(row)
    if not records:
        _fail(f"the values file has no value of row {row}")
    return records


def _at_corners(values, row, corners):
    """The value of a row at each corner, where the row holds one value a corner."""
    found = {}
    for record in _records_of(values, row):
        corner = _corner_of(record["where"])
        if corner not in corners:
            _fail(f"row {row} has a value at {record['where']}, which is no corner of the configuration")
        found[corner] = record["value"]
    return found


def _worst(table, config, row):
    """The worst value, unit and place of a row, as the sign-off's table gives them."""
    _, line = _spec_line(config, table, row)
    try:
        value = float(line["Worst"])
    except ValueError:
        _fail(f"row {row}: the worst value '{line['Worst']}' is not a number")
    return value, line


def _largest(values, row):
    """The largest value of a row over its corners and samples, with where it was taken.

    The sign-off's table gives a row without a limit its typical value as the worst, so the
    figures that are worst when largest (crosstalk, noise, currents) are read from the values.
    """
    record = max(_records_of(values, row), key=lambda record: record["value"])
    return record["value"], record["where"]


def _corner_names(config):
    return [corner["name"] for corner in config.get("corner", [])]


def modes(config, values):
    """Each gain code with its linear input range at tt and the narrowest over the corners."""
    corners = _corner_names(config)
    lines = []
    for mode in GAIN_MODES:
        low_row, high_row = mode["linear"]
        lows, highs = _at_corners(values, low_row, corners), _at_corners(values, high_row, corners)
        if "tt" not in lows or "tt" not in highs:
            _fail(f"the values file has no linear range at tt for gain {mode['gain']}")
        entries = [{**mode, "typical": _span(lows["tt"], highs["tt"]), "narrowest": _span(max(lows.values()), min(highs.values()))}]
        if mode["gain"] == 2:
            entries.append({**entries[0], "g0": 1})
        lines += entries
    return lines


def _span(low, high):
    return f"{low:.3f} to {high:.3f} V"


def linear_ranges(config, values):
    """Pad and OUT at each edge of the linear range, at tt and at the narrowest corner, for every gain."""
    corners = _corner_names(config)
    rows = []
    for mode in GAIN_MODES:
        (low_row, high_row), (out_low_row, out_high_row) = mode["linear"], mode["out"]
        lows, highs = _at_corners(values, low_row, corners), _at_corners(values, high_row, corners)
        out_lows, out_highs = _at_corners(values, out_low_row, corners), _at_corners(values, out_high_row, corners)
        if set(lows) != set(highs) or set(lows) != set(out_lows) or set(lows) != set(out_highs) or "tt" not in lows:
            _fail(f"the linear range and OUT's edges at gain {mode['gain']} are not at the same corners")
        narrow_low = max(lows, key=lows.get)
        narrow_high = min(highs, key=highs.get)
        rows.append({"gain": mode["gain"], "low": f"{lows['tt']:.3f}", "high": f"{highs['tt']:.3f}",
                     "out_low": f"{out_lows['tt']:.3f}", "out_high": f"{out_highs['tt']:.3f}", "where": "tt"})
        rows.append({"gain": mode["gain"], "low": f"{lows[narrow_low]:.3f}", "high": f"{highs[narrow_high]:.3f}",
                     "out_low": f"{out_lows[narrow_low]:.3f}", "out_high": f"{out_highs[narrow_high]:.3f}",
                     "where": f"narrowest: bottom at {narrow_low}, top at {narrow_high}"})
    return {"sweep_low": f"{SWEEP_V[0]:g}", "sweep_high": f"{SWEEP_V[1]:g}", "rows": rows}


def out_range(config, values):
    """OUT's linear swing at gain 10 and tt, for the pin table."""
    lows, highs = (_at_corners(values, row, _corner_names(config)) for row in ("out_low_g10", "out_high_g10"))
    if "tt" not in lows or "tt" not in highs:
        _fail("the values file has no OUT edge at tt")
    return f"linear from {lows['tt']:.2f} to {highs['tt']:.2f} V at gain 10 and tt"


def reference(config, table, values):
    """VREF's crosstalk against its source, its noise budget and the current a tile draws from it."""
    crosstalk = []
    for row, source in CROSSTALK_ROWS:
        _, line = _worst(table, config, row)
        worst, where = _largest(values, row)
        crosstalk.append({"source": source, "worst": _format(worst), "where": where, "limit": _limit(line)})
    noise_limit = next((spec.get("max") for spec in config.get("spec", []) if spec["name"] == "noise"), None)
    if noise_limit is None:
        _fail("the configuration has no noise row with a max")
    noise = []
    for mode in GAIN_MODES:
        gains = _at_corners(values, mode["gain_row"], _corner_names(config))
        if "tt" not in gains:
            _fail(f"row {mode['gain_row']} has no value at tt")
        factor = (gains["tt"] - 1) / gains["tt"]
        channel, _ = _largest(values, mode["noise_row"])
        allowed = math.sqrt(noise_limit ** 2 - channel ** 2) / factor if channel < noise_limit else 0.0
        noise.append({"gain": mode["gain"], "factor": f"{factor:.3f}", "channel": _format(channel), "allowed": _format(allowed)})
    current, where = _largest(values, "vref_current")
    return {"crosstalk": crosstalk, "noise_limit": f"{noise_limit:g}", "noise": noise, "current_ua": _format(current),
            "current_where": where, "array_current_ua": _format(4 * current)}


def read_reports(config_path, runs):
    """Verdict and figures of every configuration beside config_path, from its run under runs."""
    reports = {}
    for path in sorted(Path(config_path).parent.glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        report = Path(runs) / path.stem / "report.json"
        data = _read_json(report, f"no sign-off report of {path.stem} (make check or make signoff writes it)")
        if not isinstance(data.get("figures"), dict) or not isinstance(data.get("checks"), dict):
            _fail(f"{report}: no figures or checks")
        _text(data, "verdict", str(report))
        reports[path.stem] = data
    if not reports:
        _fail(f"{Path(config_path).parent}: no configuration")
    return reports


def physical(config, reports):
    """Area of each leaf: the sign-off's figure for a drawn one, the plan's budget for a schematic one."""
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    blocks, total = [], 0.0
    for cell in CHANNEL_CELLS:
        if cell in drawn:
            found = [(name, report["figures"][f"{cell}.area_um2"]) for name, report in reports.items()
                     if f"{cell}.area_um2" in report["figures"]]
            if len(found) != 1:
                _fail(f"{len(found)} sign-off reports give the area of the drawn {cell}, not one")
            configuration, area = found[0]
            _number({"area": area}, "area", f"{configuration} report")
            blocks.append({"name": LEAF_NAMES[cell], "view": "extracted layout", "area": f"{area:,.0f}",
                           "source": f"drawn, signoff/{configuration}.toml"})
        else:
            if cell not in AREA_BUDGETS_UM2:
                _fail(f"{cell} is neither drawn nor given an area budget")
            area = AREA_BUDGETS_UM2[cell]
            blocks.append({"name": LEAF_NAMES[cell], "view": "schematic", "area": f"{area:,.0f}", "source": "budget, not drawn"})
        total += area
    return {"blocks": blocks, "tile_um2": f"{total:,.0f}"}


def esd_rows(config, table, values):
    """The stress rows of run A, each stated as not measured where the run gave no value."""
    rows = []
    for spec in config.get("spec", []):
        if not spec["figure"].startswith(("hbm.", "hbm_rails.", "array_hbm.", "clamp_zap.")):
            continue
        line = table.get(spec["about"])
        about = spec["about"].replace("|", "\\|")
        if line is None or not values.get(spec["name"]):
            rows.append([about, "not measured", spec.get("unit", ""), "-", "-", "not measured in run A"])
            continue
        rows.append([about, line["Worst"], spec.get("unit", ""), line["Where"], _limit(line), line["Status"]])
    return rows


def source_figures(table, config):
    """The tester's peak current and rise into a short, for the ESD text."""
    peak, _ = _worst(table, config, "hbm_source_peak")
    rise, _ = _worst(table, config, "hbm_source_rise")
    return {"peak": f"{peak:.3g}", "rise": f"{rise:.3g}"}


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
    corners = _corner_names(config)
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
    return [{"level": f"{level:g}", "corner": corner, "droop": _format(droop), "recovery": _seconds(recovery),
             "linear": _seconds(linear)} for level, _, corner, droop, recovery, linear in sorted(points)]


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


def model_figures(summary, values, limit_pct, offset_limit_pct):
    expected = summary["yield"]
    model_mean, samples = _paired_value(values, "model_leak")
    spice_mean, _ = _paired_value(values, "spice_leak")
    model_part, _ = _paired_value(values, "model_offset_leak")
    spice_part, _ = _paired_value(values, "spice_offset_leak")
    paired = [
        [f"Mean pad leakage over 0.3 to 0.7 V, {NO_TUNNELLING}", _format(model_mean), _format(spice_mean),
         f"{_format(abs(model_mean / spice_mean - 1) * 100)} %", f"within {limit_pct:g} %", "fA", "A", "model against the transistors"],
        ["Part of the mean leakage that depends on the offset", _format(model_part), _format(spice_part),
         f"{_format(abs(model_part / spice_part - 1) * 100)} %", f"within {offset_limit_pct:g} %", "fA", "A",
         "model against the transistors"],
    ]
    return {
        "samples": samples, "paired": paired, "yield_temp": f"{expected['temp_c']:g}", "draws": f"{expected['draws']:g}",
        "yield_pct": _format(expected["yield_pct"]), "limit_fa": f"{expected['limit_fa']:g}",
        "spec_sigma": _format(expected["spec_offset_sigma_mv"]), "spec_yield_pct": _format(expected["spec_yield_pct"]),
        "temperature": [[f"{point['temp_c']:g}", _format(point["mean_fa"]), _format(point["max_fa_median"]),
                         _format(point["max_fa_p99"])] for point in summary["temperature"]],
        "noise": [[point["corner"], _format(point["model_uvrms"]), _format(point["bench_uvrms"])] for point in summary["noise"]],
    }


def run_date(path):
    stamp = Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


def corners_table(config):
    return [{"name": corner["name"], "process": corner["process"], "vdd": f"{corner['vdd']:g}", "temp": f"{corner['temp']:g}",
             "res": corner.get("res", "typical")} for corner in config.get("corner", [])]


def specification_rows(config_path):
    """Names of the rows and goals that the configuration's locked limits file holds."""
    parts = _included(config_path, tomllib.loads(Path(config_path).read_text()))
    limits = [part for part in parts if part.name.endswith(".limits.toml")]
    if len(limits) != 1:
        _fail(f"{config_path}: includes {len(limits)} limits files, not one")
    locked = tomllib.loads(limits[0].read_text())
    rows = [spec["name"] for spec in locked.get("spec", []) if "min" in spec or "max" in spec]
    return rows, [goal["figure"] for goal in locked.get("goal", [])]


def results(config_path, config, table, reports, run_name):
    """The specification's rows of run A with the verdicts of every configuration, for the README."""
    rows, goals = specification_rows(config_path)
    lines = []
    for name in rows:
        _, line = _worst(table, config, name)
        lines.append({"about": line["Row"], "limit": _limit(line), "worst": line["Worst"], "unit": line["Unit"],
                      "where": line["Where"], "status": line["Status"]})
    channel = reports.get(Path(config_path).stem)
    if channel is None:
        _fail(f"no sign-off report of {Path(config_path).stem}")
    items = {item.get("name"): item for item in channel["checks"].get("goals", {}).get("items", [])}
    figures = channel["checks"].get("goals", {}).get("figures", {})
    for goal in goals:
        item, figure = items.get(goal), figures.get(goal, {}).get("value")
        if item is None or figure is None:
            _fail(f"the sign-off report has no goal {goal} with its figure")
        if goal not in GOAL_WORDS:
            _fail(f"the goal {goal} has no words for the README")
        lines.append({"about": GOAL_WORDS[goal], "limit": f"within {agreement_limit(config, goal):g} %",
                      "worst": _format(_number({"value": figure}, "value", goal)), "unit": "%", "where": "tt",
                      "status": "met" if item.get("status") == "pass" else f"not met ({item.get('status')})"})
    verdicts = ", ".join(f"{name} SIGNOFF {report['verdict']}" for name, report in sorted(reports.items()))
    statuses = [line["Status"] for line in table.values()]
    # the sign-off judges the rows with a limit that are not stretch rows
    limited = [status for status in statuses if not status.startswith("measured") and "(stretch)" not in status]
    faults = channel["checks"].get("faults", {}).get("items", [])
    caught = sum(item.get("status") == "pass" for item in faults)
    run_sentence = (f"Every figure below and in the datasheet comes from run A, {run_name}. Its verdicts were {verdicts}.")
    count_sentence = (f"In run A, {sum(status.startswith('met') for status in limited)} of the {len(limited)} rows of "
                      f"{Path(config_path).stem} that the sign-off judges were met, {len(statuses) - len(limited)} more were printed as "
                      f"stretch rows or without a limit, and {caught} of its {len(faults)} planted faults were caught. The datasheet gives every "
                      "row, at every corner.")
    return {"results": lines, "run_sentence": run_sentence, "count_sentence": count_sentence}


def render(name, context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    try:
        return environment.get_template(name).render(**context)
    except jinja2.TemplateError as error:
        _fail(f"template {name}: {error}")


def replace_blocks(text, blocks, where):
    """The README with each generated block replaced, every block's markers required once."""
    for name, content in blocks.items():
        begin, end = f"<!-- generated by make datasheet: {name} -->", f"<!-- end of generated {name} -->"
        if text.count(begin) != 1 or text.count(end) != 1:
            _fail(f"{where}: the markers of the generated block '{name}' must stand once each")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = f"{head}{begin}\n{content.strip()}\n{end}{tail}"
    return text


def write_datasheet(config_path, runs, summary_path, output, command, floor_fa=None, readme=None, run_name=None):
    config = read_config(config_path)
    run_folder = Path(runs) / Path(config_path).stem
    spec_folder = run_folder / "spec"
    if not (spec_folder / "table.md").is_file():
        _fail(f"{spec_folder / 'table.md'}: no sign-off run of {Path(config_path).stem} yet; `make check` or `make signoff` makes one")
    table = read_table(spec_folder / "table.md")
    values = read_values(spec_folder / "values.csv")
    check_run_views(config, run_folder)
    reports = read_reports(config_path, runs)
    summary = read_summary(summary_path)
    output = Path(output)
    folder = output.parent

    # check every plot before anything is written
    missing = [name for name, _ in PLOTS if not (folder / name).is_file()]
    missing += [summary["plots"][key] for key in MODEL_PLOTS if not Path(summary["plots"][key]).is_file()]
    if missing:
        _fail(f"no plot {', '.join(missing)}")

    date = run_date(spec_folder / "values.csv")
    run_name = run_name or f"`make check` of {date}"
    pd_out, _ = _largest(values, "pd_out")
    context = {
        "command": command,
        "out_range": out_range(config, values),
        "modes": modes(config, values),
        "pd_out_mv": f"{pd_out:.0f}",
        "reference": reference(config, table, values),
        "physical": physical(config, reports),
        "linear": linear_ranges(config, values),
        "power_up": power_up(config, spec_folder, values),
        "corners": corners_table(config),
        "runs": [{"name": "A", "command": f"signoff run {config_path}", "date": date,
                  "tables": f"{spec_folder}/table.md, values.csv; {run_name}"},
                 {"name": "B", "command": summary["generator"], "date": summary["run"], "tables": str(summary_path)}],
        "characteristics": characteristics(config, table, values),
        "model": model_figures(summary, values, agreement_limit(config), agreement_limit(config, "model_offset_agreement_pct")),
        "floor_fa": f"{floor_fa:g}" if floor_fa else None,
        "esd": {**source_figures(table, config), "rows": esd_rows(config, table, values)},
        "plots": [{"name": name, "caption": caption, "suffix": ""} for name, caption in PLOTS]
        + [{"name": name, "caption": caption, "suffix": " (run B)"} for name, caption in MODEL_PLOTS.values()],
        **results(config_path, config, table, reports, run_name),
    }
    text = render("datasheet.md.j2", context)
    readme_text = None
    if readme:
        readme = Path(readme)
        if not readme.is_file():
            _fail(f"{readme}: no README")
        blocks = {name: render(f"{name}.md.j2", context) for name in README_BLOCKS}
        readme_text = replace_blocks(readme.read_text(), blocks, readme)

    # copy the model's plots beside the datasheet, then write
    for key, (name, _) in MODEL_PLOTS.items():
        shutil.copyfile(summary["plots"][key], folder / name)
        print(f"copied {summary['plots'][key]} to {folder / name}")
    output.write_text(text)
    print(f"wrote {output} from run A of {date} and run B ({summary['run']})")
    if readme_text is not None:
        readme.write_text(readme_text)
        print(f"wrote the generated blocks of {readme}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Datasheet of phalanxpad and the README's generated blocks, from one sign-off run.")
    parser.add_argument("--config", default="signoff/phalanxpad.toml")
    parser.add_argument("--runs", default="build/signoff", help="folder of the sign-off's runs, one folder a configuration")
    parser.add_argument("--run-name", default=None, help="the run's name as the documents give it, for example the CI run's commit")
    parser.add_argument("--summary", default="build/model/summary.json")
    parser.add_argument("--floor", type=float, default=None, help="resolution of the leakage benches, in fA")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--readme", default=None, help="README whose generated blocks are written from the same run")
    args = parser.parse_args(argv)
    command = "make datasheet (python3 -m phalanxpad.datasheet " + shlex.join(argv) + ")"
    try:
        write_datasheet(args.config, args.runs, args.summary, args.output, command, args.floor, args.readme, args.run_name)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
