# Makefile argument tests

import hashlib
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# variables that would reach the make under test from an outer make or the shell
INHERITED = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "VDD", "SEED", "SAMPLES", "CORNER", "CONFIG",
             "RUNS", "SIMS", "JOBS")
GOOD = ["VDD=1.8", "SEED=7", "SAMPLES=30", "CORNER=tt"]


@pytest.fixture
def sims(tmp_path):
    """A sim folder whose mismatch run holds a marker that must survive every refusal."""
    marker = tmp_path / "sim" / "mc" / "keep"
    marker.parent.mkdir(parents=True)
    marker.write_text("earlier run\n")
    return tmp_path / "sim"


def make(tmp_path, *arguments):
    """Run make from the project's root with an empty HOME and nothing inherited."""
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    environment = {name: value for name, value in os.environ.items() if name not in INHERITED}
    environment["HOME"] = str(home)
    command = ["make", "-s", *arguments]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def check(tmp_path, sims, *arguments):
    result = make(tmp_path, "arguments", f"SIMS={sims}", *arguments)
    assert (sims / "mc" / "keep").read_text() == "earlier run\n"
    return result


def test_good_arguments_pass_quietly(tmp_path, sims):
    result = check(tmp_path, sims, *GOOD)
    assert result.returncode == 0
    assert result.stderr == ""


def test_every_corner_of_the_configuration_passes(tmp_path, sims):
    for corner in ("tt", "ss_cold", "ff_hot", "fs_hot"):
        assert check(tmp_path, sims, *GOOD[:3], f"CORNER={corner}").returncode == 0


def test_unknown_corner_is_refused_with_the_known_ones(tmp_path, sims):
    result = check(tmp_path, sims, *GOOD[:3], "CORNER=ss_hot")
    assert result.returncode != 0
    assert "CORNER=ss_hot is not a corner of signoff/phalanxpad.toml, which has tt, ss_cold, ff_hot, fs_hot" \
        in result.stderr


def test_two_corners_in_one_are_refused(tmp_path, sims):
    result = check(tmp_path, sims, *GOOD[:3], "CORNER=tt ss_cold")
    assert result.returncode != 0
    assert "is not a corner" in result.stderr


@pytest.mark.parametrize("samples", ["0", "1"])
def test_too_few_samples_are_refused(tmp_path, sims, samples):
    result = check(tmp_path, sims, "VDD=1.8", "SEED=7", f"SAMPLES={samples}", "CORNER=tt")
    assert result.returncode != 0
    assert f"SAMPLES={samples} gives no sigma" in result.stderr


@pytest.mark.parametrize("argument, message", [("VDD=abc", "VDD='abc' is not a voltage"),
                                               ("VDD=-1.8", "VDD='-1.8' is not a voltage"),
                                               ("SEED=7a", "SEED='7a' is not a whole number"),
                                               ("SAMPLES=2.5", "SAMPLES='2.5' is not a whole number"),
                                               ("SAMPLES=", "SAMPLES='' is not a whole number")])
def test_numbers_that_are_not_numbers_are_refused(tmp_path, sims, argument, message):
    name = argument.split("=")[0]
    result = check(tmp_path, sims, *[item for item in GOOD if not item.startswith(name + "=")], argument)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("vdd", ["2.5", "1.5"])
def test_supply_outside_the_range_is_warned_and_passes(tmp_path, sims, vdd):
    result = check(tmp_path, sims, f"VDD={vdd}", *GOOD[1:])
    assert result.returncode == 0
    assert f"warning: VDD={vdd} V is outside the supply range of the specification, 1.62 to 1.98 V" in result.stderr


@pytest.mark.parametrize("vdd", ["1.62", "1.98"])
def test_supply_at_the_range_ends_is_not_warned(tmp_path, sims, vdd):
    result = check(tmp_path, sims, f"VDD={vdd}", *GOOD[1:])
    assert result.returncode == 0
    assert result.stderr == ""


@pytest.mark.parametrize("config", [CASES / "config_garbled.toml", CASES / "config_no_corners.toml",
                                    CASES / "missing.toml"])
def test_unreadable_configuration_stops_the_check(tmp_path, sims, config):
    for corner in ("", "tt"):
        result = check(tmp_path, sims, *GOOD[:3], f"CORNER={corner}", f"CONFIG={config}")
        assert result.returncode != 0
        assert f"error: no corners could be read from {config}" in result.stderr


def test_simulating_targets_check_before_drawing():
    makefile = (ROOT / "Makefile").read_text()
    for target in ("mc", "model"):
        rule = re.search(rf"^{target}:(.*)\n\t(.*)$", makefile, re.MULTILINE)
        assert rule, f"no rule for {target}"
        assert rule[1].split() == ["arguments"]
        assert rule[2] == "@$(MAKE) --no-print-directory gds"


def test_datasheet_without_a_run_names_the_command(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    datasheet = ROOT / "doc" / "datasheet.md"
    before = hashlib.sha256(datasheet.read_bytes()).hexdigest()
    result = make(tmp_path, "datasheet", f"RUNS={runs}")
    assert result.returncode != 0
    assert f"no sign-off run in {runs} (no phalanxpad/spec/table.md)" in result.stderr
    assert "make check runs one, or make signoff for the sign-off alone" in result.stderr
    assert hashlib.sha256(datasheet.read_bytes()).hexdigest() == before
