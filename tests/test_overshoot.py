import math

from spice_runner import case_parameters, run_case

TAIL_START = 2.5e-6
END = 3e-6


def expected(values, prefix=""):
    before = values[prefix + "before"]
    level = values[prefix + "level"]
    step = level - before
    return (values[prefix + "peak"] - level) / step * 100, step


def test_rising_step(tmp_path):
    values = case_parameters("overshoot_rising.spice")
    overshoot, step = expected(values)
    assert abs(overshoot - 15) < 1e-9

    result, figures = run_case("overshoot_rising.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["overshoot_pct"] - overshoot) < 0.01
    assert abs(figures["overshoot_step"] - step) < 1e-6
    assert abs(figures["overshoot_level"] - values["level"]) < 1e-6
    assert abs(figures["overshoot_peak"] - values["peak"]) < 1e-6


def test_repeated_use_on_both_step_directions(tmp_path):
    values = case_parameters("overshoot_repeated.spice")
    rising, rising_step = expected(values, "a_")
    falling, falling_step = expected(values, "b_")
    assert rising_step > 0 > falling_step
    assert abs(rising - 15) < 1e-9 and abs(falling - 5) < 1e-9

    result, figures = run_case("overshoot_repeated.spice", tmp_path)
    assert abs(figures["first_overshoot_pct"] - rising) < 0.01
    assert abs(figures["first_step_mv"] - rising_step * 1000) < 1e-3
    assert abs(figures["second_overshoot_pct"] - falling) < 0.01
    assert abs(figures["second_step_mv"] - falling_step * 1000) < 1e-3

    # no step in the third use and no window end in the fourth
    assert "third_overshoot_pct" not in figures
    assert "overshoot_pct" not in figures
    assert "error:" in result.stdout


def test_response_without_peak(tmp_path):
    values = case_parameters("overshoot_monotone.spice")
    result, figures = run_case("overshoot_monotone.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ramp_overshoot_pct"] == 0

    # first-order response, ending above the mean of its tail
    tail = (TAIL_START - values["start"]) / values["tau"]
    end = (END - values["start"]) / values["tau"]
    mean = 1 - (math.exp(-tail) - math.exp(-end)) / (end - tail)
    creep = (1 - math.exp(-end) - mean) / mean * 100
    assert figures["slow_overshoot_pct"] >= 0
    assert abs(figures["slow_overshoot_pct"] - creep) < 0.01


def test_follower_must_follow_its_step(tmp_path):
    values = case_parameters("overshoot_follower.spice")
    overshoot, step = expected(values)
    result, figures = run_case("overshoot_follower.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["follow_overshoot_pct"] - overshoot) < 0.01

    # a 2 mV response to a 100 mV step, and one against the sign of its step, give no figure
    assert "weak_overshoot_pct" not in figures
    assert "sign_overshoot_pct" not in figures
    assert result.stdout.count("error: the response does not follow the applied step") == 2


def test_applied_step_is_optional(tmp_path):
    # left out, the fragment raises no ngspice error, which would void a sign-off run
    result, figures = run_case("overshoot_rising.spice", tmp_path)
    assert "Error" not in result.stderr
    assert abs(figures["overshoot_pct"] - 15) < 0.01


def test_applied_step_holds_for_one_use_only(tmp_path):
    values = case_parameters("overshoot_optional.spice")
    overshoot, _ = expected(values)
    result, figures = run_case("overshoot_optional.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "given_overshoot_pct" not in figures
    assert result.stdout.count("error: the response does not follow the applied step") == 1
    assert abs(figures["free_overshoot_pct"] - overshoot) < 0.01
