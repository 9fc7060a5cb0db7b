# Channel noise model

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from phalanxpad.measure import ExtractionError, read_table

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15
BAND_HZ = (0.5, 100.0)
SWEEP = "dec 50 0.4 125"
PAD_BIAS_V = 0.5
JUNCTION_STEP_V = 5e-3
PNP_CELL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
PAD_NODES = ("pad", "in")
ROOT = Path(__file__).resolve().parent.parent
ELECTRODE = ROOT / "benches" / "electrode_model.inc"
SPICE = ROOT / "spice"
MICRO = 1e6

FILES = {"preamp": "preamp_noise.txt", "guard": "guard_noise.txt", "pnp": "pnp_op.txt", "junctions": "junctions.txt"}
TERMS = ("electrode", "pnp_flicker", "pnp_shot", "guard", "preamp")


class NoiseModelError(Exception):
    pass


# read the netlists

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE value such as 1g, 1n or 4.7meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise NoiseModelError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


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
xbias vdd ib_pre vdd 0 bias
xpreamp in vref out ib_pre vdd 0 preamp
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
xbias ib_guard vdd vdd 0 bias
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


def junction_deck(header, netlist, spice_dir):
    """The drawn strings with the pad stepped either side of the guard."""
    return f"""phalanxpad pad-side junction conductance
.include "{header}"
.include "{netlist}"
.include "{spice_dir}/esd_wells.spice"

* guard at node 0, chip ground 0.5 V below it
* Node 0 is placed at the guard so that the pad solves near 0 V, as in the channel benches.
vchip 0 vss dc {PAD_BIAS_V}
vsupply supply vss dc {{vdd}}
rsupply supply vdd 1

* strings with the pad stepped about the guard
vpad pad 0 dc 0
xstrings pad in 0 gpad cpl csl vdd vss esd_strings
xwells cpl csl vss esd_wells
cgpad gpad vss 20p

.dc vpad {-JUNCTION_STEP_V:.4f} {JUNCTION_STEP_V:.4f} {JUNCTION_STEP_V:.4f}

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
wrdata {FILES["junctions"]} i(vpad)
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


def read_conductance(folder):
    """Small-signal conductance from the pad to the guard (S), from the stepped junction run."""
    path = Path(folder) / FILES["junctions"]
    try:
        table = read_table(str(path), ["v-sweep", "i(vpad)"])
    except ExtractionError as error:
        raise NoiseModelError(str(error)) from None
    slope = np.polyfit(table["v-sweep"], table["i(vpad)"], 1)[0]

    # The source's current is taken out of the pad, so a conductance reads as a negative slope.
    if slope >= 0:
        raise NoiseModelError(f"{path}: the pad current does not fall as the pad rises ({slope:.3g} S)")
    return -slope


# model the noise

def electrode_impedance(frequency, resistance, capacitance):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def spectrum(frequency, inputs, conductance_s, temp_c):
    """Input-referred power densities at the pad (V^2/Hz), by term, and their total.

    inputs holds the electrode's resistance and capacitance, pnp_count, the pnp cell's
    base_current, collector_current, kf and af, and the preamp and guard densities (V/rtHz)
    on the frequency grid. conductance_s is the pad-side junctions' conductance to the guard.
    """
    f = np.asarray(frequency, dtype=float)
    kt = BOLTZMANN * (temp_c + KELVIN)
    z_e = electrode_impedance(f, inputs["resistance"], inputs["capacitance"])
    cells, i_b, i_c = inputs["pnp_count"], inputs["base_current"], inputs["collector_current"]
    e_n, e_g = np.asarray(inputs["preamp"], dtype=float), np.asarray(inputs["guard"], dtype=float)

    # sum the current noise into the pad (A^2/Hz)
    # ngspice puts shot noise of 2q|I_B| between the internal base and emitter and of 2q|I_C|
    # between the internal collector and emitter. With the emitter at the base's level both
    # currents are the N-well leakage, so both land on the pad.
    flicker = cells * inputs["kf"] * i_b ** inputs["af"] / f
    shot = cells * 2 * ELECTRON * (i_b + i_c) * np.ones_like(f)
    guard = (e_g * conductance_s) ** 2

    # Each current is taken through Z_e alone. The pad's own admittance (pS of junction and a
    # few pF of junction, wiring and gate) is far below the electrode's 1 nS and 1 nF in the band.
    terms = {
        "electrode": 4 * kt * z_e.real,
        "pnp_flicker": abs(z_e) ** 2 * flicker,
        "pnp_shot": abs(z_e) ** 2 * shot,
        "guard": abs(z_e) ** 2 * guard,
        "preamp": e_n ** 2,
    }
    terms["total"] = sum(terms[name] for name in TERMS)
    return terms


def _power_law_segments(frequency, density):
    """Integral of each interval, taking the density as a power of frequency across it."""
    f0, f1, s0, s1 = frequency[:-1], frequency[1:], density[:-1], density[1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        power = np.where(np.isclose(slope, -1.0), s0 * f0 * np.log(f1 / f0),
                         s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1))
    trapezoid = 0.5 * (s0 + s1) * (f1 - f0)
    usable = (s0 > 0) & (s1 > 0) & np.isfinite(power)
    return np.where(usable, power, trapezoid)


def _interpolate(frequency, density, point):
    """Density at point, as a power law between the grid points either side of it."""
    upper = int(np.clip(np.searchsorted(frequency, point), 1, len(frequency) - 1))
    f0, f1, s0, s1 = frequency[upper - 1], frequency[upper], density[upper - 1], density[upper]
    if s0 > 0 and s1 > 0:
        return s0 * (point / f0) ** (np.log(s1 / s0) / np.log(f1 / f0))
    return s0 + (s1 - s0) * (point - f0) / (f1 - f0)


def band_rms(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """RMS over low to high of a power density in V^2/Hz, on a grid that must span the band."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise NoiseModelError("the frequency and density must be one-dimensional, of one length, with two points or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseModelError("the frequency must rise and the density must be finite and not negative")
    tolerance = 1e-9 * high
    if frequency[0] > low + tolerance or frequency[-1] < high - tolerance:
        raise NoiseModelError(f"the grid from {frequency[0]:g} to {frequency[-1]:g} Hz does not span {low:g} to {high:g} Hz")

    # cut the grid at the band's edges
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[_interpolate(frequency, density, low)], density[inside], [_interpolate(frequency, density, high)]])
    return float(np.sqrt(np.sum(_power_law_segments(grid, values))))


def noise_budget(frequency, inputs, conductance_s, temp_c):
    """The model's spectrum, each term's RMS over the band and its share of the total power."""
    terms = spectrum(frequency, inputs, conductance_s, temp_c)
    rms = {name: band_rms(frequency, density) for name, density in terms.items()}
    share = {name: rms[name] ** 2 / rms["total"] ** 2 for name in TERMS}
    return {"frequency": np.asarray(frequency, dtype=float), "density": terms, "rms": rms, "share": share}


def model_inputs(folder, netlist, electrode_path=ELECTRODE):
    inputs = read_block_noise(folder)
    inputs.update(electrode(electrode_path))
    inputs["pnp_count"] = pad_side_pnp(netlist)
    return inputs


# run a trial in the sign-off's folder

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                        r"no such (vector|device)|unable to open|undefined parameter|too (few|many) parameters", re.I)


def simulate(folder, name, text):
    """Run one deck in folder with ngspice, and fail on any error in its log."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    found = [line.strip() for line in log.read_text().splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise NoiseModelError(f"ngspice failed on {deck} ({reason}); see {log}")


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseModelError(f"${name} is not set")
    return value


def run():
    folder = Path(_environment("SIGNOFF_DIR"))
    header, netlist = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
    temp_c = float(_environment("SIGNOFF_TEMP"))
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise NoiseModelError(f"{path}: no such file")

    # run the block decks
    decks = block_decks(header, netlist, SPICE)
    decks["junctions"] = junction_deck(Path(header).resolve(), Path(netlist).resolve(), SPICE)
    for name, text in decks.items():
        print(f"running {name}.sp", file=sys.stderr)
        simulate(folder, name, text)

    # evaluate the model
    inputs = model_inputs(folder, netlist)
    conductance = read_conductance(folder)
    budget = noise_budget(inputs["frequency"], inputs, conductance, temp_c)

    # report the terms
    lines = [f"pad-side pnp cells {inputs['pnp_count']}, I_B {inputs['base_current']:.4g} A and I_C {inputs['collector_current']:.4g} A a cell, "
             f"KF {inputs['kf']:.6g}, AF {inputs['af']:.6g}, junction conductance {conductance:.4g} S, {temp_c:g} C"]
    lines += [f"term {name:12s} {budget['rms'][name] * MICRO:10.4g} uVrms {budget['share'][name] * 100:8.3g} % of the power"
              for name in TERMS]
    (folder / "noise_model.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), file=sys.stderr)
    print(f"noise_model_uvrms = {budget['rms']['total'] * MICRO:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise model of the phalanxpad channel")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run", help="run the block decks in $SIGNOFF_DIR and print noise_model_uvrms")
    parser.parse_args(argv)
    try:
        run()
    except (NoiseModelError, OSError, ValueError) as error:
        print(f"model_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
