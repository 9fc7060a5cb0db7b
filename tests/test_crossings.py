# Crossings table tests

import pytest

from phalanxpad import crossings

CONFIG = {
    "corner": [{"name": "hot", "process": "ff", "vdd": 1.62, "temp": 85}, {"name": "cold", "process": "ss", "vdd": 1.62, "temp": 0}],
    "spec": [{"name": "track", "about": "Tracking", "max": 10.0}, {"name": "gain", "about": "Gain", "min": 9.8, "max": 10.2}],
}


def write_values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in rows))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_a_missed_value_marks_the_row_missed(tmp_path, order):
    rows = [("track", "hot", 12.0, "mV"), ("track", "cold", 3.0, "mV"), ("gain", "hot", 10.0, "V/V"), ("gain", "cold", 9.9, "V/V")]
    values = crossings.read_values([write_values(tmp_path, rows[::order])])
    text = crossings.write_table(CONFIG, values, "2026-12-23")
    print(text)
    track = text[text.index("Tracking, mV"):text.index("Gain, V/V")]
    assert "missed" in track and "12" in track
    assert text.rstrip().endswith("- met")


def test_a_crossing_without_a_value_fails(tmp_path):
    values = crossings.read_values([write_values(tmp_path, [("track", "hot", 3.0, "mV"), ("gain", "hot", 10.0, "V/V")])])
    with pytest.raises(crossings.TableError, match="no value at cold"):
        crossings.write_table(CONFIG, values, "2026-12-23")


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(crossings.TableError, match="no values file"):
        crossings.read_values([tmp_path / "values.csv"])
