import pytest

from spice_runner import case_parameters, run_case

SETTLE_FIGURES = ("t_wake_us", "ready_margin_ns", "t_settle_us")
CM_BAND = 0.001 * 0.9


def last_entry(values, name, band):
    # the last entry is on the way back from the peak to the final value
    top = values[name + "_top"]
    end = values[name + "_end"]
    excursion = abs(values[name + "_peak"] - values[name + "_final"])
    return top + (end - top) * (1 - band / excursion)


def expected(values, prefix=""):
    dm = last_entry(values, prefix + "dm", 0.001 * abs(values[prefix + "dm_final"]))
    cm = last_entry(values, prefix + "cm", CM_BAND)
    ready = values[prefix + "ready"]
    start = values["start"]
    settle = max(dm, cm)
    return {
        "dm": dm,
        "cm": cm,
        "ready": ready,
        "t_wake_us": (max(settle, ready) - start) * 1e6,
        "ready_margin_ns": (ready - settle) * 1e9,
        "t_settle_us": (settle - start) * 1e6,
    }


def assert_settling(figures, target, names=SETTLE_FIGURES):
    wake, margin, settle = names
    assert abs(figures[wake] - target["t_wake_us"]) < 1e-3
    assert abs(figures[margin] - target["ready_margin_ns"]) < 1
    assert abs(figures[settle] - target["t_settle_us"]) < 1e-3


def test_differential_output_late_ready_after(tmp_path):
    target = expected(case_parameters("settle_dm_late.spice"))
    assert target["dm"] > target["cm"] + 100e-9
    assert target["ready_margin_ns"] > 100

    result, figures = run_case("settle_dm_late.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert_settling(figures, target)


def test_cm_output_late_ready_before(tmp_path):
    target = expected(case_parameters("settle_cm_late.spice"))
    assert target["cm"] > target["dm"] + 100e-9
    assert target["ready_margin_ns"] < -100

    result, figures = run_case("settle_cm_late.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert_settling(figures, target)


def test_repeated_use_leaves_nothing_stale(tmp_path):
    values = case_parameters("settle_repeated.spice")
    result, figures = run_case("settle_repeated.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert_settling(figures, expected(values, "a_"), ("first_wake_us", "first_margin_ns", "first_settle_us"))
    assert_settling(figures, expected(values, "b_"), ("second_wake_us", "second_margin_ns", "second_settle_us"))
    assert "third_wake_us" not in figures
    assert not any(figure in figures for figure in SETTLE_FIGURES)


@pytest.mark.parametrize("name", ["settle_no_ready.spice", "settle_leaves_band.spice"])
def test_no_figure_without_settling(name, tmp_path):
    result, figures = run_case(name, tmp_path)
    assert not any(figure in figures for figure in SETTLE_FIGURES)
    assert "error:" in result.stdout
