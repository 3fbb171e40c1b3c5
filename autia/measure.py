from typing import NamedTuple

import numpy as np

from autia import design


class MeasureError(ValueError):
    pass


class BiasError(MeasureError):
    pass


class NotSettledError(MeasureError):
    pass


class Eye(NamedTuple):
    margin: float
    bit_errors: int
    delay: float


HALF_POWER_DB = 10 * np.log10(2)  # "-3 dB" taken as half power


# CHECKS

def checked_pair(x, y, what, complex_ok=False):
    x = np.asarray(x)
    y = np.asarray(y)
    if x.ndim != 1 or y.ndim != 1 or x.size != y.size:
        raise MeasureError(f"{what}: vectors of unequal length or shape")
    if x.size < 2:
        raise MeasureError(f"{what}: fewer than 2 points")
    if np.iscomplexobj(x):
        if np.any(x.imag):
            raise MeasureError(f"{what}: complex scale")
        x = x.real
    if np.iscomplexobj(y) and not complex_ok:
        if np.any(y.imag):
            raise MeasureError(f"{what}: complex values where real ones are expected")
        y = y.real
    x = x.astype(float)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: values not finite")
    return x, y


def checked_frequencies(freq, h, what):
    freq, h = checked_pair(freq, h, what, complex_ok=True)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{what}: frequencies not positive and increasing")
    return freq, h


def checked_times(time, x, what):
    time, x = checked_pair(time, x, what)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time not increasing")
    if time[-1] <= time[0]:
        raise MeasureError(f"{what}: record of zero length")
    return time, x


def _inside(value, low, high, what, name):
    # tolerance for a frequency or time printed with few digits
    slack = 1e-9 * max(abs(low), abs(high))
    if not low - slack <= value <= high + slack:
        raise MeasureError(f"{what}: {name} {value:g} outside the record {low:g} .. {high:g}")
    return min(max(value, low), high)


def trapezoid(y, x):
    return float(np.sum((x[1:] - x[:-1]) * (y[1:] + y[:-1])) / 2)


def decibels(h):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.maximum(np.abs(h), 1e-300))


# FREQUENCY DOMAIN

def gain_db(freq, h, f):
    freq, h = checked_frequencies(freq, h, "gain")
    f = _inside(f, freq[0], freq[-1], "gain", "frequency")
    return float(np.interp(np.log10(f), np.log10(freq), decibels(h)))


def bandwidth(freq, h, f_ref=design.F_REF):
    freq, h = checked_frequencies(freq, h, "bandwidth")
    f_ref = _inside(f_ref, freq[0], freq[-1], "bandwidth", "frequency")
    reference = gain_db(freq, h, f_ref)
    target = reference - HALF_POWER_DB
    level = decibels(h)
    below = np.nonzero((freq > f_ref) & (level <= target))[0]
    if below.size == 0:
        raise MeasureError(
            f"bandwidth: never falls 3 dB below {reference:.4g} dB up to {freq[-1]:.4g} Hz"
        )
    i = below[0]
    if freq[i - 1] > f_ref:
        f_before, level_before = freq[i - 1], level[i - 1]
    else:
        f_before, level_before = f_ref, reference
    fraction = (level_before - target) / (level_before - level[i])
    log_f = np.log10(f_before) + fraction * (np.log10(freq[i]) - np.log10(f_before))
    return reference, float(10 ** log_f)


def peaking(freq, h, f_ref=design.F_REF):
    freq, h = checked_frequencies(freq, h, "peaking")
    f_ref = _inside(f_ref, freq[0], freq[-1], "peaking", "frequency")
    reference = gain_db(freq, h, f_ref)
    above = freq > f_ref
    if not np.any(above):
        raise MeasureError(f"peaking: no point above {f_ref:g} Hz")
    return float(max(0.0, np.max(decibels(h[above])) - reference))


def input_impedance(freq, z, f_ref=design.F_REF):
    """Re z at f_ref, and the largest phase up to the first return to 0 deg or below.

    A phase not positive at the first frequency is returned as it is, so that a
    sweep starting outside the inductive region fails rather than passes.
    """
    freq, z = checked_frequencies(freq, z, "input impedance")
    f_ref = _inside(f_ref, freq[0], freq[-1], "input impedance", "frequency")
    resistance = float(np.interp(np.log10(f_ref), np.log10(freq), np.real(z)))
    phase = np.degrees(np.unwrap(np.angle(z)))
    if phase[0] <= 0:
        return resistance, float(phase[0])
    fallen = np.nonzero(phase <= 0)[0]
    end = fallen[0] if fallen.size else phase.size
    return resistance, float(np.max(phase[:end]))


def noise_integral(freq, onoise, f1=design.NOISE_BAND[0], f2=design.NOISE_BAND[1]):
    freq, onoise = checked_frequencies(freq, onoise, "noise integral")
    if not f2 > f1:
        raise MeasureError(f"noise integral: empty band {f1:g} .. {f2:g} Hz")
    f1 = _inside(f1, freq[0], freq[-1], "noise integral", "band edge")
    f2 = _inside(f2, freq[0], freq[-1], "noise integral", "band edge")
    density = np.abs(onoise) ** 2
    between = (freq > f1) & (freq < f2)
    grid = np.concatenate(([f1], freq[between], [f2]))
    values = np.interp(grid, freq, density)
    return float(np.sqrt(trapezoid(values, grid)))


# TIME DOMAIN

def steady(time, x, frac=0.1):
    """Time-weighted mean over the last frac of the record."""
    time, x = checked_times(time, x, "steady")
    if not 0 < frac <= 1:
        raise MeasureError(f"steady: fraction {frac} outside (0, 1]")
    start = time[-1] - frac * (time[-1] - time[0])
    later = time > start
    grid = np.concatenate(([start], time[later]))
    values = np.concatenate(([np.interp(start, time, x)], x[later]))
    return float(trapezoid(values, grid) / (time[-1] - start))


def settle_time(time, x, t_from, tol=0.02):
    """Time from t_from until x stays within tol (relative) of its steady value."""
    time, x = checked_times(time, x, "settle time")
    final = steady(time, x)
    if final == 0:
        raise MeasureError("settle time: steady value is zero, relative band undefined")
    if not time[0] <= t_from < time[-1]:
        raise MeasureError(f"settle time: start {t_from:g} s outside the record")
    excess = np.abs(x - final) - tol * abs(final)
    after = np.nonzero(time >= t_from)[0]
    outside = after[excess[after] > 0]
    if outside.size == 0:
        return 0.0
    j = outside[-1]
    if j == time.size - 1:
        raise NotSettledError("settle time: never settles within the record")
    crossing = time[j] + (time[j + 1] - time[j]) * excess[j] / (excess[j] - excess[j + 1])
    return float(max(crossing - t_from, 0.0))


def reach_time(time, x, fraction):
    """First instant at which x reaches fraction of its steady value; time[0] if it starts there."""
    time, x = checked_times(time, x, "reach time")
    if not 0 < fraction <= 1:
        raise MeasureError(f"reach time: fraction {fraction} outside (0, 1]")
    final = steady(time, x)
    if final <= 0:
        raise MeasureError(f"reach time: steady value {final:.4g} not positive")
    target = fraction * final
    reached = np.nonzero(x >= target)[0]
    if reached.size == 0:
        raise MeasureError(f"reach time: never reaches {target:.4g}")
    j = reached[0]
    if j == 0:
        return float(time[0])
    return float(time[j - 1] + (time[j] - time[j - 1]) * (target - x[j - 1]) / (x[j] - x[j - 1]))


def window_mean(time, x, t1, t2):
    """Time-weighted mean of x over [t1, t2], which must lie inside the record."""
    time, x = checked_times(time, x, "window mean")
    if not time[0] <= t1 < t2 <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"window mean: [{t1:g}, {t2:g}] s outside the record")
    inner = (time > t1) & (time < t2)
    grid = np.concatenate(([t1], time[inner], [t2]))
    values = np.interp(grid, time, x)
    return float(trapezoid(values, grid) / (t2 - t1))


def sliding_worst(time, x, t1, t2, width):
    """Largest mean of x over any window of width inside [t1, t2], windows a tenth apart."""
    if width <= 0 or t2 - t1 < width:
        raise MeasureError("sliding worst: window wider than the span")
    starts = np.arange(t1, t2 - width * (1 - 1e-9), width / 10)
    return max(window_mean(time, x, t, t + width) for t in starts)


def recovery(time, v, bits, t0, period, delay, t_on, t_off, margin):
    """Time from t_on to the first bit from which every bit sampled before t_off is right by margin.

    Bit k is sampled at t0 + k * period + delay and a 1 wants v > 0. None if the last bit
    sampled in the window is wrong.
    """
    time, v = checked_times(time, v, "recovery")
    bits = np.asarray(bits).astype(bool)
    instants = t0 + np.arange(bits.size) * period + delay
    inside = (instants >= t_on) & (instants <= min(t_off, time[-1]))
    if not np.any(inside):
        raise MeasureError(f"recovery: no bit sampled in [{t_on:g}, {t_off:g}] s")
    signed = np.where(bits[inside], 1.0, -1.0) * np.interp(instants[inside], time, v)
    wrong = np.nonzero(signed < margin)[0]
    if wrong.size == 0:
        return float(instants[inside][0] - t_on)
    if wrong[-1] == signed.size - 1:
        return None
    return float(instants[inside][wrong[-1] + 1] - t_on)


def overshoot(time, i, t_step):
    """Percent overshoot of a step at t_step, signed by the step's direction.

    The peak is searched from t_step up to the final window (last 10 %), so a
    response that only creeps up to its final value gives 0 or less.
    """
    time, i = checked_times(time, i, "overshoot")
    before = np.nonzero(time < t_step)[0]
    if before.size == 0:
        raise MeasureError(f"overshoot: no point before the step at {t_step:g} s")
    initial = i[before[-1]]
    final = steady(time, i)
    step = final - initial
    if abs(step) <= 1e-6 * np.max(np.abs(i)):
        raise MeasureError(f"overshoot: step {step:.3g} too small against the signal")
    window = time[-1] - 0.1 * (time[-1] - time[0])
    span = (time >= t_step) & (time <= window)
    if not np.any(span):
        raise MeasureError("overshoot: step inside the final window")
    peak = np.max(i[span]) if step > 0 else np.min(i[span])
    return float((peak - final) / step * 100)


def thd(time, v, f0, n_harm=design.THD_HARMONICS, settle=0.0):
    """THD in dBc over the last whole periods after settle, harmonics 2 .. n_harm."""
    time, v = checked_times(time, v, "thd")
    start = max(settle, time[0])
    periods = int(np.floor((time[-1] - start) * f0 * (1 + 1e-9)))
    if periods < 2:
        raise MeasureError(f"thd: {periods} whole periods of {f0:g} Hz after {settle:g} s")
    per_period = max(256, 4 * n_harm)
    count = periods * per_period
    grid = time[-1] - periods / f0 + np.arange(count) * (periods / f0) / count
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, v))) ** 2
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("thd: no fundamental")
    harmonics = sum(spectrum[order * periods] for order in range(2, n_harm + 1))
    return float(10 * np.log10(max(harmonics, 1e-30 * fundamental) / fundamental))


def eye(time, v, bits, t0, period, latency_max=None, step=None):
    """Best sampling delay after each bit start, its margin and its bit errors.

    Bit k is sampled at t0 + k * period + delay; a 1 wants v > 0. The margin at a
    delay is the least signed sample; the earliest delay with the largest margin
    wins. Bits whose instant falls outside the record are skipped.
    """
    time, v = checked_times(time, v, "eye")
    bits = np.asarray(bits).astype(bool)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("eye: no bits")
    latency_max = 2 * period if latency_max is None else latency_max
    step = period / 100 if step is None else step
    if not (period > 0 and step > 0 and latency_max >= 0):
        raise MeasureError("eye: period, step and latency must be positive")
    delays = np.arange(int(np.floor(latency_max / step + 1e-9)) + 1) * step
    signs = np.where(bits, 1.0, -1.0)
    starts = t0 + np.arange(bits.size) * period
    best = None
    for delay in delays:
        instants = starts + delay
        inside = (instants >= time[0]) & (instants <= time[-1])
        if not np.any(inside):
            continue
        signed = signs[inside] * np.interp(instants[inside], time, v)
        margin = float(np.min(signed))
        if best is None or margin > best.margin:
            best = Eye(margin, int(np.count_nonzero(signed <= 0)), float(delay))
    if best is None:
        raise MeasureError("eye: no sampling instant inside the record")
    return best


# CORNERS AND CHECKS

def worst(values, key="min"):
    """(corner, value) of the smallest (key 'min') or largest (key 'max') value."""
    if key not in ("min", "max"):
        raise ValueError(f"worst: key must be 'min' or 'max', not {key!r}")
    if not values:
        raise MeasureError("worst: no values")
    for corner, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"worst: {corner} value {value} not finite")
    pick = min if key == "min" else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def bias_window():
    """Lowest and highest allowed steady bias core current, A."""
    return tuple(design.IBIAS_DESIGN * factor for factor in design.BIAS_WINDOW)


def bias_check(ibias):
    low, high = bias_window()
    if not (np.isfinite(ibias) and low <= ibias <= high):
        raise BiasError(
            f"bias current {ibias * 1e6:.4g} uA outside {low * 1e6:.4g} .. {high * 1e6:.4g} uA"
        )
    return ibias
