# Deep N-well junctions against the drawing

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
JUNCTION = "sky130_fd_pr__model__parasitic__diode_ps2dn"


def load_layout():
    spec = importlib.util.spec_from_file_location("esd_strings_layout", ROOT / "layout/esd_strings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_junctions():
    junctions = {}
    for line in (ROOT / "spice/esd_wells.spice").read_text().splitlines():
        words = line.split()
        if len(words) < 4 or words[3].lower() != JUNCTION:
            continue
        values = dict(word.split("=", 1) for word in words[4:])
        junctions[words[0]] = (words[1], words[2], float(values["area"]), float(values["perim"]))
    return junctions


def test_each_drawn_npn_has_its_junction():
    drawn = load_layout().deep_well_junctions()
    written = schematic_junctions()
    print(f"{len(drawn)} npn cells drawn, {len(written)} ps2dn diodes in esd_wells")
    assert drawn, "the layout script draws no npn cell"
    assert sorted(written) == sorted(name for name, *_ in drawn)
    for name, net, area, perim in drawn:
        anode, cathode, written_area, written_perim = written[name]
        print(f"{name}: drawn {area} um2, {perim} um on {net}; written {written_area} um2, {written_perim} um on {cathode}")
        assert (anode, cathode) == ("VSS", net)
        assert written_area == pytest.approx(area, abs=1e-4)
        assert written_perim == pytest.approx(perim, abs=1e-4)
