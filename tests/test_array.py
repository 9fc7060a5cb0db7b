# Array bench measurement tests

import shutil
from pathlib import Path

import pytest

from phalanxpad import array
from phalanxpad.measure import ExtractionError

CASES = Path(__file__).resolve().parent / "cases"


def figures(folder):
    return array.dc_figures(array.read_sweeps(folder))


def copy_case(tmp_path, name="array_worst_together"):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def edit_rows(path, edit):
    """Rewrite a sweep file's header and data rows through edit(header, rows)."""
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    header, *rows = [line.split() for line in lines if not line.startswith("#")]
    header, rows = edit(header, rows)
    path.write_text("\n".join(comments + [" ".join(header)] + [" ".join(row) for row in rows]) + "\n")


# the alone case turns the gains round and makes the leakage and tracking worst cases negative
WORST = {
    "array_worst_together": {"array_leak_max_fa": (7.0, "together sweep, tile 3"),
                             "array_track_mv": (5.0, "together sweep, tile 4"),
                             "array_gain_min": (9.85, "together sweep, tile 2"),
                             "array_gain_max": (10.12, "together sweep, tile 3"),
                             "array_shift_uv": (150.0, "mid sweep, tile 2")},
    "array_worst_alone": {"array_leak_max_fa": (9.0, "high sweep, tile 1"),
                          "array_track_mv": (6.5, "high sweep, tile 3"),
                          "array_gain_min": (9.85, "together sweep, tile 3"),
                          "array_gain_max": (10.12, "together sweep, tile 2"),
                          "array_shift_uv": (240.0, "mid sweep, tile 4")},
}


@pytest.mark.parametrize("case", sorted(WORST))
def test_worst_cases_and_where_they_are_set(case):
    values, where = figures(CASES / case)
    print(values, where)
    for name, (value, place) in WORST[case].items():
        assert values[name] == pytest.approx(value, rel=1e-9)
        assert where[name] == place


def test_shift_is_read_beside_the_reference_only():
    # a railed tile moves 5 mV beside low neighbours, which would read 500 uV
    assert figures(CASES / "array_worst_alone")[0]["array_shift_uv"] < 300


def test_tracking_is_read_at_the_ends_only():
    # both cases hold 8 to 9 mV at 0.5 V, above every end of the range
    assert figures(CASES / "array_worst_together")[0]["array_track_mv"] < 8
    assert figures(CASES / "array_worst_alone")[0]["array_track_mv"] < 8


def test_a_tile_at_gain_one_reads_as_the_lowest(tmp_path):
    folder = copy_case(tmp_path)

    def unity(header, rows):
        source, ground, out = header.index("v-sweep"), header.index("v(vss)"), header.index("v(out2)")
        for row in rows:
            row[out] = f"{float(row[source]) + float(row[ground]):.12e}"
        return header, rows

    edit_rows(folder / "array_dc_together.txt", unity)
    values, where = figures(folder)
    assert values["array_gain_min"] == pytest.approx(1.0, rel=1e-9)
    assert where["array_gain_min"] == "together sweep, tile 2"


def test_main_prints_every_figure(capsys):
    assert array.main(["dc", str(CASES / "array_worst_alone")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"array_leak_max_fa", "array_track_mv", "array_gain_min", "array_gain_max", "array_shift_uv"}
    assert float(printed["array_leak_max_fa"]) == pytest.approx(9.0, rel=1e-6)


def test_missing_sweep_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    (folder / "array_dc_mid.txt").unlink()
    with pytest.raises(ExtractionError, match="no such waveform file"):
        figures(folder)
    assert array.main(["dc", str(folder)]) == 1
    assert "array_dc_mid.txt" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path):
    assert array.main(["dc", str(tmp_path)]) == 1


def test_garbled_value_fails(tmp_path):
    folder = copy_case(tmp_path)

    def garble(header, rows):
        rows[2][header.index("i(vleak3)")] = "1.0e-15x"
        return header, rows

    edit_rows(folder / "array_dc_high.txt", garble)
    with pytest.raises(ExtractionError, match="not a number"):
        figures(folder)


def test_short_row_fails(tmp_path):
    folder = copy_case(tmp_path)

    def cut(header, rows):
        rows[1] = rows[1][:-1]
        return header, rows

    edit_rows(folder / "array_dc_low.txt", cut)
    with pytest.raises(ExtractionError, match="values where the header names"):
        figures(folder)


def test_missing_column_fails(tmp_path):
    folder = copy_case(tmp_path)

    def drop(header, rows):
        index = header.index("v(xarray.xtile3.guard)")
        return header[:index] + header[index + 1:], [row[:index] + row[index + 1:] for row in rows]

    edit_rows(folder / "array_dc_together.txt", drop)
    with pytest.raises(ExtractionError, match="no column v\\(xarray.xtile3.guard\\)"):
        figures(folder)


@pytest.mark.parametrize("name", ["array_dc_together.txt", "array_dc_high.txt"])
def test_sweep_short_of_the_range_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    edit_rows(folder / name, lambda header, rows: (header, rows[:-1]))
    with pytest.raises(ExtractionError, match="does not cover"):
        figures(folder)


def test_neighbour_off_its_level_fails(tmp_path):
    folder = copy_case(tmp_path)

    def move(header, rows):
        ground, electrode = header.index("v(vss)"), header.index("v(el3)")
        for row in rows:
            row[electrode] = f"{0.5 + float(row[ground]):.12e}"
        return header, rows

    edit_rows(folder / "array_dc_low.txt", move)
    with pytest.raises(ExtractionError, match="low sweep: electrode 3 is 200 mV off"):
        figures(folder)


def test_neighbours_that_do_not_follow_fail(tmp_path):
    folder = copy_case(tmp_path)

    def hold(header, rows):
        ground = header.index("v(vss)")
        for row in rows:
            for tile in array.NEIGHBOURS:
                row[header.index(f"v(el{tile})")] = f"{0.5 + float(row[ground]):.12e}"
        return header, rows

    edit_rows(folder / "array_dc_together.txt", hold)
    with pytest.raises(ExtractionError, match="together sweep: electrode 2 .* follow electrode 1"):
        figures(folder)
