# Known-answer leakage read through the bench's own method

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from phalanxpad import measure

ROOT = Path(__file__).resolve().parents[1]
RESISTANCE = 100e12


def test_100_tohm_reads_within_5_percent(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the known-answer read"
    options = tomllib.loads((ROOT / "signoff/phalanxpad.toml").read_text())["spice"]["options"]
    waveform = tmp_path / "known.txt"
    deck = tmp_path / "known.sp"
    deck.write_text("\n".join([
        "known-answer leakage of 100 Tohm",
        f".option {options}",
        f".include {ROOT / 'benches/known_leak.inc'}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {waveform} v(pad) i(vleak)",
        ".endc",
        ".end",
    ]) + "\n")
    print("running ngspice on the 100 Tohm fixture")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT / "benches", capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = measure.leak_figures(measure.read_table(waveform, measure.BENCHES["leak"][0]))
    print(figures)
    assert figures["leak_max_fa"] == pytest.approx(0.7 / RESISTANCE * 1e15, rel=0.05)
    assert figures["leak_mean_fa"] == pytest.approx(0.5 / RESISTANCE * 1e15, rel=0.05)
