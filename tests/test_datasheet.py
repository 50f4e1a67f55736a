import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def test_worst_is_nearest_limit_in_both_orders():
    lower = {"name": "bandwidth", "min": 20}
    entries = [("tt", 76.0, "MHz", "schematic"), ("slow_cold", 49.6, "MHz", "schematic")]
    assert datasheet.worst(entries, lower)[1] == 49.6
    assert datasheet.worst(entries[::-1], lower)[1] == 49.6

    upper = {"name": "noise", "max": 18}
    entries = [("tt", 11.9, "", ""), ("slow_hot", 13.9, "", "")]
    assert datasheet.worst(entries, upper)[1] == 13.9
    assert datasheet.worst(entries[::-1], upper)[1] == 13.9


def test_worst_of_a_window_takes_the_nearer_edge():
    window = {"name": "cm_error", "min": -30, "max": 30}
    entries = [("tt", -13.1, "", ""), ("tt", 10.6, "", "")]
    assert datasheet.worst(entries, window)[1] == -13.1
    assert datasheet.worst(entries[::-1], window)[1] == -13.1
    past = [("tt", 5.0, "", ""), ("slow_cold", 31.0, "", "")]
    assert datasheet.worst(past, window)[1] == 31.0


def test_cells_follow_corners_and_conditions():
    spec = {"name": "bias_startup", "min": 5}
    entries = [("tt temp=-40", 20.0, "uA", ""), ("tt temp=85", 16.0, "uA", ""), ("fast_hot temp=85", 30.0, "uA", "")]
    assert datasheet.row_cells(spec, entries, ["tt", "slow_cold", "fast_hot"]) == ["16", "", "30"]


def test_values_read_with_quoted_places(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + 'offset,"tt, sigma of 30 samples",0.85,mV,schematic\ngain,tt,6.0175,dB,schematic\n')
    values = datasheet.read_values(path)
    assert values["offset"] == [("tt, sigma of 30 samples", 0.85, "mV", "schematic")]
    assert datasheet.corner_of(values["offset"][0][0]) == "tt"
    assert values["gain"][0][1] == 6.0175


@pytest.mark.parametrize("body", [
    "gain,tt,six,dB,schematic\n",
    "gain,tt,6.0,dB\n",
    "gain,tt,nan,dB,schematic\n",
])
def test_garbled_values_fail(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    with pytest.raises(SystemExit):
        datasheet.read_values(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(SystemExit):
        datasheet.read_table(tmp_path / "table.md")
    (tmp_path / "table.md").write_text("| Row | Limit |\n|---|---|\n")
    with pytest.raises(SystemExit):
        datasheet.read_table(tmp_path / "table.md")


def test_unknown_corner_fails():
    spec = {"name": "gain", "min": 5.75, "max": 6.25}
    with pytest.raises(SystemExit):
        datasheet.row_cells(spec, [("nokit_corner", 6.0, "dB", "")], ["tt"])


def test_printed_figures_are_read_and_garbage_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("bw_error_pct = -3.5\nnoise line\ngain_db = 6.01\n")
    assert datasheet.read_printed(log) == {"bw_error_pct": -3.5, "gain_db": 6.01}
    log.write_text("bw_error_pct = inf\n")
    with pytest.raises(SystemExit):
        datasheet.read_printed(log)


def settings_table():
    return {
        "gain at 6 dB": {"Worst": "6.02", "Where": "tt", "Status": "met"},
        "gain at 12 dB": {"Worst": "12.0", "Where": "slow_cold", "Status": "missed"},
    }


def test_settings_pair_each_12_db_row_with_its_6_db_row():
    specs = [
        {"name": "gain", "about": "gain at 6 dB", "min": 5.75, "max": 6.25, "unit": "dB"},
        {"name": "gain_x4", "about": "gain at 12 dB", "min": 11.79, "max": 12.29, "unit": "dB"},
    ]
    values = {"gain": [("tt", 6.02, "dB", ""), ("slow_cold", 5.9, "dB", "")],
              "gain_x4": [("slow_cold", 12.0, "dB", ""), ("tt", 12.1, "dB", "")]}
    lines = datasheet.settings(specs, settings_table(), values, ["tt", "slow_cold"])
    assert len(lines) == 4
    cells = [cell.strip() for cell in lines[2].strip("|").split("|")]
    assert cells[3:7] == ["6.02", "5.9", "12.1", "12"]
    assert "11.79" in cells[1] and "5.75" in cells[1]
    assert cells[-1] == "met at 6 dB, missed at 12 dB"


def test_settings_fail_without_the_6_db_row():
    specs = [{"name": "gain_x4", "about": "gain at 12 dB", "min": 11.79, "unit": "dB"}]
    with pytest.raises(SystemExit):
        datasheet.settings(specs, settings_table(), {}, ["tt"])
