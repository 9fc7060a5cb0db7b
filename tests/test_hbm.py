# HBM stress measurement tests

from pathlib import Path

import numpy as np
import pytest

from phalanxpad import measure, stress

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "hbm_cells.spice"
TIME = np.linspace(0, measure.HBM_STOP_S, 301)
PNP = "i(@q.xchip.xesd.x0.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ie])"
RESISTOR = "i(@r.xchip.xesd.x1.x0.rbody[i])"
DIODE = "i(@d.xchip.xesd.x2.dsky130_fd_pr__diode_pw2nd_05v5[id])"
DRAIN = "i(@m.xchip.xguard.xota.x3.msky130_fd_pr__pfet_01v8_lvt[ib])"


def write_raw(path, vectors):
    """An ngspice binary raw file holding the given vectors, time first."""
    names = list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def pulse(peak, at=20e-9):
    """A triangle that peaks at the given time and returns to zero 100 ns later."""
    return np.interp(TIME, [0, 1e-9, at, at + 100e-9, measure.HBM_STOP_S], [0, 0, peak, 0, 0])


def zap_case(in_peak=1.0, reverse_peak=1.0, pnp_ma=27.2, resistor_ma=5.73, diode_ma=24.0, drain_ma=2.458):
    """A case with every node flat but IN and CPU, and each device current a triangle."""
    vectors = {"time": TIME, measure.SOURCE: pulse(1.0)}
    vectors.update({name: np.zeros_like(TIME) for name in measure.NETS.values()})
    vectors["v(xchip.in)"] = pulse(in_peak)
    vectors["v(xchip.xesd.cpu)"] = pulse(reverse_peak)
    vectors.update({PNP: pulse(pnp_ma * 1e-3), RESISTOR: pulse(-resistor_ma * 1e-3), DIODE: pulse(diode_ma * 1e-3),
                    DRAIN: pulse(drain_ma * 1e-3)})
    return vectors


def test_tester_peak_and_rise_into_a_short():
    # a linear rise from 1 ns to 11 ns crosses 10 % and 90 % of 1.33 A 8 ns apart, either polarity
    for sign in (1, -1):
        current = sign * np.interp(TIME, [0, 1e-9, 11e-9, 161e-9, measure.HBM_STOP_S], [0, 0, 1.33, 0, 0])
        figures = measure.source_figures(TIME, current)
        print(f"sign {sign}: {figures}")
        assert figures["source_peak_a"] == pytest.approx(1.33, rel=1e-9)
        assert figures["source_rise_ns"] == pytest.approx(8.0, rel=1e-6)


def test_device_densities_take_each_device_at_its_junction():
    densities = measure.device_densities(zap_case(), measure.netlist_devices(NETLIST))
    junction, resistor = densities
    print(junction, resistor)
    # 27.2 mA over 2.72 um of emitter, 24 mA over 24 um of diode, 2.458 mA over 24.58 um of drain
    assert junction["esd_strings.x0 (pnp_05v5_w0p68l0p68)"] == pytest.approx(10.0, rel=1e-6)
    assert junction["esd_strings.x2 (diode_pw2nd_05v5)"] == pytest.approx(1.0, rel=1e-6)
    assert junction["guard_ota.x3 (pfet_01v8_lvt)"] == pytest.approx(0.1, rel=1e-6)
    assert len(junction) == 3
    assert resistor["esd_strings.x1 (res_high_po_5p73)"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("order", [("vdd_pos_vss", "vdd_neg_vss"), ("vdd_neg_vss", "vdd_pos_vss")])
def test_worst_case_is_named_whichever_case_sets_it(tmp_path, order):
    worse, milder = order
    write_raw(tmp_path / f"hbm_{worse}.raw", zap_case(in_peak=3.5, reverse_peak=6.0, pnp_ma=54.4))
    write_raw(tmp_path / f"hbm_{milder}.raw", zap_case(in_peak=2.0, reverse_peak=1.0, resistor_ma=11.46))
    values, where = measure.stress_figures(tmp_path, "hbm_rails", NETLIST)
    print(values, where)
    assert values["oxide_v"] == pytest.approx(3.5, rel=1e-6)
    assert where["oxide_v"] == f"{worse}, IN - VSS"
    assert values["reverse_v"] == pytest.approx(6.0, rel=1e-6)
    assert where["reverse_v"] == f"{worse}, PAD to CPU"
    assert values["junction_ma_um"] == pytest.approx(20.0, rel=1e-6)
    assert values["resistor_ma_um"] == pytest.approx(2.0, rel=1e-6)
    assert where["resistor_ma_um"].startswith(milder)


def test_a_missing_case_fails(tmp_path):
    write_raw(tmp_path / "hbm_vdd_pos_vss.raw", zap_case())
    with pytest.raises(measure.ExtractionError, match="no such raw file"):
        measure.stress_figures(tmp_path, "hbm_rails", NETLIST)


def test_a_run_that_stopped_early_fails(tmp_path):
    short = {name: vector[:50] for name, vector in zap_case().items()}
    for case in measure.HBM_CASES["hbm_rails"]:
        write_raw(tmp_path / f"hbm_{case}.raw", short)
    with pytest.raises(measure.ExtractionError, match="stopped at"):
        measure.stress_figures(tmp_path, "hbm_rails", NETLIST)


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "hbm_vdd_pos_vss.raw"
    write_raw(path, zap_case())
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(measure.ExtractionError, match="bytes of data"):
        measure.read_raw(path)
    path.write_text("Title: not a raw file\n")
    with pytest.raises(measure.ExtractionError, match="not a binary"):
        measure.read_raw(path)


def test_a_case_without_a_node_fails(tmp_path):
    for case in measure.HBM_CASES["hbm_rails"]:
        vectors = zap_case()
        del vectors["v(xchip.guard)"]
        write_raw(tmp_path / f"hbm_{case}.raw", vectors)
    with pytest.raises(measure.ExtractionError, match="no node v\\(xchip.guard\\)"):
        measure.stress_figures(tmp_path, "hbm_rails", NETLIST)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.ExtractionError, match="no such netlist"):
        measure.netlist_devices(tmp_path / "cells.spice")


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
    limits = stress.stress_limits(Path(__file__).resolve().parents[1] / "signoff" / "phalanxpad.toml")
    assert limits["hbm_oxide"] == (None, 4.0)
    assert "hbm_source_peak" not in limits
