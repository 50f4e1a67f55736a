import pytest

from spice_runner import case_parameters, run_case


def expected(name):
    values = case_parameters(name)
    count = sum(1 for key in values if key.startswith("first"))
    cases = []
    for index in range(count):
        first, second = values["first%d" % index], values["second%d" % index]
        low, high = -min(first, second), max(first, second)
        cases.append((low, high, 100 * min(low, high) / abs(first - second)))
    return cases


def assert_cases(figures, cases):
    for index, (low, high, pct) in enumerate(cases):
        assert abs(figures["low_%d" % index] - low) < 1e-3
        assert abs(figures["high_%d" % index] - high) < 1e-3
        assert abs(figures["pct_%d" % index] - pct) < 1e-3
    assert abs(figures["range_pct_min"] - min(pct for _, _, pct in cases)) < 1e-3


@pytest.mark.parametrize("name, worst", [("range_worst_first.spice", 0), ("range_worst_last.spice", 2)])
def test_known_margins(name, worst, tmp_path):
    cases = expected(name)
    assert [round(pct, 3) for _, _, pct in cases][worst] == 10.0
    assert sorted(round(pct, 3) for _, _, pct in cases) == [10.0, 16.667, 20.0]

    result, figures = run_case(name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert_cases(figures, cases)


def test_point_beyond_an_end_reads_negative(tmp_path):
    cases = expected("range_beyond_end.spice")
    assert cases[0][0] == -5 and cases[0][1] == 50

    result, figures = run_case("range_beyond_end.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert_cases(figures, cases)
    assert figures["range_pct_min"] < -11


def test_repeated_use_leaves_nothing_stale(tmp_path):
    result, figures = run_case("range_repeated.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["first_pct_min"] - 25) < 1e-3

    # second end missing, unequal lengths, no span, no convergence
    for figure in ("second_pct_min", "third_pct_min", "fourth_pct_min", "range_pct_min"):
        assert figure not in figures
    assert result.stdout.count("error:") >= 4
