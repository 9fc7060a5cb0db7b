# Model bench

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from phalanxpad import measure, model, model_noise

ROOT = Path(__file__).resolve().parent.parent

# levels above the leaves, always from spice/
LEVELS = ("esd_wells", "guard_buffer", "preamp", "phalanxpad")
FIXTURES = ("benches/electrode_model.inc", "benches/fixture.inc")

# forced sweeps: the source that moves each group's centre, and the sign of its forward bias
# The pnp is forward biased by PAD - GUARD, the npn by its centre over the pad.
SWEEPS = {
    "pnp": ("vforce_guard", -1),
    "npn_primary": ("vforce_cpl", 1),
    "npn_secondary": ("vforce_csl", 1),
}
REVERSE_V = -0.05
FORWARD_V = 0.3
# Step both runs by 10 mV, because the sign-off's fault run repeats the 30 samples with one job.
# At 5 mV the paired means were within 0.03 % of these and the fit error the same (signoff sim model,
# tt, 85 C, 2026-12-24).
STEP_V = 0.01
LINK_CLOSED_OHM = 1e-3


def write_deck(header, netlist, root=ROOT):
    """One deck for one sample: the channel's dc sweep, then the strings with their centres forced.

    Both runs share one parse, so the strings see the same mismatch draw in each. The leaves
    come from the sign-off's netlist alone and only the levels above from spice/.
    """
    root = Path(root)
    lines = ["phalanxpad model runs, the channel and then its strings with their centres forced",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {root / 'spice' / (level + '.spice')}" for level in LEVELS]
    lines += [f".include {root / fixture}" for fixture in FIXTURES]
    lines += [
        "",
        "* forcing links, open for the channel's sweep",
        "* Each link is 1e30 ohm while the channel runs and is closed to 1 mohm for the forced",
        "* sweeps. Node 0 is the electrode's source, so a source at 0 V holds its net at the pad's level.",
        "vforce_pad 0 force_pad dc 0",
        "rlink_pad force_pad pad 1e30",
        "vforce_guard force_guard 0 dc 0",
        "rlink_guard force_guard xchip.guard 1e30",
        "vforce_cpl force_cpl 0 dc 0",
        "rlink_cpl force_cpl xchip.cpl 1e30",
        "vforce_csl force_csl 0 dc 0",
        "rlink_csl force_csl xchip.csl 1e30",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* sweep the channel over the input range",
        f"dc vel 0.3 0.7 {STEP_V:g}",
        "let v(pad) = v(pad) - v(vss)",
        "let v(xchip.guard) = v(xchip.guard) - v(vss)",
        "wrdata channel.txt v(pad) i(vleak) v(xchip.guard)",
        "",
        "* close the links",
    ]
    lines += [f"alter rlink_{name} {LINK_CLOSED_OHM:g}" for name in ("pad", "guard", "cpl", "csl")]
    for group, (source, sign) in SWEEPS.items():
        low, high = sorted((sign * REVERSE_V, sign * FORWARD_V))
        lines += ["", f"* step the {group} centre, the others at the pad",
                  f"dc {source} {low:g} {high:g} {STEP_V:g}",
                  f"wrdata {group}.txt i(vleak) i(vforce_pad)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _included(path, words):
    included = Path(words[1].strip("'\""))
    return included if included.is_absolute() else path.parent / included


def _instanced(words):
    """The subcircuit that an X line instances: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    return names[-1].lower() if len(names) > 1 else None


def _walk(path, structure, stack):
    """Read a deck and its includes in order into definitions, subcircuit bodies and top-level instances."""
    if not Path(path).is_file():
        raise model.ModelError(f"{path}: no such file to include")
    for line in model_noise.logical_lines(Path(path).read_text()):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            structure["definitions"].append((name, path))
            structure["bodies"].setdefault(name, set())
            stack.append(name)
        elif keyword == ".ends" and stack:
            stack.pop()
        elif keyword in (".include", ".inc") and len(words) > 1:
            _walk(_included(path, words), structure, stack)
        elif keyword.startswith("x"):
            name = _instanced(words)
            if name:
                (structure["bodies"][stack[-1]] if stack else structure["top"]).add(name)
    return structure


def structure(path):
    """Definitions (name, file) in order, the subcircuits that each body instances, and the top level's."""
    return _walk(Path(path), {"definitions": [], "bodies": {}, "top": set()}, [])


def subcircuits(path):
    """Every .subckt name defined in a deck and the files it includes, with the file of each."""
    return structure(path)["definitions"]


def undefined(found):
    """Subcircuits reached from the top level that have no definition."""
    missing, reached, waiting = set(), set(), list(found["top"])
    while waiting:
        name = waiting.pop()
        if name in reached:
            continue
        reached.add(name)
        if name in found["bodies"]:
            waiting.extend(found["bodies"][name])
        else:
            missing.add(name)
    return sorted(missing)


def definition_faults(deck_path, netlist):
    """Subcircuits that the deck defines more than once or uses with no definition, and leaves taken from spice/."""
    found = structure(deck_path)
    definitions = found["definitions"]
    leaves = {name for name, _ in subcircuits(netlist)}
    faults = []
    names = [name for name, _ in definitions]
    for name in sorted(set(names)):
        files = [str(path) for defined, path in definitions if defined == name]
        if len(files) > 1:
            faults.append(f"{name} is defined {len(files)} times ({', '.join(files)})")
    faults += [f"{name} is instanced but never defined" for name in undefined(found)]
    spice = (ROOT / "spice").resolve()
    for name, path in definitions:
        if name in leaves and Path(path).resolve().parent == spice:
            faults.append(f"leaf {name} is taken from {path}, not from the sign-off's netlist")
    return faults


ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                        r"no such (vector|device)|unable to open|undefined parameter|too (few|many) parameters", re.I)


def simulate(folder, name, text):
    """Run one deck in folder with ngspice, and fail on any error in its log."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    found = [line.strip() for line in log.read_text().splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise model.ModelError(f"ngspice failed on {deck} ({reason}); see {log}")


def checked_simulate(folder, name, text, netlist):
    """Simulate a deck once it is shown to define every cell in use once and no leaf from spice/."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    faults = definition_faults(path, netlist)
    if faults:
        raise model.ModelError(f"{path}: " + "; ".join(faults))
    simulate(folder, name, text)


def _forced(folder, group):
    table = measure.read_table(folder / f"{group}.txt", ["v-sweep", "i(vleak)", "i(vforce_pad)"])
    return table["v-sweep"], table["i(vleak)"] + table["i(vforce_pad)"]


def fit(folder, temp_c):
    """The junction groups from the forced sweeps, and each fit's worst error in %."""
    junctions, errors = {}, {}

    # pnp: P+ on the pad, its current into the pad, transport included
    step, current = _forced(folder, "pnp")
    transport = float(np.interp(0.0, step, current))
    junctions["pnp"], errors["pnp"] = model.fit_junction(-step, current, transport, temp_c, p_on_pad=True)

    # npn: N+ on the pad, its current out of the pad, the pnp's transport taken off
    for group in ("npn_primary", "npn_secondary"):
        step, current = _forced(folder, group)
        at_zero = float(np.interp(0.0, step, current))
        junctions[group], errors[group] = model.fit_junction(step, -(current - at_zero), 0.0, temp_c, p_on_pad=False)
    return junctions, errors


def run(folder, header, netlist, temp_c):
    folder = Path(folder)
    checked_simulate(folder, "model", write_deck(header, netlist), netlist)

    channel = measure.read_table(folder / "channel.txt", ["v-sweep", "v(pad)", "i(vleak)", "v(xchip.guard)"])
    source = channel["v-sweep"]
    offset = channel["v(xchip.guard)"] - channel["v(pad)"]
    junctions, errors = fit(folder, temp_c)

    # pair the model with the transistors of the same run
    predicted = model.pad_current(junctions, offset, temp_c)
    transport = model.transport_current(junctions)
    spice = channel["i(vleak)"]
    offset_mid = float(np.interp(0.5, source, offset))
    figures = {
        "mean_fa": model.mean_magnitude(source, predicted),
        "spice_mean_fa": model.mean_magnitude(source, spice),
        "offset_part_fa": model.mean_magnitude(source, predicted - transport),
        "spice_offset_part_fa": model.mean_magnitude(source, spice - transport),
        "transport_fa": transport * model.FEMTO,
        "offset_mv": offset_mid * 1e3,
        "fit_error_pct": max(errors.values()),
    }

    # run the noise blocks and take the junctions' conductance at mid-range
    for name, text in model_noise.block_decks(header, netlist).items():
        checked_simulate(folder, name, text, netlist)
    inputs = model_noise.model_inputs(folder, netlist)
    conductance = model.conductance(junctions, offset_mid, temp_c)
    budget = model.noise_budget(inputs["frequency"], inputs, conductance, temp_c)
    figures["noise_model_uvrms"] = budget["rms"]["total"] * 1e6
    terms = list(model.TERMS) + ["total"]
    np.savetxt(folder / "noise_model.txt", np.column_stack([budget["frequency"]] + [budget["density"][term] for term in terms]),
               header="frequency " + " ".join(terms), comments="", fmt="%.6e")

    model.save_parameters(folder / "model_parameters.json", temp_c, junctions, (source, offset),
                          {"fit_error_pct": errors, "figures": figures,
                           "noise": {"conductance_s": conductance, "pnp_cells": inputs["pnp_count"],
                                     "base_current_a": inputs["base_current"],
                                     "rms_uv": {term: budget["rms"][term] * 1e6 for term in terms}}})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="One model run of the sign-off: channel, forced strings, model.")
    parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise model.ModelError(f"{', '.join(missing)} not set: the model bench runs under the sign-off")
        figures = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_TEMP"]))
    except (model.ModelError, measure.ExtractionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
