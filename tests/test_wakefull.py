import math

import pytest

from spice_runner import case_parameters, run_case

SETTLE_FIGURES = ("t_wake_us", "ready_margin_ns", "t_settle_us")
CM_BAND = 0.001 * 0.9


def last_entry(top, end, peak, final, band):
    # the last entry is on the way back from the peak to the final value
    return top + (end - top) * (1 - band / abs(peak - final))


def expected(values):
    source = 2 * abs(values["level"])
    dm = last_entry(values["dm_top"], values["dm_end"], values["dm_peak"], values["dm_final"], 0.001 * abs(values["ramp"]))
    cm = last_entry(values["cm_top"], values["cm_end"], values["cm_peak"], 0.9, CM_BAND)
    settle = max(dm, cm)
    return {
        "gain_ramp_db": 20 * math.log10(abs(values["ramp"]) / source),
        "gain_wake_db": 20 * math.log10(abs(values["dm_final"]) / source),
        "t_wake_us": (max(settle, values["ready"]) - values["start"]) * 1e6,
        "ready_margin_ns": (values["ready"] - settle) * 1e9,
        "t_settle_us": (settle - values["start"]) * 1e6,
        "dm": dm,
        "cm": cm,
    }


@pytest.mark.parametrize("name, later", [("wakefull_rising.spice", "dm"), ("wakefull_falling.spice", "cm")])
def test_known_wake_up_either_way(name, later, tmp_path):
    target = expected(case_parameters(name))
    earlier = "cm" if later == "dm" else "dm"
    assert target[later] > target[earlier] + 100e-9

    result, figures = run_case(name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["gain_ramp_db"] - target["gain_ramp_db"]) < 0.01
    assert abs(figures["gain_wake_db"] - target["gain_wake_db"]) < 0.01
    assert abs(figures["t_wake_us"] - target["t_wake_us"]) < 2e-3
    assert abs(figures["ready_margin_ns"] - target["ready_margin_ns"]) < 2
    assert abs(figures["t_settle_us"] - target["t_settle_us"]) < 2e-3


def test_wake_up_at_another_level_has_no_settling(tmp_path):
    target = expected(case_parameters("wakefull_locked.spice"))
    assert target["gain_wake_db"] < 0

    result, figures = run_case("wakefull_locked.spice", tmp_path)
    assert abs(figures["gain_ramp_db"] - target["gain_ramp_db"]) < 0.01
    assert abs(figures["gain_wake_db"] - target["gain_wake_db"]) < 0.01
    assert not any(figure in figures for figure in SETTLE_FIGURES)
    assert "error:" in result.stdout


def test_missing_source_level_gives_no_gain(tmp_path):
    result, figures = run_case("wakefull_missing.spice", tmp_path)
    assert "gain_ramp_db" not in figures
    assert "gain_wake_db" not in figures
