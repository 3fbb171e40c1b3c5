from typing import NamedTuple

import numpy as np
from scipy import optimize

from autia import design, measure
from autia.measure import MeasureError


class FitError(MeasureError):
    pass


class Parameters(NamedTuple):
    zt: float  # differential transimpedance, Ohm
    f0: float  # pole pair's natural frequency, Hz
    q: float  # pole pair's quality factor
    a3: float  # cubic compression, 1/V^2
    vos: float  # differential output offset, V
    rin: float  # input resistance, Ohm
    in_psd: float  # input noise current density, A^2/Hz
    vcm: float  # output common mode, V
    iref: float = design.I_REF  # decision level, A
    tau: float = design.LOOP_TAU  # adaptive level's time constant, s
    ifloor: float = design.LOOP_FLOOR  # adaptive level's floor, A
    iceiling: float = design.LOOP_CEILING  # adaptive level's ceiling, A

    def card(self, name="autia_fit"):
        """The ngspice .model line of the Verilog-A module autia."""
        values = " ".join(f"{key}={getattr(self, key):.9g}" for key in self._fields)
        return f".model {name} autia {values}"


# TRANSFER

def pole_pair(freq, f0, q):
    s = 1j * np.asarray(freq, dtype=float) / f0
    return 1 / (1 + s / q + s * s)


def source_division(freq, rin, cpd=design.C_PD, rs=design.R_PD):
    """Share of the photocurrent that reaches a resistive input through the photodiode model."""
    return 1 / (1 + 2j * np.pi * np.asarray(freq, dtype=float) * cpd * (rs + rin))


def response(freq, zt, f0, q, rin, cpd=design.C_PD, rs=design.R_PD):
    """The model's photocurrent to differential output, photodiode model included."""
    return zt * source_division(freq, rin, cpd, rs) * pole_pair(freq, f0, q)


# SMALL SIGNAL

def fit_response(freq, h, rin, f_ref=design.F_REF, span=design.FIT_SPAN):
    """zt, f0, q of the model from the transistors' ac response, and the fit's worst error in dB.

    The magnitude is fitted in dB from f_ref up to span times the transistors' bandwidth, so the
    -3 dB point sits well inside the fitted range. A poor fit is returned with its error rather
    than refused: a circuit that performs badly must still give the model's figures.
    """
    freq, h = measure.checked_frequencies(freq, h, "response fit")
    if not rin > 0:
        raise FitError(f"response fit: input resistance {rin:g} not positive")
    reference, f3db = measure.bandwidth(freq, h, f_ref)
    used = (freq >= f_ref) & (freq <= span * f3db)
    if np.count_nonzero(used) < 8:
        raise FitError(f"response fit: {np.count_nonzero(used)} points from {f_ref:g} Hz to "
                       f"{span * f3db:g} Hz, at least 8 needed")
    f_used = freq[used]
    target = measure.decibels(h[used])

    def residual(p):
        model = response(f_used, np.exp(p[0]), np.exp(p[1]), np.exp(p[2]), rin)
        return measure.decibels(model) - target

    start = [np.log(10 ** (reference / 20)), np.log(f3db), np.log(0.7)]
    result = optimize.least_squares(residual, start, method="lm")
    zt, f0, q = np.exp(result.x)
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"response fit did not converge: {result.message}")
    return float(zt), float(f0), float(q), worst


def noise_density(in_rms, zt, f0, q, rin, band=design.NOISE_BAND, f_ref=design.F_REF):
    """White input noise density that gives the transistors' integrated input noise.

    The model's noise enters behind the photodiode's division, so it is shaped by the pole pair
    alone, and is referred back through the whole response at f_ref as the noise bench does.
    """
    if not (in_rms > 0 and np.isfinite(in_rms)):
        raise FitError(f"noise fit: integrated input noise {in_rms:g} not positive")
    freq = np.logspace(np.log10(band[0]), np.log10(band[1]), 2001)
    shaped = measure.trapezoid(np.abs(zt * pole_pair(freq, f0, q)) ** 2, freq)
    reference = np.abs(response(f_ref, zt, f0, q, rin))
    return float(in_rms ** 2 * reference ** 2 / shaped)


# DISTORTION

def compress(x, a3):
    """The model's cubic compression, held flat past the cubic's turning point."""
    x = np.asarray(x, dtype=float)
    if a3 <= 0:
        return x.copy()
    limit = 1 / np.sqrt(3 * a3)
    clipped = np.clip(x, -limit, limit)
    return clipped - a3 * clipped ** 3


def model_thd(dc, amplitude, params, f_tone=design.THD_FREQ, n_harm=design.THD_HARMONICS):
    """THD of the model for a photocurrent dc + amplitude sin, in dBc.

    The compression acts ahead of the pole pair, so each harmonic is weighted by the pole pair at
    its own frequency.
    """
    if not amplitude > 0:
        raise FitError(f"model THD: amplitude {amplitude:g} not positive")
    points = 64 * n_harm
    phase = 2 * np.pi * np.arange(points) / points
    x = params.zt * (dc + amplitude * np.sin(phase) - params.iref)
    spectrum = np.abs(np.fft.rfft(compress(x, params.a3))) / points
    harmonics = np.arange(1, n_harm + 1)
    weight = np.abs(pole_pair(harmonics * f_tone, params.f0, params.q))
    lines = spectrum[harmonics] * weight
    return float(10 * np.log10(np.sum(lines[1:] ** 2) / lines[0] ** 2))


def fit_compression(runs, params):
    """a3 from the transistors' THD at two or more amplitudes, as (dc, amplitude, thd_dbc)."""
    if len(runs) < 2 or len({amplitude for _, amplitude, _ in runs}) < 2:
        raise FitError("compression fit: THD at two amplitudes or more needed")
    for dc, amplitude, thd_dbc in runs:
        if not (np.isfinite(thd_dbc) and thd_dbc < 0 and amplitude > 0 and dc >= 0):
            raise FitError(f"compression fit: run dc {dc:g} amplitude {amplitude:g} "
                           f"THD {thd_dbc:g} dBc not usable")

    def cost(log_a3):
        trial = params._replace(a3=10 ** log_a3)
        return sum((model_thd(dc, amplitude, trial) - thd_dbc) ** 2
                   for dc, amplitude, thd_dbc in runs)

    # coarse grid, then a bounded search around its best point
    grid = np.linspace(*design.A3_LOG_RANGE, 81)
    best = grid[int(np.argmin([cost(value) for value in grid]))]
    step = grid[1] - grid[0]
    result = optimize.minimize_scalar(cost, bounds=(best - step, best + step), method="bounded")
    if not result.success:
        raise FitError(f"compression fit did not converge: {result.message}")
    return float(10 ** result.x)


# ADAPTIVE LEVEL

def first_order(time, x, t_from):
    """tau and final value of a first-order settling x(t) = final + (x0 - final) exp(-t / tau).

    Fitted from t_from on. A record that has not settled to within a tenth of its step, or that
    a first order does not follow to within a tenth of the step, is refused.
    """
    time, x = measure.checked_times(time, x, "first-order fit")
    used = time >= t_from
    if np.count_nonzero(used) < 8:
        raise FitError(f"first-order fit: {np.count_nonzero(used)} points after {t_from:g} s")
    t = time[used] - t_from
    y = x[used]
    span = t[-1]
    step = y[0] - y[-1]
    if step == 0:
        raise FitError("first-order fit: no step")

    def residual(p):
        final, log_tau = p
        return final + (y[0] - final) * np.exp(-t / np.exp(log_tau)) - y

    result = optimize.least_squares(residual, [y[-1], np.log(span / 4)], method="lm")
    final, log_tau = result.x
    tau = float(np.exp(log_tau))
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"first-order fit did not converge: {result.message}")
    worst = float(np.max(np.abs(result.fun)))
    if worst > 0.1 * abs(y[0] - final):
        raise FitError(f"first-order fit: worst error {worst:.4g} over a tenth of the step "
                       f"{y[0] - final:.4g}, not a first-order settling")
    if abs(y[-1] - final) > 0.1 * abs(y[0] - final) or tau > span / 2:
        raise FitError(f"first-order fit: tau {tau:.4g} s against a record of {span:.4g} s, "
                       "not settled")
    return tau, float(final)


# AGREEMENT

def bandwidth_error(model_hz, transistor_hz):
    """Distance of the model's bandwidth from the transistors', percent of the latter."""
    if not (model_hz > 0 and transistor_hz > 0):
        raise FitError(f"bandwidth error: bandwidths {model_hz:g} and {transistor_hz:g} Hz "
                       "must be positive")
    return float(100 * abs(model_hz - transistor_hz) / transistor_hz)
