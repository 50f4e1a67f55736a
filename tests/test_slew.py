import pytest

from spice_runner import case_parameters, run_case

RISE_START = 300e-9
FALL_START = 600e-9


def crossing(points, level, after, rising):
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        if time0 < after:
            continue
        if (rising and value0 < level <= value1) or (not rising and value0 > level >= value1):
            return time0 + (level - value0) / (value1 - value0) * (time1 - time0)
    raise ValueError("no crossing")


def slews(points, low, high):
    level20 = low + 0.2 * (high - low)
    level80 = low + 0.8 * (high - low)
    rise = (level80 - level20) / (crossing(points, level80, RISE_START, True) - crossing(points, level20, RISE_START, True))
    fall = (level80 - level20) / (crossing(points, level20, FALL_START, False) - crossing(points, level80, FALL_START, False))
    peak = max(value for time, value in points if RISE_START <= time <= FALL_START)
    return rise / 1e6, fall / 1e6, (peak - high) / (high - low) * 100


def expected(name):
    values = case_parameters(name)
    low, high = values["low"], values["high"]
    points = [
        (0, low),
        (RISE_START, low),
        (values["knee_time"], values["knee"]),
        (values["rise_end"], values["rise_peak"]),
        (values["rise_settle"], high),
        (FALL_START, high),
        (values["fall_end"], values["fall_peak"]),
        (values["fall_settle"], low),
    ]
    return slews(points, low, high)


@pytest.mark.parametrize(
    "name, ratio",
    [
        ("slew_two_to_one.spice", 2),
        ("slew_fast_fall.spice", 1 / 3),
    ],
)
def test_known_edges(name, ratio, tmp_path):
    rise, fall, overshoot = expected(name)
    assert abs(rise / fall - ratio) < 1e-9

    result, figures = run_case(name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["sr_rise_vus"] / rise - 1) < 1e-3
    assert abs(figures["sr_fall_vus"] / fall - 1) < 1e-3
    assert abs(figures["slew_overshoot_pct"] - overshoot) < 0.01


def test_overshoot_counts_the_rising_step_only(tmp_path):
    _, _, overshoot = expected("slew_fast_fall.spice")
    assert overshoot == 0

    _, figures = run_case("slew_fast_fall.spice", tmp_path)
    assert abs(figures["slew_overshoot_pct"]) < 1e-6


def test_repeated_use_leaves_nothing_stale(tmp_path):
    rise, fall, overshoot = expected("slew_repeated.spice")
    values = case_parameters("slew_repeated.spice")
    held_rise = (values["high"] - values["low"]) / (values["held_rise_end"] - RISE_START) / 1e6

    result, figures = run_case("slew_repeated.spice", tmp_path)
    assert abs(figures["first_rise_vus"] / rise - 1) < 1e-3
    assert abs(figures["first_fall_vus"] / fall - 1) < 1e-3
    assert abs(figures["first_overshoot_pct"] - overshoot) < 0.01

    # the held step rises but never falls
    assert abs(figures["second_rise_vus"] / held_rise - 1) < 1e-3
    assert "second_fall_vus" not in figures
    assert abs(figures["second_overshoot_pct"]) < 1e-6

    for figure in ("third_rise_vus", "third_fall_vus", "third_overshoot_pct"):
        assert figure not in figures
    for figure in ("sr_rise_vus", "sr_fall_vus", "slew_overshoot_pct"):
        assert figure not in figures
    assert "error:" in result.stdout
