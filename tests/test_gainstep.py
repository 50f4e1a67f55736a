import pytest

from spice_runner import case_parameters, run_case

FIGURES = ("t_gain_settle_ns", "ready_after_gain_ns")


def entry(values, edge):
    # the last entry is on the way back from the peak to the new level
    top = values["top" + edge]
    end = values["end" + edge]
    final = values["final" + edge]
    excursion = abs(values["peak" + edge] - final)
    return top + (end - top) * (1 - 1e-3 * abs(final) / excursion)


def expected(values):
    settled = {edge: entry(values, edge) for edge in ("1", "2")}
    settle = {edge: (settled[edge] - values["change" + edge]) * 1e9 for edge in settled}
    margin = {edge: (values["ready" + edge] - settled[edge]) * 1e9 for edge in settled}
    return settle, margin


@pytest.mark.parametrize("name, slower", [("gainstep_up_slower.spice", "1"), ("gainstep_down_slower.spice", "2")])
def test_slower_change_and_smaller_margin(name, slower, tmp_path):
    settle, margin = expected(case_parameters(name))
    faster = "2" if slower == "1" else "1"
    assert settle[slower] > 2 * settle[faster]
    assert margin[slower] < margin[faster]

    result, figures = run_case(name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["t_gain_first_ns"] - settle["1"]) < 2
    assert abs(figures["t_gain_second_ns"] - settle["2"]) < 2
    assert abs(figures["t_gain_settle_ns"] - settle[slower]) < 2
    assert abs(figures["ready_after_gain_ns"] - margin[slower]) < 2


@pytest.mark.parametrize("name", ["gainstep_no_ready.spice", "gainstep_no_move.spice", "gainstep_missing.spice"])
def test_no_figure_without_a_settled_step(name, tmp_path):
    result, figures = run_case(name, tmp_path)
    assert not any(figure in figures for figure in FIGURES)
    assert "error:" in result.stdout
