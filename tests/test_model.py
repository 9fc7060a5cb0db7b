# Leakage model tests

from pathlib import Path

import numpy as np
import pytest

from phalanxpad import model, model_bench, model_report

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).parent.parent

# one junction of each type, 85 C (V_T = 30.8627 mV)
# Expected currents worked by hand: exp(10 mV / V_T) - 1 = 0.38266, exp(5 mV / V_T) - 1 = 0.17588,
# exp(-10 mV / V_T) - 1 = -0.27676 and exp(-5 mV / V_T) - 1 = -0.14957.
HOT_C = 85.0


def junction(transport, p_on_pad):
    return model.Junction(transport_a=transport, diffusion_a=1e-15, n=1.0, recombination_a=4e-15,
                          n_recombination=2.0, p_on_pad=p_on_pad)


def test_thermal_voltage_at_85_c():
    assert model.thermal_voltage(HOT_C) == pytest.approx(30.8627e-3, rel=1e-5)


@pytest.mark.parametrize("offset_v, expected_fa", [(-10e-3, 3.08619), (10e-3, 1.12496)])
def test_pnp_at_known_bias(offset_v, expected_fa):
    # a guard below the pad forward biases the P+ on the pad, and its current flows into the pad
    current = junction(2e-15, True).pad_current(offset_v, HOT_C)
    assert current * model.FEMTO == pytest.approx(expected_fa, rel=1e-3)


@pytest.mark.parametrize("offset_v, expected_fa", [(10e-3, -1.08619), (-10e-3, 0.87504)])
def test_npn_at_known_bias(offset_v, expected_fa):
    # a guard above the pad forward biases the p-well over the N+ on the pad, and the current leaves the pad
    current = junction(0.0, False).pad_current(offset_v, HOT_C)
    assert current * model.FEMTO == pytest.approx(expected_fa, rel=1e-3)


def test_pad_current_sums_the_groups_with_their_own_signs():
    groups = {"pnp": junction(2e-15, True), "npn_primary": junction(0.0, False)}
    assert model.pad_current(groups, 10e-3, HOT_C) * model.FEMTO == pytest.approx(1.12496 - 1.08619, abs=1e-4)


def test_transport_only():
    groups = {"pnp": model.Junction(47e-15, 0.0, 1.0, 0.0, 2.0, True),
              "npn_primary": model.Junction(0.0, 0.0, 1.0, 0.0, 2.0, False)}
    source = np.linspace(0.3, 0.7, 81)
    offset = np.linspace(-8e-3, 8e-3, 81)
    current = model.pad_current(groups, offset, HOT_C)
    assert model.mean_magnitude(source, current) == pytest.approx(47.0, rel=1e-9)
    assert model.transport_current(groups) == pytest.approx(47e-15)
    assert model.mean_magnitude(source, current - model.transport_current(groups)) == pytest.approx(0.0, abs=1e-9)


def test_mean_magnitude_needs_the_whole_range():
    with pytest.raises(model.ModelError):
        model.mean_magnitude(np.linspace(0.3, 0.6, 10), np.ones(10))


def test_fit_recovers_known_parameters():
    truth = model.Junction(46.9e-15, 48.8e-15, 1.034, 128e-15, 1.645, True)
    bias = np.arange(-0.05, 0.3001, 0.005)
    forward = truth.forward_current(bias, HOT_C)
    fitted, error_pct = model.fit_junction(bias, forward, truth.transport_a, HOT_C, p_on_pad=True)
    print(f"fit error {error_pct:.3g} %")
    assert fitted.diffusion_a == pytest.approx(truth.diffusion_a, rel=0.01)
    assert fitted.n == pytest.approx(truth.n, rel=0.002)
    assert fitted.recombination_a == pytest.approx(truth.recombination_a, rel=0.01)
    assert fitted.n_recombination == pytest.approx(truth.n_recombination, rel=0.01)
    assert error_pct < 0.1


def test_fit_refuses_a_sweep_short_of_forward_bias():
    bias = np.linspace(-0.01, 0.05, 13)
    with pytest.raises(model.ModelError):
        model.fit_junction(bias, np.exp(bias / 0.03) * 1e-15, 0.0, HOT_C, p_on_pad=False)


def test_parameter_file_round_trip(tmp_path):
    temp_c, groups, tracking = model.load_parameters(CASES / "known.json")
    path = tmp_path / "again.json"
    model.save_parameters(path, temp_c, groups, tracking)
    again = model.load_parameters(path)
    assert again[0] == temp_c and again[1] == groups
    assert np.array_equal(again[2][1], tracking[1])


@pytest.mark.parametrize("case", ["truncated.json", "negative.json", "no_secondary.json", "absent.json"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(model.ModelError):
        model.load_parameters(CASES / case)


def test_deck_defines_no_leaf_twice(tmp_path):
    deck = tmp_path / "model.sp"
    deck.write_text(model_bench.write_deck(CASES / "header.spice", CASES / "leaves.spice", ROOT))
    names = [name for name, _ in model_bench.subcircuits(deck)]
    print("defined:", ", ".join(names))
    assert len(names) == len(set(names))
    for leaf in ("esd_strings", "guard_ota", "preamp_ota", "preamp_feedback", "bias", "rail_clamp"):
        assert names.count(leaf) == 1
    for level in ("esd_wells", "guard_buffer", "preamp", "phalanxpad", "electrode"):
        assert names.count(level) == 1
    assert model_bench.definition_faults(deck, CASES / "leaves.spice") == []


def test_deck_check_finds_a_leaf_from_spice(tmp_path):
    deck = tmp_path / "model.sp"
    text = model_bench.write_deck(CASES / "header.spice", CASES / "leaves.spice", ROOT)
    deck.write_text(text.replace(".include", f".include {ROOT / 'spice' / 'esd_strings.spice'}\n.include", 1))
    faults = model_bench.definition_faults(deck, CASES / "leaves.spice")
    print("\n".join(faults))
    assert any("esd_strings is defined 2 times" in fault for fault in faults)
    assert any("taken from" in fault for fault in faults)


def test_deck_check_finds_a_leaf_that_the_netlist_lacks(tmp_path):
    deck = tmp_path / "model.sp"
    deck.write_text(model_bench.write_deck(CASES / "header.spice", CASES / "leaves_without_clamp.spice", ROOT))
    faults = model_bench.definition_faults(deck, CASES / "leaves_without_clamp.spice")
    print("\n".join(faults))
    assert faults == ["rail_clamp is instanced but never defined"]


def write_netlist(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text("nested use\n" + text)
    return path


def test_deck_check_follows_use_through_the_levels(tmp_path):
    # the missing cell is used only inside a level that the top instances
    deck = write_netlist(tmp_path, ".subckt level A B\nx1 A B inner w = 2\n.ends level\n"
                                   ".subckt spare A B\nx1 A B absent\n.ends spare\n"
                                   "xtop a b level params: w=1\n")
    print(model_bench.definition_faults(deck, CASES / "leaves.spice"))
    assert model_bench.definition_faults(deck, CASES / "leaves.spice") == ["inner is instanced but never defined"]
    deck.write_text(deck.read_text() + ".subckt inner A B\nr1 A B 1k\n.ends inner\n")
    assert model_bench.definition_faults(deck, CASES / "leaves.spice") == []


def test_deck_check_fails_on_a_missing_include(tmp_path):
    deck = write_netlist(tmp_path, f".include {tmp_path / 'absent.spice'}\n")
    with pytest.raises(model.ModelError, match="no such file"):
        model_bench.definition_faults(deck, CASES / "leaves.spice")

@pytest.mark.parametrize("sigma_mv", [1.29, 2.5])
def test_offset_draws_take_the_given_sigma(sigma_mv):
    draws = model_report.offset_draws(sigma_mv)
    assert len(draws) == model_report.DRAWS
    assert draws.std() == pytest.approx(sigma_mv * 1e-3, rel=0.03)
    assert abs(draws.mean()) < 0.05 * sigma_mv * 1e-3


@pytest.mark.parametrize("sigma_mv", [0.0, -1.0, float("nan")])
def test_offset_draws_refuse_a_sigma_that_draws_nothing(sigma_mv):
    with pytest.raises(model.ModelError, match="positive"):
        model_report.offset_draws(sigma_mv)


def test_yield_is_the_share_of_draws_within_the_limit():
    # the known junctions at 85 C reach 2 pA with the offset moved about 100 mV down or 105 mV up,
    # so a sigma of 100 mV keeps the normal share between -1.0 and +1.05 sigma, 69 %
    path = CASES / "known.json"
    assert model_report.leakage_yield(path, 1.29) == 100.0
    wide = model_report.leakage_yield(path, 100.0)
    print(f"yield at a sigma of 100 mV: {wide:.2f} %")
    assert wide == pytest.approx(69.4, abs=2.0)
    assert model_report.leakage_yield(path, 200.0) < 50.0


@pytest.mark.parametrize("arguments", [[], ["--offset-sigma", "abc", "--offset-sigma-run", "make mc"],
                                       ["--offset-sigma", "1.29"]])
def test_report_needs_the_offset_sigma_and_its_run(tmp_path, arguments):
    with pytest.raises(SystemExit) as stop:
        model_report.main([str(tmp_path), str(tmp_path), str(tmp_path), "--output", str(tmp_path / "out"), *arguments])
    assert stop.value.code == 2
