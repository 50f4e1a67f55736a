import pytest

from spice_runner import case_parameters, run_case

STEP_FIGURES = ("t_rise_ns", "t_fall_ns", "t_settle_ns")


def last_entry(values, edge):
    # the last entry is on the way back from the peak to the settled level
    if edge == "first":
        start, settled = values["first"], values["level_b"]
    else:
        start, settled = values["second"], values["level_a"]
    band = 1e-3 * abs(values["level_b"] - values["level_a"])
    top = values[edge + "_top"]
    end = values[edge + "_end"]
    excursion = abs(values[edge + "_peak"] - settled)
    return (top + (end - top) * (1 - band / excursion) - start) * 1e9


def expected(values):
    first = last_entry(values, "first")
    second = last_entry(values, "second")
    if values["level_b"] > values["level_a"]:
        rise, fall = first, second
    else:
        rise, fall = second, first
    return {"t_rise_ns": rise, "t_fall_ns": fall, "t_settle_ns": max(rise, fall)}


def assert_step(figures, target, names=STEP_FIGURES):
    for name, figure in zip(STEP_FIGURES, names):
        assert abs(figures[figure] - target[name]) < 0.05


@pytest.mark.parametrize(
    "name, slower",
    [
        ("step_rise_slow.spice", "t_rise_ns"),
        ("step_fall_slow.spice", "t_fall_ns"),
        ("step_fall_first.spice", "t_fall_ns"),
    ],
)
def test_known_edges(name, slower, tmp_path):
    target = expected(case_parameters(name))
    assert target["t_settle_ns"] == target[slower]
    assert min(target["t_rise_ns"], target["t_fall_ns"]) < 0.6 * target["t_settle_ns"]

    result, figures = run_case(name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert_step(figures, target)


def test_repeated_use_leaves_nothing_stale(tmp_path):
    target = expected(case_parameters("step_repeated.spice"))
    result, figures = run_case("step_repeated.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert_step(figures, target, ("first_rise_ns", "first_fall_ns", "first_settle_ns"))

    # missing accuracy, constant signal, drifting tail, edges out of order
    for figure in ("second_settle_ns", "third_settle_ns", "fourth_settle_ns"):
        assert figure not in figures
    assert not any(figure in figures for figure in STEP_FIGURES)
    assert result.stdout.count("error:") >= 4
