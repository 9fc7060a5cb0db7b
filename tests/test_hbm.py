# HBM stress measurement tests

import importlib.util
import os
import re
from pathlib import Path

import numpy as np
import pytest

from phalanxpad import hbm, measure, stress

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "hbm_run.sp"
TIME = np.linspace(0, hbm.STOP_S, 301)
PROFILE = np.interp(TIME, [0, 1e-9, 20e-9, 120e-9, hbm.STOP_S], [0, 0, 1, 0, 0])

# node peaks in volts, each node the same pulse scaled
NODES = {"pad": 6.0, "vdd": 2.0, "vss": 0.0, "xchip.in": 3.0, "xchip.cpl": -0.5, "xchip.xstrings.cpu": 1.0,
         "xchip.xamp.out": -1.0, "xchip.xamp.bias": 1.5}
NMOS = "m.xchip.xamp.xmn.msky130_fd_pr__nfet_01v8"
PMOS = "m.xchip.xamp.xmp.msky130_fd_pr__pfet_01v8"
# internal body nodes: the nfet's drain junction 0.229 V forward, the pfet's 0.0458 V reverse
BODY = {f"v({NMOS}#body)": 0.0, f"v({NMOS}#dbody)": -0.229, f"v({NMOS}#sbody)": 0.0,
        f"v({PMOS}#body)": 2.0, f"v({PMOS}#dbody)": 2.0458, f"v({PMOS}#sbody)": 2.0}
# device currents in amperes
CURRENTS = {"i(@q.xchip.xstrings.x1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ie])": 27.2e-3,
            "i(@q.xchip.xstrings.x2.qsky130_fd_pr__npn_05v5_w1p00l2p00[ie])": -12e-3,
            "i(@d.xchip.xstrings.x3.dsky130_fd_pr__diode_pw2nd_05v5[id])": 24e-3,
            "i(@r.xchip.xstrings.x4.x0.rbody[i])": -11.46e-3,
            "i(@d.xchip.xwells.xd1.dj[id])": 108e-3}


def zap(scale=1.0, drop=()):
    """Vectors of one case: every node, body node and current a pulse with its peak times scale."""
    vectors = {"time": TIME, hbm.SOURCE: PROFILE * 1.3}
    for table in (NODES, BODY, CURRENTS):
        vectors.update({name if name.startswith(("v(", "i(")) else f"v({name})": PROFILE * peak * scale
                        for name, peak in table.items()})
    return {name: vector for name, vector in vectors.items() if name not in drop}


def write_raw(path, vectors):
    """An ngspice binary raw file holding the given vectors, time first."""
    names = list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def run_folder(folder, cases, netlist=RUN):
    """A run folder as the sign-off leaves it: the deck, its cells and one raw file a case."""
    folder.mkdir(exist_ok=True)
    for source in (netlist, CASES / "hbm_cells.spice"):
        (folder / source.name).write_text(source.read_text())
    if netlist.name != hbm.NETLIST:
        (folder / hbm.NETLIST).write_text(netlist.read_text())
    for case, vectors in cases.items():
        write_raw(folder / f"hbm_{case}.raw", vectors)
    return folder


def test_tester_peak_and_rise_into_a_short():
    # a linear rise from 1 ns to 11 ns crosses 10 % and 90 % of 1.33 A 8 ns apart, either polarity
    for sign in (1, -1):
        current = sign * np.interp(TIME, [0, 1e-9, 11e-9, 161e-9, hbm.STOP_S], [0, 0, 1.33, 0, 0])
        figures = hbm.source_figures(TIME, current)
        print(f"sign {sign}: {figures}")
        assert figures["source_peak_a"] == pytest.approx(1.33, rel=1e-9)
        assert figures["source_rise_ns"] == pytest.approx(8.0, rel=1e-6)


def test_the_flattened_netlist_holds_every_device_with_its_nodes():
    devices = {device["name"]: device for device in hbm.netlist_devices(RUN)}
    print(sorted(devices))
    assert sorted(devices) == ["xchip.xamp.xc1", "xchip.xamp.xmn", "xchip.xamp.xmp", "xchip.xstrings.x1",
                               "xchip.xstrings.x2", "xchip.xstrings.x3", "xchip.xstrings.x4", "xchip.xwells.xd1.dj"]
    assert devices["xchip.xstrings.x1"]["nodes"] == {"c": "vss", "b": "xchip.xstrings.cpu", "e": "pad"}
    assert devices["xchip.xstrings.x2"]["nodes"] == {"c": "xchip.cpl", "b": "xchip.cpl", "e": "pad", "s": "vss"}
    assert devices["xchip.xamp.xmp"]["nodes"] == {"d": "xchip.xamp.out", "g": "xchip.xamp.bias", "s": "vdd",
                                                  "b": "vdd"}
    assert devices["xchip.xamp.xmn"]["kind"] == "nmos" and devices["xchip.xamp.xmp"]["kind"] == "pmos"
    assert devices["xchip.xstrings.x3"]["parameters"]["area"] == "20"
    # the wrapper's perimeter reaches the primitive diode through its parameter
    assert devices["xchip.xwells.xd1.dj"]["nodes"] == {"a": "vss", "c": "xchip.cpl"}
    assert devices["xchip.xwells.xd1.dj"]["parameters"]["perim"] == "36"


def test_known_answer_on_every_device():
    oxide, reverse, junction, resistor = hbm.device_stress(zap(), hbm.netlist_devices(RUN))
    oxide, reverse, junction, resistor = (dict((label, value) for value, label in pairs)
                                          for pairs in (oxide, reverse, junction, resistor))
    print(oxide, reverse, junction, resistor, sep="\n")
    # IN at 3 V over OUT at -1 V; the pfet's gate at 1.5 V over OUT; the capacitor across OUT
    assert oxide["xchip.xamp.xmn (nfet_01v8), gate to drain"] == pytest.approx(4.0)
    assert oxide["xchip.xamp.xmn (nfet_01v8), gate to source"] == pytest.approx(3.0)
    assert oxide["xchip.xamp.xmp (pfet_01v8), gate to drain"] == pytest.approx(2.5)
    assert oxide["xchip.xamp.xmp (pfet_01v8), gate to bulk"] == pytest.approx(0.5)
    assert oxide["xchip.xamp.xc1 (cap_mim_m3_1), across"] == pytest.approx(1.0)
    # reverse bias by polarity: N above P
    assert reverse["xchip.xstrings.x2 (npn_05v5_w1p00l2p00), emitter-base"] == pytest.approx(6.5)
    assert reverse["xchip.xstrings.x2 (npn_05v5_w1p00l2p00), collector-substrate"] == pytest.approx(0.0)
    assert reverse["xchip.xstrings.x1 (pnp_05v5_w0p68l0p68), emitter-base"] == pytest.approx(0.0)
    assert reverse["xchip.xstrings.x1 (pnp_05v5_w0p68l0p68), collector-base"] == pytest.approx(1.0)
    assert reverse["xchip.xamp.xmp (pfet_01v8), drain to bulk"] == pytest.approx(3.0)
    assert reverse["xchip.xamp.xmn (nfet_01v8), drain to bulk"] == pytest.approx(0.0)
    assert reverse["xchip.xstrings.x3 (diode_pw2nd_05v5)"] == pytest.approx(0.0)
    # 27.2 mA over 2.72 um of emitter, 12 mA over 6 um, 24 mA over 24 um, 108 mA over 36 um,
    # 9.16 mA out of the nfet's drain body node over 4.58 um, 1.832 mA into the pfet's
    assert junction["xchip.xstrings.x1 (pnp_05v5_w0p68l0p68), emitter"] == pytest.approx(10.0)
    assert junction["xchip.xstrings.x2 (npn_05v5_w1p00l2p00), emitter"] == pytest.approx(2.0)
    assert junction["xchip.xstrings.x3 (diode_pw2nd_05v5), junction"] == pytest.approx(1.0)
    assert junction["xchip.xwells.xd1.dj (junction_diode), junction"] == pytest.approx(3.0)
    assert junction["xchip.xamp.xmn (nfet_01v8), drain junction"] == pytest.approx(2.0)
    assert junction["xchip.xamp.xmp (pfet_01v8), drain junction"] == pytest.approx(0.4)
    # the pfet's source has no diffusion of its own
    assert "xchip.xamp.xmp (pfet_01v8), source junction" not in junction
    assert resistor == {"xchip.xstrings.x4 (res_high_po_5p73)": pytest.approx(2.0)}


def test_worst_of_each_figure_over_a_run(tmp_path):
    folder = run_folder(tmp_path / "run", {"vdd_pos_vss": zap(), "vdd_neg_vss": zap(0.5)})
    values, where = hbm.stress_figures(folder, "hbm_rails")
    print(values, where)
    assert values == {"oxide_v": pytest.approx(4.0), "reverse_v": pytest.approx(6.5),
                      "junction_ma_um": pytest.approx(10.0), "resistor_ma_um": pytest.approx(2.0)}
    assert where["oxide_v"] == "vdd_pos_vss, xchip.xamp.xmn (nfet_01v8), gate to drain"
    assert where["reverse_v"] == "vdd_pos_vss, xchip.xstrings.x2 (npn_05v5_w1p00l2p00), emitter-base"
    assert where["junction_ma_um"] == "vdd_pos_vss, xchip.xstrings.x1 (pnp_05v5_w0p68l0p68), emitter"


@pytest.mark.parametrize("order", [("vdd_pos_vss", "vdd_neg_vss"), ("vdd_neg_vss", "vdd_pos_vss")])
def test_worst_case_is_named_whichever_case_sets_it(tmp_path, order):
    worse, milder = order
    folder = run_folder(tmp_path / "run", {worse: zap(1.5), milder: zap(0.5)})
    values, where = hbm.stress_figures(folder, "hbm_rails")
    print(values, where)
    assert values["oxide_v"] == pytest.approx(6.0)
    assert values["reverse_v"] == pytest.approx(9.75)
    assert values["junction_ma_um"] == pytest.approx(15.0)
    assert all(label.startswith(worse) for label in where.values())


def reordered_netlist(tmp_path):
    """The test deck with the lines inside every subcircuit in reverse order."""
    text = (CASES / "hbm_cells.spice").read_text().replace("\n+ area=20", " area=20")
    blocks = re.split(r"(\.subckt[^\n]*\n|\.ends\n)", text)
    for index, block in enumerate(blocks):
        if index and blocks[index - 1].startswith(".subckt"):
            blocks[index] = "\n".join(reversed(block.strip().splitlines())) + "\n"
    (tmp_path / "hbm_cells.spice").write_text("".join(blocks))
    deck = tmp_path / hbm.NETLIST
    deck.write_text(RUN.read_text())
    return deck


def test_device_order_does_not_change_the_worst(tmp_path):
    # an equal IN-to-drain stress on the pfet, so that two devices tie for the oxide figure
    vectors = zap()
    vectors["v(xchip.xamp.bias)"] = PROFILE * 3.0
    forward = hbm.device_stress(vectors, hbm.netlist_devices(RUN))
    backward = hbm.device_stress(vectors, hbm.netlist_devices(reordered_netlist(tmp_path)))
    for figure, first, second in zip(("oxide", "reverse", "junction", "resistor"), forward, backward):
        print(figure, hbm._worst(first, figure), hbm._worst(second, figure))
        assert sorted(first) == sorted(second)
        assert hbm._worst(first, figure) == hbm._worst(second, figure)
    # the tie is broken by the device's name, whatever the netlist's order
    assert hbm._worst(forward[0], "oxide") == (pytest.approx(4.0), "xchip.xamp.xmn (nfet_01v8), gate to drain")


def test_a_missing_case_fails(tmp_path):
    folder = run_folder(tmp_path / "run", {"vdd_pos_vss": zap()})
    with pytest.raises(measure.ExtractionError, match="no such raw file"):
        hbm.stress_figures(folder, "hbm_rails")
    assert measure.main(["hbm_rails", str(folder)]) == 1


def test_a_run_that_stopped_early_fails(tmp_path):
    short = {name: vector[:50] for name, vector in zap().items()}
    folder = run_folder(tmp_path / "run", {case: short for case in hbm.CASES["hbm_rails"]})
    with pytest.raises(measure.ExtractionError, match="stopped at"):
        hbm.stress_figures(folder, "hbm_rails")


def test_a_garbled_raw_file_fails(tmp_path):
    folder = run_folder(tmp_path / "run", {case: zap() for case in hbm.CASES["hbm_rails"]})
    path = folder / "hbm_vdd_neg_vss.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(measure.ExtractionError, match="bytes of data"):
        hbm.stress_figures(folder, "hbm_rails")
    assert measure.main(["hbm_rails", str(folder)]) == 1
    path.write_text("Title: not a raw file\n")
    with pytest.raises(measure.ExtractionError, match="not a binary"):
        hbm.read_raw(path)


def test_a_case_without_a_node_or_a_current_fails(tmp_path):
    for missing, message in (("v(xchip.xamp.out)", r"no node v\(xchip.xamp.out\)"),
                             (f"v({NMOS}#dbody)", "0 drain body nodes"),
                             ("i(@r.xchip.xstrings.x4.x0.rbody[i])", "0 body currents")):
        folder = run_folder(tmp_path / missing.strip("@()[]#."),
                            {case: zap(drop=(missing,)) for case in hbm.CASES["hbm_rails"]})
        with pytest.raises(measure.ExtractionError, match=message):
            hbm.stress_figures(folder, "hbm_rails")


def test_a_netlist_that_cannot_be_flattened_fails(tmp_path):
    with pytest.raises(measure.ExtractionError, match="no such netlist"):
        hbm.netlist_devices(tmp_path / hbm.NETLIST)
    deck = tmp_path / "undefined.sp"
    deck.write_text("* test\nxchip a b missing_cell\n.end\n")
    with pytest.raises(measure.ExtractionError, match="missing_cell is not defined"):
        hbm.netlist_devices(deck)
    deck.write_text("* test\nxchip a b sky130_fd_pr__cap_var_lvt w=1 l=1\n.end\n")
    with pytest.raises(measure.ExtractionError, match="no stress reading"):
        hbm.netlist_devices(deck)
    deck.write_text("* test\nm1 d g s b nmos_model\n.end\n")
    with pytest.raises(measure.ExtractionError, match="primitive 'm'"):
        hbm.netlist_devices(deck)


# deep N-well junctions of the HBM decks
KIT_CARD = "libs.tech/combined/continuous/models_diodes.spice"


def card_values(text, model):
    """Parameters of a .model card in a SPICE text, continuation lines joined."""
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    joined = re.sub(r"\n\+", " ", "\n".join(lines))
    match = re.search(rf"^\.model\s+{model}\s+d\b(.*)$", joined, re.M | re.I)
    assert match, f"no card {model}"
    body = re.sub(r"\s*=\s*", "=", match.group(1).split("\n")[0]).lower()
    return dict(word.split("=", 1) for word in body.split() if "=" in word)


def test_the_hbm_decks_keep_every_deep_well_junction():
    deck = (ROOT / "benches/hbm_wells.inc").read_text()
    written = [line.split() for line in (ROOT / "spice/esd_wells.spice").read_text().splitlines()
               if line.startswith("XD")]
    copied = [line.split() for line in deck.splitlines() if line.startswith("XD")]
    print(f"{len(written)} junctions in esd_wells, {len(copied)} in the HBM decks")
    assert len(written) == 44
    assert [words[:3] + words[4:] for words in copied] == [words[:3] + words[4:] for words in written]
    assert {words[3] for words in copied} == {"ps2dn_fc"}


def test_the_deep_well_card_differs_from_the_kits_in_fc_alone():
    kit = (Path(os.environ["PDK_ROOT"]) / "sky130A" / KIT_CARD).read_text()
    # other kit cells hold a card of the same name, so take the one inside the ps2dn cell
    cell = re.search(r"^\.subckt\s+sky130_fd_pr__model__parasitic__diode_ps2dn\s.*?^\.ends", kit, re.M | re.S)
    kit_values = card_values(cell.group(0), "sky130_fd_pr__model__parasitic__diode_ps2dn_diode")
    deck_values = card_values((ROOT / "benches/hbm_wells.inc").read_text(), "ps2dn_fc_diode")
    print(sorted(set(kit_values.items()) ^ set(deck_values.items())))
    assert deck_values.pop("fc") == "0.1"
    assert "fc" not in kit_values
    assert deck_values == kit_values


def test_the_hbm_decks_name_every_drawn_pw2nd_finger():
    spec = importlib.util.spec_from_file_location("esd_strings_layout", ROOT / "layout/esd_strings.py")
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)
    drawn = sum(fingers for fingers, _, _ in (layout.PRI_LO_OUTER, layout.SEC_LO_OUTER, layout.GPAD_LO))
    lists = {}
    for deck in ("hbm.sp", "hbm_rails.sp", "array_hbm.sp"):
        match = re.search(r"^set diodes = \( (.*) \)$", (ROOT / "benches" / deck).read_text(), re.M)
        assert match, f"{deck} names no pw2nd finger"
        lists[deck] = match.group(1).split()
    print(f"{drawn} fingers drawn; {lists}")
    assert len(set(map(tuple, lists.values()))) == 1
    assert len(set(lists["hbm.sp"])) == len(lists["hbm.sp"]) == drawn


# levels of make hbm
LIMITS = {"hbm_oxide": (None, 4.0), "hbm_reverse": (None, 10.0)}


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},tt hbm_kv={level},{value},V,schematic" for row, level, value in rows]
    path.write_text("\n".join(lines) + "\n")


def test_highest_passing_level_stops_at_the_first_miss(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [("hbm_oxide", 1, 2.0), ("hbm_reverse", 1, 5.0), ("hbm_oxide", 2, 3.9), ("hbm_reverse", 2, 6.0),
                        ("hbm_oxide", 4, 4.4), ("hbm_reverse", 4, 8.0), ("hbm_oxide", 5, 3.0), ("hbm_reverse", 5, 9.0)])
    results = stress.verdicts(stress.read_levels(path, LIMITS), LIMITS)
    print(results)
    assert [missed for _, _, missed, _ in results] == [[], [], ["hbm_oxide"], []]
    assert stress.highest_passing(results) == 2


def test_highest_level_takes_the_worst_of_its_corners(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [("hbm_oxide", 2, 3.0), ("hbm_oxide", 2, 4.5), ("hbm_oxide", 1, 4.5), ("hbm_oxide", 1, 3.0)])
    results = stress.verdicts(stress.read_levels(path, LIMITS), LIMITS)
    assert stress.highest_passing(results) is None
    assert results[0][3] == ["hbm_reverse"]


def test_values_without_a_level_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nhbm_oxide,tt,3.0,V,schematic\n")
    with pytest.raises(ValueError, match="names no hbm_kv"):
        stress.read_levels(path, LIMITS)
    with pytest.raises(OSError):
        stress.read_levels(tmp_path / "absent.csv", LIMITS)


def test_the_configuration_holds_the_stress_rows():
    limits = stress.stress_limits(ROOT / "signoff" / "phalanxpad.toml")
    assert limits["hbm_oxide"] == (None, 4.0)
    assert "hbm_source_peak" not in limits
