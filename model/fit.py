import bisect
import cmath
import math

TWO_PI = 2 * math.pi

# weight of the closed-loop -3 dB frequency in the open-loop fit, 1 for 1 percent
LOCK = 1e4


class FitError(ValueError):
    pass


def finite(value, name):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{name} is not a finite number: {value!r}")
    return float(value)


# tables written by ngspice wrdata and by the model benches

def read_table(path, columns, least_rows=2):
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != columns:
                raise FitError(f"{path}:{number}: {len(fields)} columns, {columns} expected")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise FitError(f"{path}:{number}: not a number") from None
            for value in row:
                finite(value, f"{path}:{number}")
            rows.append(row)
    if len(rows) < least_rows:
        raise FitError(f"{path}: {len(rows)} rows, at least {least_rows} expected")
    return rows


def complex_sweep(path, vectors):
    # wrdata writes the scale, real and imaginary part for every complex vector
    rows = read_table(path, 3 * vectors)
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise FitError(f"{path}: frequencies do not rise")
    responses = [[complex(row[3 * k + 1], row[3 * k + 2]) for row in rows] for k in range(vectors)]
    return frequencies, responses


def real_trace(path, vectors, shared_time=False):
    # wrdata repeats the time before every vector, the model benches write it once
    width = 1 + vectors if shared_time else 2 * vectors
    rows = read_table(path, width)
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise FitError(f"{path}: time runs backwards")
    columns = [k + 1 if shared_time else 2 * k + 1 for k in range(vectors)]
    return times, [[row[column] for row in rows] for column in columns]


# interpolation and crossings

def log_between(frequency0, value0, frequency1, value1, level):
    share = (level - value0) / (value1 - value0)
    return frequency0 * (frequency1 / frequency0) ** share


def value_at(xs, ys, x):
    for x0, y0, x1, y1 in zip(xs, ys, xs[1:], ys[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise FitError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")


def complex_at(frequencies, values, frequency):
    """A complex response between its points, log A linear in log f."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise FitError(f"{frequency:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    position = min(bisect.bisect_right(frequencies, frequency), len(frequencies) - 1)
    f0, f1 = frequencies[position - 1], frequencies[position]
    v0, v1 = values[position - 1], values[position]
    share = math.log(frequency / f0) / math.log(f1 / f0)
    return v0 * cmath.exp(share * cmath.log(v1 / v0))


def log_value_at(frequencies, values, frequency):
    logs = [math.log(f) for f in frequencies]
    return value_at(logs, values, math.log(frequency))


def bandwidth_3db(frequencies, gains_db, reference=1e6):
    """Gain at the reference frequency and its first fall through 3 dB below, from a sweep."""
    gain = log_value_at(frequencies, gains_db, reference)
    level = gain - 3
    points = [(f, g) for f, g in zip(frequencies, gains_db) if f >= reference]
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if g0 >= level > g1:
            return gain, log_between(f0, g0, f1, g1, level)
    raise FitError("the response never falls 3 dB below its reference gain")


def crossing_time(times, values, level, rising, after=0.0):
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        if t1 <= after:
            continue
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    direction = "rise" if rising else "fall"
    raise FitError(f"no {direction} through {level:g} after {after:g}")


# large signal

def next_slew_limit(history, target):
    """Next stage-1 slew limit of the model, from (limit, measured slew) pairs, the latest last.

    The secant through the last two pairs is taken where it rises, because once the loop's
    bandwidth shares the edge the model's 20 to 80 percent slew is no longer proportional
    to its limit. Otherwise the latest limit is scaled by target over its slew.
    """
    if not history:
        raise FitError("no slew measured yet")
    for limit, slew in history:
        if finite(limit, "slew limit") <= 0 or finite(slew, "measured slew") <= 0:
            raise FitError(f"slew limit {limit:g} and slew {slew:g} must both be positive")
    limit1, slew1 = history[-1]
    if len(history) >= 2:
        limit0, slew0 = history[-2]
        if limit1 != limit0 and (slew1 - slew0) / (limit1 - limit0) > 0:
            step = limit1 + (target - slew1) * (limit1 - limit0) / (slew1 - slew0)
            if step > 0:
                return step
    return limit1 * target / slew1


def slew_rates(times, values, rise_start, fall_start, lead=5e-9):
    """20 to 80 percent slew of a step up at rise_start and down at fall_start, in V/us."""
    low = value_at(times, values, rise_start - lead)
    high = value_at(times, values, fall_start - lead)
    if not high > low:
        raise FitError(f"the step does not rise: {low:g} V before it, {high:g} V after it")
    level20 = low + 0.2 * (high - low)
    level80 = low + 0.8 * (high - low)
    rise = (level80 - level20) / (crossing_time(times, values, level80, True, rise_start)
                                  - crossing_time(times, values, level20, True, rise_start))
    fall = (level80 - level20) / (crossing_time(times, values, level20, False, fall_start)
                                  - crossing_time(times, values, level80, False, fall_start))
    return rise / 1e6, fall / 1e6


def settle_time(times, values, final, band, start):
    """Time after start from which the trace stays within final +/- band."""
    if abs(values[-1] - final) > band:
        raise FitError("the trace ends outside its band")
    last_out = None
    for k, (time, value) in enumerate(zip(times, values)):
        if time >= start and abs(value - final) > band:
            last_out = k
    if last_out is None:
        return start
    t0, v0, t1, v1 = times[last_out], values[last_out], times[last_out + 1], values[last_out + 1]
    edge = final + band if v0 > final else final - band
    return t0 + (edge - v0) / (v1 - v0) * (t1 - t0)


def wake_time(settled, ready, release):
    """PD release to READY and to settling, whichever is later, with READY's margin."""
    return max(settled, ready) - release, ready - settled


# noise

def noise_density(samples, interval, segment, low, high):
    """Root of the mean one-sided density over the bins from low to high, rectangular segments."""
    if segment < 2 or len(samples) < segment:
        raise FitError("too few samples for one segment")
    resolution = 1 / (segment * interval)
    first = max(1, math.ceil(low / resolution - 1e-9))
    last = math.floor(high / resolution + 1e-9)
    if last < first or last >= segment // 2:
        raise FitError("no bin between the band edges")
    turns = {k: [cmath.exp(-2j * math.pi * k * n / segment) for n in range(segment)] for k in range(first, last + 1)}
    total = 0.0
    count = 0
    for begin in range(0, len(samples) - segment + 1, segment):
        piece = samples[begin:begin + segment]
        for k, turn in turns.items():
            spectrum = sum(value * factor for value, factor in zip(piece, turn))
            total += 2 * interval / segment * abs(spectrum) ** 2
            count += 1
    return math.sqrt(total / count)


# feedback network

def resistive(value, name, tolerance=1e-2):
    """The real part of a low-frequency AC figure whose imaginary part must be negligible."""
    value = complex(value)
    finite(value.real, name)
    finite(value.imag, name)
    if value.real == 0 or abs(value.imag) > tolerance * abs(value.real):
        raise FitError(f"{name} is not resistive: {value:g}")
    return value.real


def string_split(pin_current, tap_voltage, drive=1.0):
    """Pin to tap and tap to far end of a string driven at its pin with its far end held.

    pin_current flows into the pin, and tap_voltage is read at a summing node behind the
    tap that draws no current, both per volt of drive.
    """
    current = resistive(pin_current, "pin current")
    share = resistive(tap_voltage, "tap voltage") / drive
    if current <= 0:
        raise FitError(f"the string draws {current:g} A from its pin")
    if not 0 < share < 1:
        raise FitError(f"the tap sits at {share:g} of the drive, outside the string")
    total = drive / current
    return total * (1 - share), total * share


def selection_resistance(node_resistance, source_side, feedback, tolerance=1e-3):
    """Series resistance between the tap and the summing node, from the node's resistance.

    The node sees the tap's Thevenin resistance, source_side in parallel with feedback, in
    series with the selection.
    """
    parallel = source_side * feedback / (source_side + feedback)
    selection = finite(node_resistance, "summing-node resistance") - parallel
    if selection < -tolerance * parallel:
        raise FitError(f"the summing node reads {node_resistance:g} ohm, under the {parallel:g} ohm of its string")
    return max(selection, 0.0)


def network_loading(frequencies, impedances, at):
    """Capacitance and added conductance of the network at its summing node, at one frequency.

    The conductance is counted above the node's resistive admittance at the first point.
    """
    admittances = []
    for impedance in impedances:
        impedance = complex(impedance)
        if impedance == 0 or not cmath.isfinite(impedance):
            raise FitError(f"summing-node impedance of {impedance:g}")
        admittances.append(1 / impedance)
    base = resistive(admittances[0], "summing-node admittance")
    capacitance = summing_capacitance(frequencies, admittances, at)
    conductance = summing_conductance(frequencies, admittances, at) - base
    return capacitance, conductance


# open loop

def summing_capacitance(frequencies, admittances, at):
    """Capacitance per side from the core's input admittance, at one frequency."""
    capacitances = [y.imag / (TWO_PI * f) for f, y in zip(frequencies, admittances)]
    return log_value_at(frequencies, capacitances, at)


def summing_conductance(frequencies, admittances, at):
    """Conductance per side from the core's input admittance, at one frequency.

    The real part grows with frequency (the input pair's gate-drain capacitance sees a
    stage-1 output that lags), so it is read where it matters, at the closed-loop bandwidth.
    """
    if not frequencies[0] <= at <= frequencies[-1]:
        raise FitError("the conductance frequency lies outside the sweep")
    return complex_at(frequencies, admittances, at).real


def two_pole_zero(gain_dc, pole1, pole2, zero, frequency):
    s = 1j * TWO_PI * frequency
    return gain_dc * (1 - s / (TWO_PI * zero)) / ((1 + s / (TWO_PI * pole1)) * (1 + s / (TWO_PI * pole2)))


def summing_node(frequency, capacitance, conductance, parallel):
    """1 + Y parallel, with Y = conductance + s capacitance the core's input admittance per side."""
    return 1 + (conductance + 1j * TWO_PI * frequency * capacitance) * parallel


def closed_loop(gain, frequency, capacitance, source_side, feedback, conductance=0.0, selection=0.0):
    """Differential gain from the source with A(s) closed through the summing node.

    The tap sums the source through source_side and the output through feedback, and
    reaches the core's input admittance, conductance + s capacitance, through selection.
    """
    parallel = source_side * feedback / (source_side + feedback)
    node = summing_node(frequency, capacitance, conductance, parallel + selection)
    return parallel / source_side * gain / (node + parallel / feedback * gain)


def nelder_mead(cost, start, steps, iterations=400, tolerance=1e-12):
    points = [list(start)]
    for k, step in enumerate(steps):
        point = list(start)
        point[k] += step
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = sorted(range(len(points)), key=values.__getitem__)
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        if abs(values[-1] - values[0]) <= tolerance * (abs(values[0]) + tolerance):
            break
        centre = [sum(point[k] for point in points[:-1]) / (len(points) - 1) for k in range(len(start))]
        worst = points[-1]

        def toward(share):
            return [c + share * (w - c) for c, w in zip(centre, worst)]

        reflected = toward(-1)
        reflected_value = cost(reflected)
        if reflected_value < values[0]:
            expanded = toward(-2)
            expanded_value = cost(expanded)
            if expanded_value < reflected_value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, reflected_value
        elif reflected_value < values[-2]:
            points[-1], values[-1] = reflected, reflected_value
        else:
            contracted = toward(0.5 if reflected_value >= values[-1] else -0.5)
            contracted_value = cost(contracted)
            if contracted_value < min(values[-1], reflected_value):
                points[-1], values[-1] = contracted, contracted_value
            else:
                best = points[0]
                points = [best] + [[b + 0.5 * (p - b) for b, p in zip(best, point)] for point in points[1:]]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = min(range(len(points)), key=values.__getitem__)
    return points[best], values[best]


def response_3db(response, reference=1e6, top=1e11):
    """First fall of |response(f)| 3 dB below its value at the reference, by scan and bisection."""
    target = abs(response(reference)) * 10 ** (-3 / 20)
    low = reference
    while abs(response(low * 10 ** 0.05)) >= target:
        low *= 10 ** 0.05
        if low > top:
            raise FitError("the response never falls 3 dB below its reference gain")
    high = low * 10 ** 0.05
    for _ in range(40):
        middle = math.sqrt(low * high)
        if abs(response(middle)) >= target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_open_loop(frequencies, gains, capacitance, source_side, feedback, gbw_at=1e6, highest_pole=1e9,
                  conductance=0.0, selection=0.0):
    """A0, wp1, wp2 and wz in Hz of A0 (1 - s/wz) / ((1 + s/wp1)(1 + s/wp2)).

    A0 is the lowest point of the sweep and wp1 follows from the gain-bandwidth at gbw_at.
    wp2 and wz minimise the error of log A, each point weighted by the closed-loop
    sensitivity and gain, so that it counts as much as it moves the closed-loop response.
    The fit is held to the -3 dB frequency of the measured A closed through the same
    summing node, because the form cannot follow A near the crossover everywhere.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 8:
        raise FitError("too few points in the open-loop sweep")
    gain_dc = abs(gains[0])
    if abs(math.degrees(cmath.phase(gains[0]))) > 5:
        raise FitError("the sweep starts above the dominant pole")
    if not frequencies[0] < gbw_at < frequencies[-1]:
        raise FitError("the gain-bandwidth frequency lies outside the sweep")
    magnitudes = [abs(g) for g in gains]
    pole1 = log_value_at(frequencies, magnitudes, gbw_at) * gbw_at / gain_dc

    parallel = source_side * feedback / (source_side + feedback)
    beta = parallel / feedback
    reference = abs(closed_loop(gains[0], frequencies[0], capacitance, source_side, feedback, conductance,
                                selection))
    weights = []
    for frequency, gain in zip(frequencies, gains):
        node = summing_node(frequency, capacitance, conductance, parallel + selection)
        sensitivity = node / (node + beta * gain)
        response = closed_loop(gain, frequency, capacitance, source_side, feedback, conductance, selection)
        weights.append(abs(sensitivity) * abs(response) / reference)
    points = [(f, g, w) for f, g, w in zip(frequencies, gains, weights) if w > 1e-4]
    corner = response_3db(lambda f: closed_loop(complex_at(frequencies, gains, f), f, capacitance, source_side,
                                                feedback, conductance, selection), gbw_at, frequencies[-1])

    # the loop crossover, |A| beta = 1, scales the search
    crossover = None
    for f0, g0, f1, g1 in zip(frequencies, gains, frequencies[1:], gains[1:]):
        if abs(g0) * beta >= 1 > abs(g1) * beta:
            crossover = log_between(f0, math.log(abs(g0)), f1, math.log(abs(g1)), -math.log(beta))
            break
    if crossover is None:
        raise FitError("the loop gain never crosses unity in the sweep")

    # x = (ln wp2, crossover / wz), wp2 from half the crossover to highest_pole and wz at least
    # half the crossover away in either half-plane: a doublet further down would leave the
    # model a slow settling tail, and a faster pole would need a finer time step
    bottom = math.log(crossover / 2)
    top = math.log(highest_pole)

    def unpack(x):
        pole2 = math.exp(min(max(x[0], bottom), top))
        share = min(max(x[1], -2.0), 2.0)
        zero = crossover / share if share != 0 else math.inf
        return pole2, zero

    def model(pole2, zero, frequency):
        s = 1j * frequency
        return gain_dc * (1 - s / zero) / ((1 + s / pole1) * (1 + s / pole2))

    def cost(x):
        pole2, zero = unpack(x)
        total = 0.0
        for frequency, gain, weight in points:
            total += (weight * abs(cmath.log(model(pole2, zero, frequency) / gain))) ** 2
        model_corner = response_3db(
            lambda f: closed_loop(model(pole2, zero, f), f, capacitance, source_side, feedback, conductance,
                                  selection), gbw_at)
        return total + LOCK * math.log(model_corner / corner) ** 2

    # a coarse grid first, because the cost has more than one valley
    start = None
    for a in range(41):
        for b in range(-40, 41):
            x = (bottom + (top - bottom) * a / 40, b / 20)
            value = cost(x)
            if start is None or value < start[1]:
                start = (x, value)
    best, _ = nelder_mead(cost, start[0], ((top - bottom) / 40, 0.05))
    pole2, zero = unpack(best)
    if math.isinf(zero):
        raise FitError("the fit places the zero at infinity")
    result = {"gain_dc": gain_dc, "pole1_hz": pole1, "pole2_hz": pole2, "zero_hz": zero}
    for name, value in result.items():
        finite(value, name)
    if not 0 < pole1 < pole2:
        raise FitError(f"poles out of order: {pole1:g} Hz and {pole2:g} Hz")
    return result


# -3 dB search on a measured response

def search_3db(measure, reference, grid, tolerance=1e-3):
    """-3 dB frequency of measure(frequencies) -> gains, from a grid and then quartering brackets.

    The grid may end early, at its first point below the target.
    """
    share = 10 ** (-3 / 20)
    gains = measure([reference] + list(grid), cutoff=share)
    if not 2 <= len(gains) <= len(grid) + 1:
        raise FitError("the sweep returned a wrong number of points")
    for gain in gains:
        finite(gain, "gain")
    target = gains[0] * share
    points = [(reference, gains[0])] + list(zip(grid, gains[1:]))
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if g0 >= target > g1:
            low, high = (f0, g0), (f1, g1)
            break
    else:
        raise FitError("the response never falls 3 dB below its reference gain")
    while high[0] / low[0] > 1 + tolerance:
        inner = [low[0] * (high[0] / low[0]) ** (k / 4) for k in (1, 2, 3)]
        values = measure(inner)
        if len(values) != 3:
            raise FitError("the sweep returned a wrong number of points")
        for value in values:
            finite(value, "gain")
        bracket = [low] + list(zip(inner, values)) + [high]
        for left, right in zip(bracket, bracket[1:]):
            if left[1] >= target > right[1]:
                low, high = left, right
                break
        else:
            raise FitError("the -3 dB crossing left its bracket")
    frequency = log_between(low[0], 20 * math.log10(low[1]), high[0], 20 * math.log10(high[1]),
                            20 * math.log10(target))
    return gains[0], frequency
