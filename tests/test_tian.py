import math

import pytest

from spice_runner import case_parameters, run_case

LOOP_FIGURES = ("loop_dc_db", "loop_ugf_hz", "loop_pm_deg")


def two_pole_loop(gain, pole1, pole2):
    def magnitude(frequency):
        return gain / math.sqrt((1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2))

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    return 20 * math.log10(magnitude(10.0)), crossing, margin


def expected(name):
    values = case_parameters(name)
    return two_pole_loop(values["gain_dc"], values["pole1"], values["pole2"])


@pytest.mark.parametrize(
    "name, target_margin",
    [
        ("tian_two_pole_45.spice", 45),
        ("tian_two_pole_75.spice", 75),
        ("tian_differential.spice", 62.5),
    ],
)
def test_two_pole_loop(name, target_margin, tmp_path):
    dc_db, crossing, margin = expected(name)
    assert abs(margin - target_margin) < 1

    result, figures = run_case(name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["loop_dc_db"] - dc_db) < 0.3
    assert abs(figures["loop_pm_deg"] - margin) < 1
    assert abs(figures["loop_ugf_hz"] / crossing - 1) < 0.02


def test_break_loading_matters(tmp_path):
    # the case is only worth having if a plain voltage ratio across the break reads wrong
    dc_db, _, _ = expected("tian_two_pole_45.spice")
    _, figures = run_case("tian_two_pole_45.spice", tmp_path)
    assert abs(figures["voltage_only_dc_db"] - dc_db) > 1


def test_no_crossing_leaves_no_margin(tmp_path):
    dc_db, _, margin = expected("tian_no_crossing.spice")
    result, figures = run_case("tian_no_crossing.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["high_dc_db"] - dc_db) < 0.3
    assert abs(figures["high_pm_deg"] - margin) < 1
    assert abs(figures["low_dc_db"] - 20 * math.log10(0.5)) < 0.3
    assert "low_pm_deg" not in figures


def test_missing_vector_prints_nothing(tmp_path):
    _, figures = run_case("tian_missing.spice", tmp_path)
    assert not any(name in figures for name in LOOP_FIGURES)
