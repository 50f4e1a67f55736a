import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
from characterise import parameter_file, sine_measure  # noqa: E402

MODEL = ROOT / "model" / "cuediffdriver_model.sv"
CASES = ROOT / "tests" / "cases"


def run_bench(bench, folder):
    image = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(CASES / bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_power_down_clamp_and_release(tmp_path):
    output = run_bench("model_behaviour.sv", tmp_path)
    states = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4:
            states[fields[0]] = (float(fields[1]), float(fields[2]), int(fields[3]))
    assert "bias_ok_late" not in output

    # held at vref with the bias off, then the bias 150 ns after pd falls
    assert states["off"] == (pytest.approx(0.9), pytest.approx(0.9), 0)
    assert states["before_bias"][2] == 0
    assert states["after_bias"][2] == 1

    # the clamp wins, and the outputs wait out the recovery at vref
    for name in ("clamped", "recovering"):
        vop, von, _ = states[name]
        assert vop == pytest.approx(0.9, abs=1e-9)
        assert von == pytest.approx(0.9, abs=1e-9)

    # gain of Rf / (Rin + 50) less the loop error, positive, about vref
    vop, von, bias_ok = states["running"]
    assert bias_ok == 1
    assert vop - von == pytest.approx(0.375 * 2 / (1 + 3 / 1.0e4), rel=1e-4)
    assert (vop + von) / 2 == pytest.approx(0.9, abs=1e-9)

    # pd drops the bias at once, and the undriven outputs sink to vssa through the load
    assert states["pd_again"][2] == 0
    vop, von, _ = states["collapsed"]
    assert vop == pytest.approx((0.9 + 0.375) * math.exp(-5), rel=2e-2)
    assert von == pytest.approx((0.9 - 0.375) * math.exp(-5), rel=2e-2)


def test_slew_limits_in_both_directions(tmp_path):
    run_bench("model_slew.sv", tmp_path)
    times, (vd,) = fit.real_trace(tmp_path / "slew.dat", 1)
    rise, fall = fit.slew_rates(times, vd, 300e-9, 600e-9)
    assert rise == pytest.approx(100, rel=0.03)
    assert fall == pytest.approx(200, rel=0.03)


def test_gain_input_selects_12_db_and_switches_while_running(tmp_path):
    output = run_bench("model_gain.sv", tmp_path)
    states = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3:
            states[fields[0]] = float(fields[1]) - float(fields[2])
    source = 0.1875

    # gain 4 at DC with the tt defaults, 2 after the switch, 4 again after the switch back
    assert states["high"] / source == pytest.approx(4.0, rel=5e-3)
    assert states["low"] / source == pytest.approx(2.0, rel=5e-3)
    assert states["high_again"] == pytest.approx(states["high"], rel=1e-6)

    # the states carry over, so the output starts from where it was
    assert states["switched_low"] == pytest.approx(states["high"], rel=2e-3)

    # and settles within 0.1% of the new value, 2 at 600 ns and 4 again at 1100 ns
    times, (vd,) = fit.real_trace(tmp_path / "gain.dat", 1)
    for start, stop, final in ((600e-9, 1100e-9, states["low"]), (1100e-9, 1600e-9, states["high_again"])):
        span = [k for k, t in enumerate(times) if start <= t < stop]
        settled = fit.settle_time([times[k] for k in span], [vd[k] for k in span], final, 1e-3 * abs(final), start)
        assert 5e-9 < settled - start < 100e-9


@pytest.mark.parametrize(
    "pole2, zero, conductance, gain, selection",
    [
        (34e6, -25e6, 0.0, 0, 0.0),    # left half-plane doublet
        (1e9, 260e6, 0.0, 0, 0.0),     # right half-plane zero
        (34e6, -25e6, 1e-3, 0, 0.0),   # input conductance that takes beta from 1/3 to 1/5, a wrong sign shows
        (34e6, -25e6, 0.0, 1, 0.0),    # 12 dB set, beta 1/5
        (34e6, -25e6, 0.0, 1, 480.0),  # a selection resistance as large as the tap's own
    ],
)
def test_bandwidth_in_time_meets_the_equations(pole2, zero, conductance, gain, selection, tmp_path):
    network = {0: (950.0, 2000.0), 1: (550.0, 2400.0)}
    key = "_X4" if gain else ""
    input_resistance, feedback = network[gain]

    # the other setting is set far off, so that a wrong selection shows
    parameters = {
        "GAIN_DC" + key: 1.46e4,
        "POLE1_HZ" + key: 9.2e3,
        "POLE2_HZ" + key: pole2,
        "ZERO_HZ" + key: zero,
        "INPUT_CAPACITANCE" + key: 2.15e-12,
        "INPUT_CONDUCTANCE" + key: conductance,
        "INPUT_RESISTANCE" + key: input_resistance,
        "FEEDBACK_RESISTANCE" + key: feedback,
        "SELECTION_RESISTANCE" + key: selection,
        "POLE1_HZ" + ("" if gain else "_X4"): 2e3,
    }
    corner = SimpleNamespace(folder=tmp_path)
    parameter_file(corner, parameters, "test parameters")

    def closed(frequency):
        response = fit.two_pole_zero(1.46e4, 9.2e3, pole2, zero, frequency)
        return fit.closed_loop(response, frequency, 2.15e-12, input_resistance + 50.0, feedback, conductance,
                               selection)

    expected = fit.response_3db(closed)
    measure = sine_measure(corner, 50e-12, 150.0, gain)
    reference, corner_frequency = fit.search_3db(measure, 1e6, [10e6 * 10 ** (k / 10) for k in range(31)])
    assert reference == pytest.approx(abs(closed(1e6)), rel=1e-3)
    assert corner_frequency == pytest.approx(expected, rel=5e-3)
