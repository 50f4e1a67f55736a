import math

import pytest

from spice_runner import case_parameters, run_case


def expected_dbc(name):
    values = case_parameters(name)
    harmonics = math.hypot(values["second"], values["third"])
    return 20 * math.log10(harmonics / values["fund"])


@pytest.mark.parametrize("name", ["thd_known.spice", "thd_swapped.spice"])
def test_known_harmonics(name, tmp_path):
    target = expected_dbc(name)
    assert abs(target + 49.59) < 0.01

    result, figures = run_case(name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["thd_dbc"] - target) < 0.2
    assert abs(figures["thd_fund"] - 1) < 1e-3


def test_pure_sine(tmp_path):
    result, figures = run_case("thd_pure.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["thd_dbc"] < -100
    assert abs(figures["thd_fund"] - 1) < 1e-3


def test_missing_signal_prints_nothing(tmp_path):
    _, figures = run_case("thd_missing.spice", tmp_path)
    assert "thd_dbc" not in figures
    assert "thd_fund" not in figures
