# Noise block runs

import os
import re
from pathlib import Path

import numpy as np

from phalanxpad import extraction
from phalanxpad.extraction import ExtractionError, read_table
from phalanxpad.model import ModelError

SWEEP = "dec 50 0.4 125"
PAD_BIAS_V = 0.5
PNP_CELL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
PAD_NODES = ("pad", "in")
ROOT = Path(__file__).resolve().parent.parent
ELECTRODE = ROOT / "benches" / "electrode_model.inc"
SPICE = ROOT / "spice"

FILES = {"preamp": "preamp_noise.txt", "guard": "guard_noise.txt", "pnp": "pnp_op.txt"}


class NoiseModelError(ModelError):
    pass


# read the netlists

def spice_number(word):
    """A SPICE value such as 1g, 1n or 4.7meg."""
    try:
        return extraction.spice_number(word)
    except ExtractionError as error:
        raise NoiseModelError(str(error)) from None


def logical_lines(text):
    """Lines with their continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """The body lines of every .subckt, by lower-case name."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            if name in found:
                raise NoiseModelError(f"subcircuit {words[1]} is defined twice")
            found[name] = [words[2:]]
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name].append(words)
    return found


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NoiseModelError(f"{path}: cannot read the {what} ({error.strerror})") from None


def electrode(path=ELECTRODE):
    """R and C of the electrode model, which must be one of each between its two ports."""
    body = subcircuits(_read(path, "electrode model")).get("electrode")
    if body is None:
        raise NoiseModelError(f"{path}: no subcircuit electrode")
    ports = {port.lower() for port in body[0]}
    values = {}
    for words in body[1:]:
        kind = words[0][0].lower()
        if kind not in "rc" or len(words) < 4 or {words[1].lower(), words[2].lower()} != ports:
            raise NoiseModelError(f"{path}: '{' '.join(words)}' is not a resistor or capacitor across the electrode")
        if kind in values:
            raise NoiseModelError(f"{path}: more than one {'resistor' if kind == 'r' else 'capacitor'} in the electrode")
        values[kind] = spice_number(words[3])
    if set(values) != {"r", "c"}:
        raise NoiseModelError(f"{path}: the electrode needs one resistor and one capacitor")
    return {"resistance": values["r"], "capacitance": values["c"]}


def pad_side_pnp(netlist):
    """Count the pnp cells of esd_strings whose emitter is on PAD or IN."""
    body = subcircuits(_read(netlist, "cell netlist")).get("esd_strings")
    if body is None:
        raise NoiseModelError(f"{netlist}: no subcircuit esd_strings")
    count = 0
    for words in body[1:]:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if "pnp" not in model.lower() or len(nodes) < 3 or nodes[2].lower() not in PAD_NODES:
            continue
        # The base current, KF and AF come from one cell of this model only.
        if model.lower() != PNP_CELL.lower():
            raise NoiseModelError(f"{netlist}: pad-side pnp {words[0]} is a {model}, and only {PNP_CELL} is modelled")
        count += 1
    if count == 0:
        raise NoiseModelError(f"{netlist}: esd_strings has no pnp with its emitter on PAD or IN")
    return count


# write the block decks

def _preamp_deck(header, netlist, spice_dir):
    return f"""phalanxpad preamplifier input noise
.include "{header}"
.include "{netlist}"
.include "{spice_dir}/preamp.spice"

* supply through its source resistance
vsupply supply 0 dc {{vdd}}
rsupply supply vdd 1

* input held at the reference by an ideal source
vin in 0 dc {PAD_BIAS_V} ac 1
vref_source ref_source 0 dc {PAD_BIAS_V}
rref ref_source vref 100

* bias and preamplifier
* The guard's bias output sinks from the supply, because its buffer is not in this run.
xbias vdd ib_pre 0 vdd 0 bias
xpreamp in vref out ib_pre 0 0 0 vdd 0 preamp
cout out 0 10p

* KLU gives wrong .noise results, so the sparse solver is used
.option sparse
.noise v(out) vin {SWEEP}

.control
set num_threads=1
run
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata {FILES["preamp"]} inoise_spectrum
.endc
.end
"""


def _guard_deck(header, netlist, spice_dir):
    return f"""phalanxpad guard buffer output noise
.include "{header}"
.include "{netlist}"
.include "{spice_dir}/guard_buffer.spice"

* supply through its source resistance
vsupply supply 0 dc {{vdd}}
rsupply supply vdd 1

* input held at the pad's level
vin in 0 dc {PAD_BIAS_V} ac 1

* bias and unity follower into the guard pad's load
* The preamplifier's bias output sinks from the supply, because the preamplifier is not in this run.
xbias ib_guard vdd 0 vdd 0 bias
xguard in guard ib_guard vdd 0 guard_buffer
cgpad guard 0 20p

* sparse solver, as in the preamplifier deck
.option sparse
.noise v(guard) vin {SWEEP}

.control
set num_threads=1
run
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata {FILES["guard"]} onoise_spectrum
.endc
.end
"""


def _pnp_deck(header):
    model = f"xcell:{PNP_CELL.lower()}_model"
    return f"""phalanxpad pad-side pnp cell at the pad bias
.include "{header}"

* emitter and base at node 0, collector on the substrate 0.5 V below
* Node 0 is placed at the pad's level so that rounding at the emitter and base stays far
* below the base current, which is some 10 aA at 0 C.
vsubstrate substrate 0 dc {-PAD_BIAS_V}
vbase_meter 0 base dc 0
vcollector_meter substrate collector dc 0
xcell collector base 0 {PNP_CELL}

.control
set num_threads=1
op
let base_current = i(vbase_meter)
let collector_current = i(vcollector_meter)
let kf = @{model}[kf]
let af = @{model}[af]
print base_current collector_current kf af > {FILES["pnp"]}
.endc
.end
"""


def block_decks(header, netlist, spice_dir=SPICE):
    """The decks of the block runs that the noise model reads, by name.

    Every leaf comes from the cell netlist, and only the levels above from spice_dir, because
    ngspice keeps the first definition of a subcircuit.
    """
    header, netlist, spice_dir = (Path(path).resolve() for path in (header, netlist, spice_dir))
    return {"preamp": _preamp_deck(header, netlist, spice_dir), "guard": _guard_deck(header, netlist, spice_dir),
            "pnp": _pnp_deck(header)}


# read the block runs

def _values(path, names):
    """name = number lines, as ngspice's print writes them."""
    if not os.path.isfile(path):
        raise NoiseModelError(f"{path}: no such result file")
    found = {}
    for line in _read(path, "operating point").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise NoiseModelError(f"{path}: '{line.strip()}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseModelError(f"{path}: no value for {', '.join(missing)}")
    values = {name: found[name] for name in names}
    if not all(np.isfinite(value) for value in values.values()):
        raise NoiseModelError(f"{path}: a value is not finite")
    return values


def _density(path, column):
    try:
        table = read_table(str(path), ["frequency", column])
    except ExtractionError as error:
        raise NoiseModelError(str(error)) from None
    if np.any(table[column] < 0) or np.any(table["frequency"] <= 0):
        raise NoiseModelError(f"{path}: a negative density or a frequency at or below zero")
    return table["frequency"], table[column]


def read_block_noise(folder):
    """Preamplifier and guard densities (V/rtHz) on one grid, and the pnp cell's I_B and I_C (A), KF and AF."""
    folder = Path(folder)
    frequency, preamp = _density(folder / FILES["preamp"], "inoise_spectrum")
    guard_frequency, guard = _density(folder / FILES["guard"], "onoise_spectrum")
    if len(guard_frequency) != len(frequency) or not np.allclose(guard_frequency, frequency, rtol=1e-9):
        raise NoiseModelError(f"{folder}: the preamplifier and guard runs have different frequency grids")
    pnp = _values(folder / FILES["pnp"], ["base_current", "collector_current", "kf", "af"])
    if pnp["kf"] <= 0 or pnp["af"] <= 0:
        raise NoiseModelError(f"{folder / FILES['pnp']}: KF and AF must be positive")
    return {"frequency": frequency, "preamp": preamp, "guard": guard,
            "base_current": abs(pnp["base_current"]), "collector_current": abs(pnp["collector_current"]),
            "kf": pnp["kf"], "af": pnp["af"]}


def model_inputs(folder, netlist, electrode_path=ELECTRODE):
    inputs = read_block_noise(folder)
    inputs.update(electrode(electrode_path))
    inputs["pnp_count"] = pad_side_pnp(netlist)
    return inputs
