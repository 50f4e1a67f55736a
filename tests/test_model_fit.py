import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402
from characterise import BenchError, network_figures, printed  # noqa: E402

SOURCE_SIDE = 1000.0
FEEDBACK = 2000.0
CAPACITANCE = 2.15e-12


def sweep(gain_dc, pole1, pole2, zero):
    frequencies = [10 * 10 ** (k / 40) for k in range(361)]
    return frequencies, [fit.two_pole_zero(gain_dc, pole1, pole2, zero, f) for f in frequencies]


def first_order(gain, corner):
    return lambda frequency: gain / math.sqrt(1 + (frequency / corner) ** 2)


# open-loop fit

@pytest.mark.parametrize(
    "pole2, zero",
    [
        (400e6, 250e6),   # right half-plane zero below the second pole
        (40e6, -30e6),    # left half-plane doublet, as at tt
        (150e6, -900e6),  # plain second pole, far zero
    ],
)
def test_fit_recovers_two_poles_and_a_zero(pole2, zero):
    frequencies, gains = sweep(12000.0, 10e3, pole2, zero)
    result = fit.fit_open_loop(frequencies, gains, CAPACITANCE, SOURCE_SIDE, FEEDBACK)
    assert result["gain_dc"] == pytest.approx(12000.0, rel=1e-3)
    assert result["pole1_hz"] == pytest.approx(10e3, rel=1e-2)
    assert result["pole2_hz"] == pytest.approx(pole2, rel=2e-2)
    assert result["zero_hz"] == pytest.approx(zero, rel=2e-2)


def test_fit_refuses_a_sweep_that_starts_above_the_dominant_pole():
    frequencies, gains = sweep(12000.0, 10e3, 400e6, 250e6)
    with pytest.raises(fit.FitError):
        fit.fit_open_loop(frequencies[200:], gains[200:], CAPACITANCE, SOURCE_SIDE, FEEDBACK)


def test_fit_refuses_a_loop_without_crossover():
    frequencies, gains = sweep(2.0, 10e3, 400e6, 250e6)
    with pytest.raises(fit.FitError):
        fit.fit_open_loop(frequencies, gains, CAPACITANCE, SOURCE_SIDE, FEEDBACK)


def test_closed_loop_gain_is_the_resistor_ratio():
    gain = fit.closed_loop(1e9, 1.0, CAPACITANCE, SOURCE_SIDE, FEEDBACK)
    assert gain.real == pytest.approx(2.0, rel=1e-6)

    # summing-node pole alone, with an ideal amplifier it cancels
    assert abs(fit.closed_loop(1e12, 100e6, CAPACITANCE, SOURCE_SIDE, FEEDBACK)) == pytest.approx(2.0, rel=1e-3)


def test_response_between_points_of_a_sweep():
    frequencies, gains = sweep(12000.0, 10e3, 400e6, 250e6)
    for frequency in (1.234e3, 47.7e6, 333e6):
        exact = fit.two_pole_zero(12000.0, 10e3, 400e6, 250e6, frequency)
        between = fit.complex_at(frequencies, gains, frequency)
        assert abs(between / exact - 1) < 1e-3
    assert fit.complex_at(frequencies, gains, frequencies[-1]) == gains[-1]
    with pytest.raises(fit.FitError):
        fit.complex_at(frequencies, gains, 1.0)


def test_summing_capacitance_of_a_pure_capacitor():
    frequencies = [1e6, 1e7, 1e8, 1e9]
    admittances = [complex(1e-6, fit.TWO_PI * f * 2e-12) for f in frequencies]
    assert fit.summing_capacitance(frequencies, admittances, 5e7) == pytest.approx(2e-12, rel=1e-9)


def test_summing_conductance_read_at_the_bandwidth():
    # a series 11 ohm in the input capacitance: G = (w R C)^2 / R, growing with f^2
    frequencies = [1e6 * 10 ** (k / 40) for k in range(121)]
    admittances = [1 / (11.0 + 1 / (1j * fit.TWO_PI * f * 2e-12)) for f in frequencies]
    at_100 = fit.summing_conductance(frequencies, admittances, 100e6)
    exact = (fit.TWO_PI * 100e6 * 2e-12) ** 2 * 11.0
    assert at_100 == pytest.approx(exact, rel=2e-2)
    # four times the conductance at twice the frequency, not the same or half
    assert fit.summing_conductance(frequencies, admittances, 200e6) == pytest.approx(4 * at_100, rel=3e-2)
    with pytest.raises(fit.FitError):
        fit.summing_conductance(frequencies, admittances, 10e9)


def test_input_conductance_lowers_the_closed_loop_bandwidth():
    frequencies, gains = sweep(12000.0, 10e3, 400e6, -900e6)
    without = fit.response_3db(
        lambda f: fit.closed_loop(fit.two_pole_zero(12000.0, 10e3, 400e6, -900e6, f), f,
                                  CAPACITANCE, SOURCE_SIDE, FEEDBACK), 1e6)
    loaded = fit.response_3db(
        lambda f: fit.closed_loop(fit.two_pole_zero(12000.0, 10e3, 400e6, -900e6, f), f,
                                  CAPACITANCE, SOURCE_SIDE, FEEDBACK, 1e-3), 1e6)
    # 1 mS across the 667 ohm summing node takes the feedback factor from 1/3 to 1/5, which
    # lowers the crossover by 0.6 and the peaking with it; the gain at DC stays the ratio
    assert 0.4 * without < loaded < 0.6 * without
    assert abs(fit.closed_loop(1e9, 1.0, CAPACITANCE, SOURCE_SIDE, FEEDBACK, 1e-3)) == pytest.approx(2.0, rel=1e-6)
    # with an ideal amplifier the node and its conductance cancel at any frequency
    assert abs(fit.closed_loop(1e12, 100e6, CAPACITANCE, SOURCE_SIDE, FEEDBACK, 1e-3)) == pytest.approx(2.0, rel=1e-3)
    result = fit.fit_open_loop(frequencies, gains, CAPACITANCE, SOURCE_SIDE, FEEDBACK, conductance=1e-3)
    assert result["pole2_hz"] == pytest.approx(400e6, rel=2e-2)


def test_selection_resistance_adds_to_the_summing_node():
    # with G = 0 the node depends on C (Rth + Rsel) alone, so 480 ohm more acts as twice the capacitance
    for frequency in (1e6, 80e6, 300e6):
        gain = fit.two_pole_zero(12000.0, 10e3, 400e6, -900e6, frequency)
        with_selection = fit.closed_loop(gain, frequency, CAPACITANCE, 600.0, 2400.0, selection=480.0)
        doubled = fit.closed_loop(gain, frequency, 2 * CAPACITANCE, 600.0, 2400.0)
        assert with_selection == pytest.approx(doubled, rel=1e-12)
    assert abs(fit.closed_loop(1e9, 1.0, CAPACITANCE, 600.0, 2400.0, 1e-3, 480.0)) == pytest.approx(4.0, rel=1e-6)


def test_fit_with_a_selection_resistance():
    frequencies, gains = sweep(12000.0, 10e3, 150e6, -900e6)
    result = fit.fit_open_loop(frequencies, gains, CAPACITANCE, 600.0, 2400.0, selection=40.0)
    assert result["pole2_hz"] == pytest.approx(150e6, rel=2e-2)
    assert result["zero_hz"] == pytest.approx(-900e6, rel=2e-2)


# feedback network

@pytest.mark.parametrize("input_resistance, feedback", [(950.0, 2000.0), (550.0, 2400.0)])
def test_string_split_at_each_tap(input_resistance, feedback):
    total = input_resistance + feedback
    # 1 V at the pin, far end held, the open summing node follows the tap
    current = complex(1 / total, 1e-9)
    tap = complex(feedback / total, -1e-9)
    assert fit.string_split(current, tap) == pytest.approx((input_resistance, feedback), rel=1e-6)
    # half the drive halves both readings, the split stays
    assert fit.string_split(current / 2, tap / 2, 0.5) == pytest.approx((input_resistance, feedback), rel=1e-6)


@pytest.mark.parametrize("current, tap", [
    (-1 / 2950, 2000 / 2950),        # current of the wrong sign
    (1 / 2950, 1.2),                 # tap beyond the drive
    (1 / 2950, -0.3),                # tap below the held end
    (complex(1 / 2950, 1e-3), 0.5),  # not a resistance
    (0.0, 0.5),
    (math.nan, 0.5),
])
def test_string_split_refuses_garbled_readings(current, tap):
    with pytest.raises(fit.FitError):
        fit.string_split(current, tap)


def test_selection_resistance_of_a_known_network():
    # 600 ohm to the source side, 2400 to the output: 480 ohm at the tap, 25 ohm of selection behind it
    assert fit.selection_resistance(505.0, 600.0, 2400.0) == pytest.approx(25.0, rel=1e-9)
    assert fit.selection_resistance(480.0, 600.0, 2400.0) == 0.0
    with pytest.raises(fit.FitError):
        fit.selection_resistance(400.0, 600.0, 2400.0)
    with pytest.raises(fit.FitError):
        fit.selection_resistance(math.nan, 600.0, 2400.0)


def network_impedances(frequencies, thevenin, selection, node_capacitance, tap_capacitance):
    impedances = []
    for frequency in frequencies:
        s = 1j * fit.TWO_PI * frequency
        tap = 1 / (1 / thevenin + s * tap_capacitance)
        impedances.append(1 / (s * node_capacitance + 1 / (selection + tap)))
    return impedances


def test_network_loading_of_known_networks():
    frequencies = [1e3 * 10 ** (k / 20) for k in range(141)]

    # a selection with no resistance puts the tap's capacitance beside the node's
    impedances = network_impedances(frequencies, 480.0, 0.0, 0.3e-12, 0.3e-12)
    capacitance, conductance = fit.network_loading(frequencies, impedances, 100e6)
    assert capacitance == pytest.approx(0.6e-12, rel=1e-3)
    assert conductance == pytest.approx(0.0, abs=1e-9)

    # a resistive selection alone adds nothing to the node
    impedances = network_impedances(frequencies, 480.0, 25.0, 0.3e-12, 0.0)
    capacitance, conductance = fit.network_loading(frequencies, impedances, 100e6)
    assert capacitance == pytest.approx(0.3e-12, rel=1e-3)
    assert conductance == pytest.approx(0.0, abs=1e-9)

    # the tap's capacitance behind 100 ohm shows as a conductance that grows with f^2
    impedances = network_impedances(frequencies, 480.0, 100.0, 0.0, 1e-12)
    _, at_100 = fit.network_loading(frequencies, impedances, 100e6)
    _, at_200 = fit.network_loading(frequencies, impedances, 200e6)
    assert at_100 > 0
    assert at_200 == pytest.approx(4 * at_100, rel=0.05)


def test_network_loading_needs_a_resistive_start():
    frequencies = [1e6, 1e7, 1e8, 1e9]
    impedances = network_impedances(frequencies, 480.0, 0.0, 10e-12, 0.0)
    with pytest.raises(fit.FitError):
        fit.network_loading(frequencies, impedances, 5e7)
    with pytest.raises(fit.FitError):
        fit.network_loading([1e3, 1e6], [480.0, 0.0], 1e5)


def network_table(path, taps, selection=25.0, capacitance=0.3e-12):
    # the vectors of the network deck as wrdata writes them, 6 dB then 12 dB, each p then n
    frequencies = [1e3 * 10 ** (k / 20) for k in range(141)]
    rows = []
    for frequency in frequencies:
        row = []
        for input_resistance, feedback in taps:
            total = input_resistance + feedback
            source_side = input_resistance + 50.0
            thevenin = source_side * feedback / (source_side + feedback)
            node = network_impedances([frequency], thevenin, selection, capacitance, 0.0)[0]
            for value in (-1 / total, feedback / total) * 2 + (node, node):
                row += [frequency, complex(value).real, complex(value).imag]
        rows.append(row)
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def test_network_figures_at_both_taps(tmp_path):
    table = tmp_path / "network.dat"
    network_table(table, [(950.0, 2000.0), (550.0, 2400.0)])
    networks = network_figures(table)
    for gain, (input_resistance, feedback) in enumerate([(950.0, 2000.0), (550.0, 2400.0)]):
        assert networks[gain]["input_resistance"] == pytest.approx(input_resistance, rel=1e-6)
        assert networks[gain]["feedback"] == pytest.approx(feedback, rel=1e-6)
        assert networks[gain]["selection"] == pytest.approx(25.0, rel=1e-4)
        capacitance, _ = fit.network_loading(networks[gain]["frequencies"], networks[gain]["impedances"], 100e6)
        assert capacitance == pytest.approx(0.3e-12, rel=1e-3)

    # the taps in the other order follow the columns
    network_table(table, [(550.0, 2400.0), (950.0, 2000.0)])
    networks = network_figures(table)
    assert networks[0]["input_resistance"] == pytest.approx(550.0, rel=1e-6)
    assert networks[1]["feedback"] == pytest.approx(2000.0, rel=1e-6)


def test_network_figures_refuse_a_short_table(tmp_path):
    table = tmp_path / "network.dat"
    network_table(table, [(950.0, 2000.0), (550.0, 2400.0)])
    rows = table.read_text().splitlines()
    table.write_text("".join(" ".join(row.split()[:-2]) + "\n" for row in rows))
    with pytest.raises(fit.FitError):
        network_figures(table)


# bandwidth

def test_bandwidth_of_a_first_order_sweep():
    response = first_order(2.0, 50e6)
    frequencies = [1e5 * 10 ** (k / 40) for k in range(180)]
    gain_db, corner = fit.bandwidth_3db(frequencies, [20 * math.log10(response(f)) for f in frequencies])
    assert gain_db == pytest.approx(20 * math.log10(response(1e6)), abs=1e-6)
    # 3 dB below the 1 MHz gain, which sits a hair under the DC gain
    assert corner == pytest.approx(50e6, rel=5e-3)


def test_bandwidth_needs_a_fall():
    frequencies = [1e5 * 10 ** (k / 40) for k in range(180)]
    with pytest.raises(fit.FitError):
        fit.bandwidth_3db(frequencies, [6.0] * len(frequencies))


def test_search_finds_a_first_order_corner():
    response = first_order(2.0, 73e6)
    calls = []

    def measure(frequencies, cutoff=0.0):
        calls.append(len(frequencies))
        return [response(f) for f in frequencies]

    reference, corner = fit.search_3db(measure, 1e6, [10e6 * 10 ** (k / 10) for k in range(31)])
    target = response(1e6) * 10 ** (-3 / 20)
    assert reference == pytest.approx(response(1e6))
    assert response(corner) == pytest.approx(target, rel=1e-4)
    assert corner == pytest.approx(73e6, rel=3e-3)
    assert len(calls) > 1


def test_search_works_on_a_sweep_cut_short_after_the_crossing():
    response = first_order(2.0, 30e6)

    def measure(frequencies, cutoff=0.0):
        gains = []
        for frequency in frequencies:
            gains.append(response(frequency))
            if len(gains) > 1 and gains[-1] < cutoff * gains[0]:
                break
        return gains

    lengths = []

    def counted(frequencies, cutoff=0.0):
        gains = measure(frequencies, cutoff)
        lengths.append(len(gains))
        return gains

    _, corner = fit.search_3db(counted, 1e6, [10e6 * 10 ** (k / 10) for k in range(31)])
    assert corner == pytest.approx(30e6, rel=3e-3)
    # 1 MHz, then 10, 12.6, ..., 31.6 MHz, the first below
    assert lengths[0] == 7


def test_search_fails_when_the_response_never_falls():
    with pytest.raises(fit.FitError):
        fit.search_3db(lambda frequencies, cutoff=0.0: [2.0] * len(frequencies), 1e6, [1e7, 1e8])


def test_search_fails_on_a_garbled_point():
    with pytest.raises(fit.FitError):
        fit.search_3db(lambda frequencies, cutoff=0.0: [2.0, math.nan, 1.0], 1e6, [1e7, 1e8])
    with pytest.raises(fit.FitError):
        fit.search_3db(lambda frequencies, cutoff=0.0: [2.0], 1e6, [1e7, 1e8])


# large signal

def trapezoid(rise_rate, fall_rate):
    # -0.75 V to 0.75 V at rise_rate from 50 ns, back at fall_rate from 250 ns, in V/s
    times = [k * 0.1e-9 for k in range(4501)]
    values = []
    for t in times:
        if t < 50e-9:
            value = -0.75
        elif t < 250e-9:
            value = min(0.75, -0.75 + rise_rate * (t - 50e-9))
        else:
            value = max(-0.75, 0.75 - fall_rate * (t - 250e-9))
        values.append(value)
    return times, values


@pytest.mark.parametrize("rise_rate, fall_rate", [(200e6, 100e6), (100e6, 300e6)])
def test_slew_rates_of_known_edges(rise_rate, fall_rate):
    times, values = trapezoid(rise_rate, fall_rate)
    rise, fall = fit.slew_rates(times, values, 50e-9, 250e-9)
    assert rise == pytest.approx(rise_rate / 1e6, rel=1e-6)
    assert fall == pytest.approx(fall_rate / 1e6, rel=1e-6)


def test_slew_needs_a_rising_step():
    times, values = trapezoid(200e6, 100e6)
    with pytest.raises(fit.FitError):
        fit.slew_rates(times, [-v for v in values], 50e-9, 250e-9)


def test_settle_time_of_an_exponential():
    times = [k * 0.1e-9 for k in range(20001)]
    values = [0.75 * (1 - math.exp(-t / 10e-9)) for t in times]
    settled = fit.settle_time(times, values, 0.75, 0.75e-3, 0.0)
    assert settled == pytest.approx(10e-9 * math.log(1000), rel=1e-3)


def test_settle_time_takes_the_last_entry():
    times = [k * 1e-9 for k in range(100)]
    values = [0.0 if k < 10 else 1.0 if k < 40 or k > 45 else 0.5 for k in range(100)]
    assert fit.settle_time(times, values, 1.0, 0.01, 0.0) == pytest.approx(45.98e-9, rel=1e-6)


def test_settle_time_fails_outside_the_band():
    times = [k * 1e-9 for k in range(10)]
    with pytest.raises(fit.FitError):
        fit.settle_time(times, [0.5] * 10, 1.0, 0.01, 0.0)


@pytest.mark.parametrize("settled, ready, wake, margin", [(1.9e-6, 2.4e-6, 1.4e-6, 0.5e-6),
                                                         (2.6e-6, 2.4e-6, 1.6e-6, -0.2e-6)])
def test_wake_time_takes_the_later_of_ready_and_settling(settled, ready, wake, margin):
    assert fit.wake_time(settled, ready, 1e-6) == pytest.approx((wake, margin))


def test_crossing_time_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert fit.crossing_time(times, values, 0.5, True) == pytest.approx(0.5)
    assert fit.crossing_time(times, values, 0.5, False) == pytest.approx(1.5)
    assert fit.crossing_time(times, values, 0.5, True, after=1.0) == pytest.approx(2.5)
    with pytest.raises(fit.FitError):
        fit.crossing_time(times, values, 2.0, True)


# noise

def test_noise_density_of_white_samples():
    interval = 1e-9
    density = 12e-9
    generator = random.Random(7)
    sigma = density / math.sqrt(2 * interval)
    samples = [generator.gauss(0.0, sigma) for _ in range(40000)]
    assert fit.noise_density(samples, interval, 2000, 0.5e6, 10e6) == pytest.approx(density, rel=0.08)


def test_noise_density_of_a_sine_on_a_bin():
    interval = 1e-9
    segment = 1000
    amplitude = 1e-3
    samples = [amplitude * math.sin(2 * math.pi * 2e6 * k * interval) for k in range(4 * segment)]
    # all the power in one of the bins from 1 to 3 MHz: A^2/2 over the bin width, shared by three bins
    expected = math.sqrt(amplitude ** 2 / 2 * segment * interval / 3)
    assert fit.noise_density(samples, interval, segment, 1e6, 3e6) == pytest.approx(expected, rel=1e-9)


def test_noise_density_needs_a_bin():
    with pytest.raises(fit.FitError):
        fit.noise_density([0.0] * 4000, 1e-9, 2000, 0.1e6, 0.2e6)


# tables and printed figures

def test_tables_refuse_garbled_rows(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("1e6 2.0 0.0\n2e6 1.9 -0.1\n")
    frequencies, (response,) = fit.complex_sweep(good, 1)
    assert frequencies == [1e6, 2e6]
    assert response[1] == complex(1.9, -0.1)

    for text in ("1e6 2.0 0.0\n2e6 nan -0.1\n", "1e6 2.0 0.0\n2e6 1.9\n", "1e6 2.0 0.0\n2e6 x -0.1\n",
                 "1e6 2.0 0.0\n", "2e6 2.0 0.0\n1e6 1.9 -0.1\n"):
        bad = tmp_path / "bad.dat"
        bad.write_text(text)
        with pytest.raises(fit.FitError):
            fit.complex_sweep(bad, 1)


def test_trace_with_one_time_column(tmp_path):
    trace = tmp_path / "wake.dat"
    trace.write_text("0 0.1 0.2\n1e-9 0.3 0.4\n")
    times, (first, second) = fit.real_trace(trace, 2, shared_time=True)
    assert times == [0.0, 1e-9]
    assert first == [0.1, 0.3]
    assert second == [0.2, 0.4]


def test_printed_figures_must_all_be_there_and_finite():
    text = "No. of Data Rows : 1\nrin_ohm = 9.486159e+02\nrf_ohm = 1.997086e+03\n"
    assert printed(text, ["rin_ohm", "rf_ohm"]) == {"rin_ohm": 948.6159, "rf_ohm": 1997.086}
    with pytest.raises(BenchError):
        printed(text, ["rin_ohm", "en_nv"])
    with pytest.raises(fit.FitError):
        printed("en_nv = nan\n", ["en_nv"])


def slew_of(limit):
    # a model whose slew follows its limit with an offset, as once the bandwidth shares the edge
    return 0.5 * limit + 100e6


@pytest.mark.parametrize("start", [200e6, 600e6])
def test_slew_limit_reaches_a_target_from_either_side(start):
    target = 250e6
    history = [(start, slew_of(start))]
    for _ in range(3):
        limit = fit.next_slew_limit(history, target)
        history.append((limit, slew_of(limit)))
    # the first step scales, the secant then lands on the line
    assert history[1][0] == pytest.approx(start * target / slew_of(start))
    assert history[-1][0] == pytest.approx(300e6, rel=1e-9)
    assert history[-1][1] == pytest.approx(target, rel=1e-9)


def test_slew_limit_scales_where_the_secant_falls():
    history = [(200e6, 180e6), (300e6, 170e6)]
    assert fit.next_slew_limit(history, 240e6) == pytest.approx(300e6 * 240 / 170)
    history = [(300e6, 170e6), (200e6, 180e6)]
    assert fit.next_slew_limit(history, 240e6) == pytest.approx(200e6 * 240 / 180)


@pytest.mark.parametrize("history", [[], [(0.0, 100e6)], [(100e6, -5e6)], [(100e6, float("nan"))]])
def test_slew_limit_refuses_bad_history(history):
    with pytest.raises(fit.FitError):
        fit.next_slew_limit(history, 250e6)
