"""Figures from waveforms: box-method TC, ready time, glitch and the beta(T) fit."""
import math

BOLTZMANN_EV = 8.617333262e-5  # eV/K
KELVIN = 273.15


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def _checked(xs, ys, least=2):
    xs, ys = [float(x) for x in xs], [float(y) for y in ys]
    if len(xs) != len(ys):
        raise MeasureError(f"{len(xs)} abscissae against {len(ys)} values")
    if len(xs) < least:
        raise MeasureError(f"{len(xs)} points, at least {least} needed")
    if any(math.isnan(v) or math.isinf(v) for v in xs + ys):
        raise MeasureError("a value is not a finite number")
    return xs, ys


# TEMPERATURE COEFFICIENT

def box_tc_ppm(temps_c, vref):
    """Box-method TC in ppm/C: (max - min) / (mean * temperature span)."""
    temps_c, vref = _checked(temps_c, vref)
    span = max(temps_c) - min(temps_c)
    if span <= 0:
        raise MeasureError("the temperatures span nothing")
    mean = sum(vref) / len(vref)
    if mean <= 0:
        raise MeasureError("the mean reference voltage is not positive")
    return (max(vref) - min(vref)) / (mean * span) * 1e6


def _line(xs, ys, flat):
    """Least-squares straight line through (xs, ys): slope, mean x, mean y."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError(flat)
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread, mean_x, mean_y


def bow_ppm(temps_c, vref):
    """Box of VREF less its least-squares straight line, in ppm/C of the mean."""
    temps_c, vref = _checked(temps_c, vref, least=3)
    slope, mean_t, mean_v = _line(temps_c, vref, "the temperatures span nothing")
    return box_tc_ppm(temps_c, [v - slope * (t - mean_t) for t, v in zip(temps_c, vref)])


# BETA FIT

def beta_fit(temps_c, beta):
    """Fit beta = beta_inf.exp(-dEG/kT) by least squares on ln(beta) against 1/kT.

    Returns (beta_inf, deg_ev); deg_ev is negative where beta falls as it gets hotter.
    """
    temps_c, beta = _checked(temps_c, beta, least=3)
    if any(b <= 0 for b in beta):
        raise MeasureError("beta must be positive")
    xs = [1.0 / (BOLTZMANN_EV * (t + KELVIN)) for t in temps_c]
    slope, mean_x, mean_y = _line(xs, [math.log(b) for b in beta], "one temperature only")
    return math.exp(mean_y - slope * mean_x), -slope


# POWER-UP

def crossing(times, values, level, rising=True, start=0.0):
    """First time after start at which values cross level, linearly interpolated."""
    times, values = _checked(times, values)
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, after = values[index - 1], values[index]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError(f"never crosses {level} {'rising' if rising else 'falling'}")


def last_exit(times, values, final, band):
    """Last time at which values lie outside final +- band; the start if they never do."""
    times, values = _checked(times, values)
    if abs(values[-1] - final) > band:
        raise MeasureError("the waveform ends outside the band, so it has not settled")
    for index in range(len(times) - 1, -1, -1):
        if abs(values[index] - final) > band:
            return times[min(index + 1, len(times) - 1)]
    return times[0]


def ready_time(times, supply, vref, done, supply_level=3.0, done_level=0.6, band=1e-3, final=None):
    """Time from the supply crossing supply_level to the later of DONE rising and VREF's
    last exit from band around its final value (the last sample unless given)."""
    start = crossing(times, supply, supply_level)
    done_at = crossing(times, done, done_level)
    final = vref[-1] if final is None else final
    settled_at = last_exit(times, vref, final, band)
    return max(done_at, settled_at) - start


def glitch(times, values, start, final=None):
    """Largest excursion of values from final after start (the last sample unless given)."""
    times, values = _checked(times, values)
    final = values[-1] if final is None else final
    after = [abs(v - final) for t, v in zip(times, values) if t >= start]
    if not after:
        raise MeasureError("no sample after the start")
    return max(after)


def overshoot(times, values, end, final=None):
    """Highest value before end, less final (the last sample unless given): positive when
    values rose above their final level on the way."""
    times, values = _checked(times, values)
    final = values[-1] if final is None else final
    before = [v for t, v in zip(times, values) if t <= end]
    if not before:
        raise MeasureError("no sample before the end")
    return max(before) - final


# CALIBRATION LATCH

def reversals(times, clock, decision, level, window):
    """Times at which decision crosses level other than within window after a rise of
    clock, counted from the first rise of clock: a latch that changed its mind while its
    inputs were held."""
    times, clock = _checked(times, clock)
    _, decision = _checked(times, decision)
    if window <= 0:
        raise MeasureError("the decision window must be positive")
    rise, found = None, []
    for index in range(1, len(times)):
        if clock[index - 1] < level <= clock[index]:
            rise = times[index]
        changed = (decision[index - 1] < level) != (decision[index] < level)
        if changed and rise is not None and times[index] - rise > window:
            found.append(times[index])
    return found


# FILES

def read_table(path, columns):
    """Read an ngspice wrdata file: columns pairs of (x, y); returns x and the y columns."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(words)} fields, {2 * columns} expected")
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    x = [row[0] for row in rows]
    return x, [[row[2 * k + 1] for row in rows] for k in range(columns)]
