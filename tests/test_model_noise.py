# Noise model tests

import importlib.util
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from phalanxpad import model, model_bench, model_noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/block_noise"
LEAVES = ["esd_strings", "guard_ota", "preamp_ota", "preamp_feedback", "bias"]
KIT_PREFIX = "sky130_fd_pr__"
RESISTANCE = 1e9
CAPACITANCE = 1e-9
LOW, HIGH = model.BAND_HZ


def load_cases():
    spec = importlib.util.spec_from_file_location("make_noise_cases", ROOT / "tests/cases/make_noise_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASE = load_cases()


def quiet_inputs(**changes):
    """Inputs with every source silent, for one term at a time."""
    frequency = CASE.grid()
    inputs = {"resistance": RESISTANCE, "capacitance": CAPACITANCE, "pnp_count": 0, "base_current": 0.0,
              "collector_current": 0.0, "kf": CASE.KF, "af": CASE.AF,
              "preamp": np.zeros_like(frequency), "guard": np.zeros_like(frequency)}
    inputs.update(changes)
    return frequency, inputs


# closed forms over the band

def white_through_electrode(current_a2):
    """RMS of a white current noise through R || C, from the integral of R^2 / (1 + (2 pi f R C)^2)."""
    corner = 2 * math.pi * RESISTANCE * CAPACITANCE
    power = current_a2 * RESISTANCE ** 2 / corner * (math.atan(corner * HIGH) - math.atan(corner * LOW))
    return math.sqrt(power)


def electrode_thermal(temp_c):
    """The kT/C result cut to the band: (2 kT / pi C) (atan(2 pi f_high R C) - atan(2 pi f_low R C))."""
    return white_through_electrode(4 * model.BOLTZMANN * (temp_c + model.KELVIN) / RESISTANCE)


def flicker_through_electrode(coefficient):
    """RMS of coefficient / f through R || C: R^2 [ln f - ln(1 + (2 pi f R C)^2) / 2] over the band."""
    corner = 2 * math.pi * RESISTANCE * CAPACITANCE

    def primitive(f):
        return math.log(f) - 0.5 * math.log(1 + (corner * f) ** 2)

    return math.sqrt(coefficient * RESISTANCE ** 2 * (primitive(HIGH) - primitive(LOW)))


# band integration

@pytest.mark.parametrize("frequency", [CASE.grid(), np.linspace(0.5, 100, 7)], ids=["decade grid", "band edges on the grid"])
def test_band_rms_of_a_flat_density(frequency):
    density = np.full_like(frequency, 4e-14)
    rms = model.band_rms(frequency, density)
    expected = math.sqrt(4e-14 * (HIGH - LOW))
    print(f"flat 200 nV/rtHz over {LOW} to {HIGH} Hz: {rms * 1e6:.5f} uVrms, expected {expected * 1e6:.5f}")
    assert rms == pytest.approx(expected, rel=1e-9)


def test_band_rms_of_a_flicker_density():
    frequency = CASE.grid()
    rms = model.band_rms(frequency, 1e-12 / frequency)
    expected = math.sqrt(1e-12 * math.log(HIGH / LOW))
    print(f"1 uV/rtHz at 1 Hz, 1/f: {rms * 1e6:.5f} uVrms, expected {expected * 1e6:.5f}")
    assert rms == pytest.approx(expected, rel=1e-9)


def test_band_rms_needs_a_grid_over_the_band():
    frequency = np.linspace(1, 100, 10)
    print("a grid from 1 Hz must not serve a band from 0.5 Hz")
    with pytest.raises(model.ModelError, match="does not span"):
        model.band_rms(frequency, np.ones_like(frequency))


def test_band_rms_refuses_a_negative_density():
    frequency = CASE.grid()
    density = np.ones_like(frequency)
    density[10] = -1
    with pytest.raises(model.ModelError, match="not negative"):
        model.band_rms(frequency, density)


# terms with known answers

@pytest.mark.parametrize("temp_c", [27, 85])
def test_electrode_term_against_kt_over_c(temp_c):
    frequency, inputs = quiet_inputs()
    terms = model.spectrum(frequency, inputs, 0.0, temp_c)
    rms = model.band_rms(frequency, terms["electrode"])
    expected = electrode_thermal(temp_c)
    print(f"electrode at {temp_c} C: {rms * 1e6:.5f} uVrms, closed form {expected * 1e6:.5f}")
    assert rms == pytest.approx(expected, rel=1e-3)
    assert model.band_rms(frequency, terms["total"]) == pytest.approx(rms, rel=1e-12)


def test_flicker_current_through_the_electrode():
    frequency, inputs = quiet_inputs(pnp_count=24, base_current=CASE.BASE_CURRENT_A)
    terms = model.spectrum(frequency, inputs, 0.0, 85)
    rms = model.band_rms(frequency, terms["pnp_flicker"])
    expected = flicker_through_electrode(24 * CASE.KF * CASE.BASE_CURRENT_A ** CASE.AF)
    print(f"24 cells of KF {CASE.KF}, AF {CASE.AF} at 1 pA: {rms * 1e6:.5f} uVrms, closed form {expected * 1e6:.5f}")
    assert rms == pytest.approx(expected, rel=1e-3)


def test_shot_current_through_the_electrode():
    frequency, inputs = quiet_inputs(pnp_count=24, base_current=1e-12, collector_current=1e-12)
    terms = model.spectrum(frequency, inputs, 0.0, 85)
    rms = model.band_rms(frequency, terms["pnp_shot"])
    expected = white_through_electrode(24 * 2 * model.CHARGE * 2e-12)
    print(f"shot noise of 24 cells at 1 pA each way: {rms * 1e6:.5f} uVrms, closed form {expected * 1e6:.5f}")
    assert rms == pytest.approx(expected, rel=1e-3)


def test_guard_noise_through_the_junctions():
    frequency, inputs = quiet_inputs(guard=np.full(len(CASE.grid()), CASE.GUARD_V))
    terms = model.spectrum(frequency, inputs, 8e-12, 85)
    rms = model.band_rms(frequency, terms["guard"])
    expected = white_through_electrode((CASE.GUARD_V * 8e-12) ** 2)
    print(f"1 uV/rtHz on the guard through 8 pS: {rms * 1e6:.6f} uVrms, closed form {expected * 1e6:.6f}")
    assert rms == pytest.approx(expected, rel=1e-3)


def test_whole_model_from_the_block_case():
    inputs = model_noise.read_block_noise(CASES)
    inputs.update(model_noise.electrode())
    inputs["pnp_count"] = 24
    budget = model.noise_budget(inputs["frequency"], inputs, 8e-12, 85)
    parts = {
        "electrode": electrode_thermal(85),
        "pnp_flicker": flicker_through_electrode(24 * CASE.KF * CASE.BASE_CURRENT_A ** CASE.AF),
        "pnp_shot": white_through_electrode(24 * 2 * model.CHARGE * (CASE.BASE_CURRENT_A - CASE.COLLECTOR_CURRENT_A)),
        "guard": white_through_electrode((CASE.GUARD_V * 8e-12) ** 2),
        "preamp": CASE.PREAMP_V * math.sqrt(HIGH - LOW),
    }
    for name, expected in parts.items():
        print(f"{name}: {budget['rms'][name] * 1e6:.5f} uVrms, expected {expected * 1e6:.5f}, share {budget['share'][name]:.4f}")
        assert budget["rms"][name] == pytest.approx(expected, rel=1e-3)
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    print(f"total {budget['rms']['total'] * 1e6:.5f} uVrms, expected {total * 1e6:.5f}")
    assert budget["rms"]["total"] == pytest.approx(total, rel=1e-3)
    assert sum(budget["share"].values()) == pytest.approx(1, rel=1e-3)


# block results

def test_block_case_reads_back():
    inputs = model_noise.read_block_noise(CASES)
    print(f"{len(inputs['frequency'])} points, I_B {inputs['base_current']:g} A, I_C {inputs['collector_current']:g} A")
    assert inputs["base_current"] == CASE.BASE_CURRENT_A
    assert inputs["collector_current"] == -CASE.COLLECTOR_CURRENT_A
    assert (inputs["kf"], inputs["af"]) == (CASE.KF, CASE.AF)
    assert np.all(inputs["preamp"] == CASE.PREAMP_V) and np.all(inputs["guard"] == CASE.GUARD_V)


def garble_number(path):
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")


def truncate_row(path):
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0]
    path.write_text("\n".join(lines) + "\n")


def drop_kf(path):
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("kf")))


def shift_grid(path):
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[2:]]
    path.write_text("\n".join(lines[:2]) + "\n" + "".join(f" {float(f) * 1.01:.10e}  {value} \n" for f, value in rows))


def nan_value(path):
    path.write_text(path.read_text().replace("base_current = 1.0000000000e-12", "base_current = nan"))


@pytest.mark.parametrize("name, spoil, message", [
    ("guard_noise.txt", Path.unlink, "no such waveform file"),
    ("preamp_noise.txt", Path.unlink, "no such waveform file"),
    ("pnp_op.txt", Path.unlink, "no such result file"),
    ("preamp_noise.txt", garble_number, "not a number"),
    ("guard_noise.txt", truncate_row, "values where the header names"),
    ("pnp_op.txt", drop_kf, "no value for kf"),
    ("pnp_op.txt", nan_value, "not finite"),
    ("guard_noise.txt", shift_grid, "different frequency grids"),
])
def test_a_missing_or_garbled_block_file_fails(tmp_path, name, spoil, message):
    folder = tmp_path / "block_noise"
    shutil.copytree(CASES, folder)
    spoil(folder / name)
    print(f"{name} spoiled by {spoil.__name__}")
    with pytest.raises(model_noise.NoiseModelError, match=message):
        model_noise.read_block_noise(folder)


def test_run_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) != 0
    error = capsys.readouterr().err
    print(error.strip())
    assert "SIGNOFF_DIR" in error


def test_a_simulation_error_fails(tmp_path):
    print("a deck that names an unknown subcircuit")
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model_bench.simulate(tmp_path, "broken", "broken deck\nxmissing a b nothing_here\n.op\n.end\n")


# netlist reading

def test_electrode_is_read_from_the_bench_model():
    values = model_noise.electrode()
    print(f"electrode: {values['resistance']:g} ohm, {values['capacitance']:g} F")
    assert values == {"resistance": pytest.approx(1e9), "capacitance": pytest.approx(1e-9)}


def test_an_electrode_without_its_capacitor_fails(tmp_path):
    path = tmp_path / "electrode.inc"
    path.write_text(".subckt electrode SOURCE PAD\nrbody SOURCE PAD 1g\n.ends electrode\n")
    with pytest.raises(model_noise.NoiseModelError, match="one resistor and one capacitor"):
        model_noise.electrode(path)


@pytest.mark.parametrize("word, value", [("1g", 1e9), ("1n", 1e-9), ("4.7meg", 4.7e6), ("2m", 2e-3), ("20p", 20e-12), ("1e3", 1e3)])
def test_spice_numbers(word, value):
    assert model_noise.spice_number(word) == pytest.approx(value)


def leaf_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "spice" / f"{leaf}.spice").read_text() for leaf in LEAVES))
    return path


def test_pnp_cells_are_counted_on_the_pad_and_input(tmp_path):
    count = model_noise.pad_side_pnp(leaf_netlist(tmp_path))
    print(f"{count} pad-side pnp cells in the strings' schematic")
    assert count == 170


def test_pnp_cells_are_counted_in_an_extracted_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt esd_strings PAD IN GUARD GPAD CPL CSL VDD VSS\n"
                    "X0 VSS cpu PAD sky130_fd_pr__pnp_05v5_W0p68L0p68\n"
                    "X1 VSS csu IN sky130_fd_pr__pnp_05v5_W0p68L0p68\n"
                    "X2 VSS VDD cpu sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
                    "X3 CPL CPL PAD VSS sky130_fd_pr__npn_05v5_W1p00L2p00\n"
                    ".ends esd_strings\n")
    assert model_noise.pad_side_pnp(path) == 2


def test_a_pad_side_pnp_of_another_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt esd_strings PAD IN GUARD GPAD CPL CSL VDD VSS\n"
                    "X0 VSS cpu PAD sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends esd_strings\n")
    with pytest.raises(model_noise.NoiseModelError, match="only sky130_fd_pr__pnp_05v5_W0p68L0p68"):
        model_noise.pad_side_pnp(path)


# deck writer

def included_files(deck):
    return [Path(path) for path in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', deck)]


def definitions(text):
    return [line.split()[1].lower() for line in model_noise.logical_lines(text) if line.lower().startswith(".subckt")]


def instantiated(text):
    names = set()
    for line in model_noise.logical_lines(text):
        if line.lower().startswith("x"):
            words = [word for word in line.split() if "=" not in word]
            names.add(words[-1].lower())
    return {name for name in names if not name.startswith(KIT_PREFIX)}


def test_the_decks_define_no_leaf_twice(tmp_path):
    netlist = leaf_netlist(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    spice_dir = ROOT / "spice"
    decks = model_noise.block_decks(header, netlist, spice_dir)
    leaves = set(definitions(netlist.read_text()))
    assert leaves == set(LEAVES)

    for name, deck in decks.items():
        files = included_files(deck)
        levels = [path for path in files if path.resolve().parent == spice_dir.resolve()]
        print(f"{name}: includes {', '.join(path.name for path in files)}")
        assert all(path.is_file() for path in files), f"{name} includes a file that does not exist"

        # count every definition that ngspice will see
        texts = [deck] + [path.read_text() for path in files if path != header.resolve()]
        names = [subckt for text in texts for subckt in definitions(text)]
        twice = sorted({subckt for subckt in names if names.count(subckt) > 1})
        assert not twice, f"{name} defines {', '.join(twice)} more than once"
        for path in levels:
            taken = leaves & set(definitions(path.read_text()))
            assert not taken, f"{path.name} defines the leaf {', '.join(sorted(taken))}"

        # every subcircuit in use has its one definition
        used = set().union(*(instantiated(text) for text in texts))
        missing = sorted(used - set(names))
        assert not missing, f"{name} uses {', '.join(missing)} without a definition"
        if used & leaves:
            assert netlist.resolve() in [path.resolve() for path in files], f"{name} uses leaves without the cell netlist"
