# HBM stress figures

import argparse
import os
import re
import sys

import numpy as np

from phalanxpad.extraction import ExtractionError, spice_number

CASES = {
    "hbm": ["short", "pad_pos_vss", "pad_neg_vss", "pad_pos_vdd", "pad_neg_vdd", "gpad_pos_vss", "gpad_neg_vss",
            "gpad_pos_vdd", "gpad_neg_vdd", "pad_pos_gpad", "pad_neg_gpad"],
    "hbm_rails": ["vdd_pos_vss", "vdd_neg_vss"],
    "array_hbm": ["pad1_pos_pad2", "pad1_neg_pad2", "pad1_pos_vss"],
}
STOP_S = 300e-9
RISE_BAND = (0.1, 0.9)
SOURCE = "i(vsource)"
NETLIST = "run.sp"
KIT_PREFIX = "sky130_fd_pr__"
KIT_FOLDER = "/libs.tech/"

# emitter perimeter of the kit's fixed-layout bipolar cells, in um
CELL_PERIMETER_UM = {"pnp_05v5_w0p68l0p68": 2.72, "pnp_05v5_w3p40l3p40": 13.6,
                     "npn_05v5_w1p00l2p00": 6.0, "npn_05v5_w1p00l1p00": 4.0}
RESISTOR_WIDTH_UM = {"res_high_po_0p35": 0.35, "res_high_po_0p69": 0.69, "res_high_po_1p41": 1.41,
                     "res_high_po_2p85": 2.85, "res_high_po_5p73": 5.73}

# Every MOSFET card of the kit sets rbodymod = 1 with 50 ohm in each of its five body resistors.
# Under savecurrents ngspice leaves such a device's [ib] vector empty, although @m[ibd] and
# @m[ibs] exist, so each junction's current is taken from the drops across the two resistors
# that leave its internal body node. In a one-device deck (a 20 um nfet_01v8 finger with gate and
# drain at -0.8 V, ngspice -b at tt, 2026-12-24) this reading, @m[ibd] and the drain source's
# current agreed at 339.3 uA.
BODY_OHM = 50.0

def _number(text, where):
    try:
        return spice_number(text)
    except ExtractionError:
        raise ExtractionError(f"{where}: '{text}' is not a number") from None


def _logical_lines(path, seen=()):
    """Lines of a SPICE file and the files it includes, lower case, continuations joined.

    The kit's own model files and .lib calls are left out, and so is every .control block.
    """
    if not os.path.isfile(path):
        raise ExtractionError(f"{path}: no such netlist")
    if path in seen:
        raise ExtractionError(f"{path}: includes itself")
    lines = []
    with open(path) as stream:
        for raw in stream:
            text = raw.strip()
            if text.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            else:
                lines.append((path, text))
    result, control = [], False
    for source, text in lines:
        lower = text.lower()
        if not lower or lower.startswith("*"):
            continue
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif control or lower.startswith(".lib") or lower.startswith(".endl"):
            continue
        elif lower.split()[0] in (".include", ".inc"):
            target = text.split(None, 1)[1].strip().strip("\"'")
            target = os.path.join(os.path.dirname(source), target)
            if KIT_FOLDER not in target:
                result += _logical_lines(os.path.normpath(target), (*seen, path))
        elif lower == ".end":
            break
        else:
            result.append(re.sub(r"\s*=\s*", "=", lower))
    return result


def read_netlist(path):
    """Subcircuits by name, as (ports, default parameters, lines), and the top-level lines."""
    subcircuits, top, current = {}, [], None
    for line in _logical_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ExtractionError(f"{path}: subcircuit {words[1]} is defined inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = (words[1], ports, defaults, [])
        elif words[0] == ".ends":
            if current is None:
                raise ExtractionError(f"{path}: .ends outside a subcircuit")
            name, ports, defaults, body = current
            if name in subcircuits:
                raise ExtractionError(f"{path}: subcircuit {name} is defined twice")
            subcircuits[name] = (ports, defaults, body)
            current = None
        elif current is not None:
            current[3].append(line)
        else:
            top.append(line)
    if current is not None:
        raise ExtractionError(f"{path}: subcircuit {current[0]} has no .ends")
    return subcircuits, top


def _resolve(value, scope):
    """A parameter value with a bare or braced name replaced from the enclosing scope."""
    name = value[1:-1].strip() if value.startswith("{") and value.endswith("}") else value
    return scope.get(name, value)


def _kind(model):
    if "nfet" in model or "pfet" in model:
        return "nmos" if "nfet" in model else "pmos"
    if model.startswith("pnp_"):
        return "pnp"
    if model.startswith("npn_"):
        return "npn"
    if "diode" in model:
        return "diode"
    if model.startswith("cap_mim"):
        return "mim"
    if model.startswith("res_"):
        return "resistor"
    return None


TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "pnp": ("c", "b", "e"),
             "npn": ("c", "b", "e", "s"), "diode": ("a", "c"), "mim": ("c0", "c1"), "resistor": ("r0", "r1", "b")}


def flatten(subcircuits, top):
    """Every kit device under the top level, with its full instance name, terminals and parameters.

    Ideal elements (wire loads and the tester's parts) are not devices and are passed over. A
    diode written as a primitive inside a subcircuit of the deck counts as a diode.
    """
    devices = []

    def visit(lines, path, nodes, scope, chain):
        for line in lines:
            words = line.split()
            name = words[0]
            full = f"{path}.{name}" if path else name
            positional = [word for word in words[1:] if "=" not in word and word != "params:"]
            parameters = {key: _resolve(value, scope) for key, value in
                          (word.split("=", 1) for word in words[1:] if "=" in word)}

            def node(local):
                if local in ("0", "gnd"):
                    return "0"
                return nodes.get(local, f"{path}.{local}" if path else local)

            if name[0] == "x":
                if len(positional) < 2:
                    raise ExtractionError(f"{full}: no subcircuit named on '{line}'")
                cell, terminals = positional[-1], [node(word) for word in positional[:-1]]
                if cell in subcircuits:
                    if cell in chain:
                        raise ExtractionError(f"{full}: {cell} instances itself")
                    ports, defaults, body = subcircuits[cell]
                    if len(ports) != len(terminals):
                        raise ExtractionError(f"{full}: {len(terminals)} nodes for the {len(ports)} ports of {cell}")
                    inner = {key: _resolve(value, scope) for key, value in defaults.items()}
                    inner.update(parameters)
                    visit(body, full, dict(zip(ports, terminals)), inner, (*chain, cell))
                elif cell.startswith(KIT_PREFIX):
                    model = cell.removeprefix(KIT_PREFIX)
                    kind = _kind(model)
                    if kind is None:
                        raise ExtractionError(f"{full}: no stress reading for the kit's {model}")
                    names = TERMINALS[kind]
                    if kind == "npn" and len(terminals) == 3:
                        names = names[:3]
                    if len(terminals) != len(names):
                        raise ExtractionError(f"{full}: {len(terminals)} nodes for a {model}")
                    devices.append({"name": full, "model": model, "kind": kind,
                                    "nodes": dict(zip(names, terminals)), "parameters": parameters})
                else:
                    raise ExtractionError(f"{full}: subcircuit {cell} is not defined")
            elif name[0] == "d":
                if len(positional) != 3:
                    raise ExtractionError(f"{full}: a diode needs two nodes and a model")
                devices.append({"name": full, "model": positional[2], "kind": "diode",
                                "nodes": {"a": node(positional[0]), "c": node(positional[1])},
                                "parameters": {"perim": parameters.get("pj", "0"), **parameters}})
            elif name[0] in "mqjz":
                raise ExtractionError(f"{full}: no stress reading for a primitive '{name[0]}' device")

    visit(top, "", {}, {}, ())
    if not devices:
        raise ExtractionError("the netlist holds no kit device")
    return devices


def netlist_devices(path):
    """The flattened devices of a run's netlist."""
    return flatten(*read_netlist(path))


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    if not os.path.isfile(path):
        raise ExtractionError(f"{path}: no such raw file")
    with open(path, "rb") as stream:
        data = stream.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ExtractionError(f"{path}: not a binary ngspice raw file")
    header = data[:marker].decode(errors="replace")
    fields = dict(line.split(":", 1) for line in header.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        names = [line.split("\t")[2].lower() for line in header.split("Variables:\n", 1)[1].splitlines()
                 if line.startswith("\t")]
    except (KeyError, ValueError, IndexError):
        raise ExtractionError(f"{path}: unreadable raw header") from None
    if "real" not in fields.get("Flags", "") or len(names) != count:
        raise ExtractionError(f"{path}: {len(names)} variables listed where the header names {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise ExtractionError(f"{path}: {len(body)} bytes of data for {count} variables and {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ExtractionError(f"{path}: a value is not finite")
    return dict(zip(names, values.T))


DEVICE_VECTOR = re.compile(r"^[iv]\(@?(\w)\.(.+?)(?:\[(\w+)\]|#(\w+))\)$")


def _device_vectors(vectors, names):
    """Current and internal-node vectors of each device, keyed by device name and then (path, field)."""
    index = {name: {} for name in names}
    for vector_name, vector in vectors.items():
        match = DEVICE_VECTOR.match(vector_name)
        if not match:
            continue
        path = match.group(2)
        field = match.group(3) or "#" + match.group(4)
        owner = path
        while owner and owner not in index:
            owner = owner.rpartition(".")[0]
        if owner:
            index[owner][(path[len(owner) + 1:], field)] = vector
    return index


def _one(found, where, what):
    if len(found) != 1:
        raise ExtractionError(f"{where}: {len(found)} {what} in the raw file, not one")
    return found[0]


def _peak(vector):
    return float(np.max(vector))


def _per_um(current, length, where):
    if length <= 0:
        raise ExtractionError(f"{where}: a length of {length:g} um")
    return float(np.abs(current).max()) * 1e3 / length


def _field(fields, label, field, what, path_end=""):
    found = [vector for (path, name), vector in fields.items() if name == field and path.endswith(path_end)]
    return _one(found, label, what)


def _mos_stress(device, label, v, fields):
    oxide = [(_peak(np.abs(v["g"] - v[other])), f"{label}, gate to {word}")
             for other, word in (("s", "source"), ("d", "drain"), ("b", "bulk"))]
    sign = 1.0 if device["kind"] == "nmos" else -1.0
    reverse, junction = [], []
    for side, word in (("d", "drain"), ("s", "source")):
        reverse.append((_peak(sign * (v[side] - v["b"])), f"{label}, {word} to bulk"))
        perimeter = _number(device["parameters"].get(f"p{side}", "0"), label)
        area = _number(device["parameters"].get(f"a{side}", "0"), label)
        # Magic gives a diffusion shared by two fingers to one of them, so the other has none.
        if perimeter <= 0 and area <= 0:
            continue
        inner = _field(fields, label, f"#{side}body", f"{word} body nodes")
        middle = _field(fields, label, "#body", "body nodes")
        current = ((inner - middle) + (inner - v["b"])) / BODY_OHM
        junction.append((_per_um(current, perimeter, label), f"{label}, {word} junction"))
    return oxide, reverse, junction


def _bipolar_stress(device, label, v, fields):
    # pnp: P+ emitter in the N-well base, the substrate its collector; npn: N+ emitter in the
    # p-well base, the deep N-well its collector over the substrate
    if device["kind"] == "pnp":
        reverse = [(_peak(v["b"] - v["e"]), f"{label}, emitter-base"),
                   (_peak(v["b"] - v["c"]), f"{label}, collector-base")]
    else:
        reverse = [(_peak(v["e"] - v["b"]), f"{label}, emitter-base"),
                   (_peak(v["c"] - v["b"]), f"{label}, collector-base")]
        if "s" in v:
            reverse.append((_peak(v["c"] - v["s"]), f"{label}, collector-substrate"))
    if device["model"] not in CELL_PERIMETER_UM:
        raise ExtractionError(f"{label}: no emitter perimeter known for {device['model']}")
    current = _field(fields, label, "ie", "emitter currents")
    return reverse, [(_per_um(current, CELL_PERIMETER_UM[device["model"]], label), f"{label}, emitter")]


def device_stress(vectors, devices):
    """Peak oxide voltage, reverse voltage, junction current density and resistor current density of every device.

    Each is a list of (value, label). Reverse voltages are positive when the junction is reverse
    biased: the N side above the P side.
    """
    zero = np.zeros_like(vectors["time"])

    def voltage(node, where):
        if node == "0":
            return zero
        vector = vectors.get(f"v({node})")
        if vector is None:
            raise ExtractionError(f"{where}: no node v({node}) in the raw file")
        return vector

    index = _device_vectors(vectors, [device["name"] for device in devices])
    oxide, reverse, junction, resistor = [], [], [], []
    for device in devices:
        kind, model = device["kind"], device["model"]
        label = f"{device['name']} ({model})"
        v = {terminal: voltage(node, label) for terminal, node in device["nodes"].items()}
        fields = index[device["name"]]
        if kind in ("nmos", "pmos"):
            device_oxide, device_reverse, device_junction = _mos_stress(device, label, v, fields)
            oxide += device_oxide
            reverse += device_reverse
            junction += device_junction
        elif kind in ("pnp", "npn"):
            device_reverse, device_junction = _bipolar_stress(device, label, v, fields)
            reverse += device_reverse
            junction += device_junction
        elif kind == "diode":
            reverse.append((_peak(v["c"] - v["a"]), label))
            current = _field(fields, label, "id", "diode currents")
            perimeter = _number(device["parameters"].get("perim", "0"), label)
            junction.append((_per_um(current, perimeter, label), f"{label}, junction"))
        elif kind == "mim":
            oxide.append((_peak(np.abs(v["c0"] - v["c1"])), f"{label}, across"))
        elif kind == "resistor":
            current = _field(fields, label, "i", "body currents", path_end="rbody")
            width = RESISTOR_WIDTH_UM.get(model) or _number(device["parameters"].get("w", "0"), label)
            resistor.append((_per_um(current, width, label), label))
    return oxide, reverse, junction, resistor


def source_figures(time, current):
    """Peak of the tester's current and its 10 to 90 % rise, from a zap into a short."""
    magnitude = np.abs(current)
    peak_index = int(magnitude.argmax())
    peak = float(magnitude[peak_index])
    if peak <= 0:
        raise ExtractionError("the tester gave no current into the short")
    edges = []
    for fraction in RISE_BAND:
        below = np.flatnonzero(magnitude[:peak_index + 1] < fraction * peak)
        if not len(below):
            raise ExtractionError(f"the current starts above {fraction:.0%} of its peak")
        first = below[-1]
        x0, x1, y0, y1 = time[first], time[first + 1], magnitude[first], magnitude[first + 1]
        edges.append(x0 + (fraction * peak - y0) * (x1 - x0) / (y1 - y0))
    return {"source_peak_a": peak, "source_rise_ns": (edges[1] - edges[0]) * 1e9}


def _worst(candidates, figure):
    """(value, label) of the largest candidate; of equal values the first label in sort order."""
    if not candidates:
        raise ExtractionError(f"no device gives {figure}")
    largest = max(value for value, _ in candidates)
    return largest, min(label for value, label in candidates if value == largest)


def stress_figures(folder, bench, netlist=None):
    """Figures of an HBM deck over every case that it ran, each with the case and device that set it."""
    cases = CASES[bench]
    devices = netlist_devices(netlist or os.path.join(folder, NETLIST))
    print(f"{len(devices)} devices in the flattened netlist", file=sys.stderr)
    figures = {"oxide_v": [], "reverse_v": [], "junction_ma_um": [], "resistor_ma_um": []}
    values, where = {}, {}
    for case in cases:
        path = os.path.join(folder, f"hbm_{case}.raw")
        print(f"reading {path}", file=sys.stderr)
        vectors = read_raw(path)
        time = vectors.get("time")
        if time is None or time[-1] < STOP_S * (1 - 1e-6):
            end = "nothing" if time is None else f"{time[-1] * 1e9:.3g} ns"
            raise ExtractionError(f"{path}: the run stopped at {end}, short of {STOP_S * 1e9:g} ns")
        if SOURCE not in vectors:
            raise ExtractionError(f"{path}: no tester current {SOURCE}")
        if case == "short":
            values.update(source_figures(time, vectors[SOURCE]))
            continue
        for figure, candidates in zip(figures, device_stress(vectors, devices)):
            case_worst = _worst(candidates, figure)
            print(f"  {case}: {figure} {case_worst[0]:.4g} at {case_worst[1]}", file=sys.stderr)
            figures[figure] += [(value, f"{case}, {label}") for value, label in candidates]
    if "short" in cases and "source_peak_a" not in values:
        raise ExtractionError("no zap into a short, so the tester is not checked")
    for figure, candidates in figures.items():
        values[figure], where[figure] = _worst(candidates, figure)
    return values, where


def report(folder, bench):
    """Print a bench's figures on stdout and what set each on stderr; the exit status."""
    try:
        values, where = stress_figures(folder, bench)
    except ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
        if name in where:
            print(f"{name} is set by {where[name]}", file=sys.stderr)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stress figures of an HBM bench's run folder.")
    parser.add_argument("bench", choices=sorted(CASES))
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    return report(args.folder, args.bench)


if __name__ == "__main__":
    sys.exit(main())
