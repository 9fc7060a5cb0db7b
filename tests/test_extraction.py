# Simulator number reader tests

import subprocess
import sys
from pathlib import Path

import pytest

from phalanxpad import extraction, hbm, measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("word, value", [("1g", 1e9), ("4.7MEG", 4.7e6), ("2m", 2e-3), ("10mil", 254e-6),
                                         ("20pF", 20e-12), ("1kohm", 1e3), ("-.5u", -0.5e-6), ("1e-3", 1e-3),
                                         (" 3 ", 3.0), (1.5, 1.5)])
def test_spice_numbers(word, value):
    assert extraction.spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["", "k", "1..2", "one", "--1"])
def test_a_word_that_is_no_number_fails(word):
    with pytest.raises(extraction.ExtractionError, match="is not a SPICE number"):
        extraction.spice_number(word)


def test_table_columns_are_read_by_name():
    table = extraction.read_table(CASES / "dc_worst_high.txt", ["I(vleak)", "v-sweep"])
    assert list(table) == ["I(vleak)", "v-sweep"]
    assert table["v-sweep"][:2] == pytest.approx([0.3, 0.305], rel=1e-12)
    assert table["I(vleak)"][:2] == pytest.approx([-3e-15, -2.9e-15], rel=1e-12)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="no such waveform"):
        extraction.read_table(tmp_path / "none.txt", ["v-sweep"])


def test_measure_and_hbm_share_one_reader():
    assert measure.ExtractionError is extraction.ExtractionError is hbm.ExtractionError
    assert measure.spice_number is extraction.spice_number is hbm.spice_number
    assert measure.read_table is extraction.read_table


def test_hbm_loads_without_measure():
    code = "import sys, phalanxpad.hbm; sys.exit('phalanxpad.measure' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode == 0
