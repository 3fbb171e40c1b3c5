from typing import NamedTuple

import numpy as np
from scipy import special

from autia import design, fit, measure
from autia.measure import MeasureError

class Levels(NamedTuple):
    delay: float  # sampling delay after each bit start, s
    margin: float  # least signed sample, V
    bit_errors: int
    ones: int  # bits of each level sampled
    zeros: int
    mean_one: float  # V
    sigma_one: float
    mean_zero: float
    sigma_zero: float
    q: float
    ber: float  # bit-error ratio that q implies


# NOISE

def noise_variance(in_psd, step):
    """Variance of white samples, one every step, that carry a one-sided density in_psd.

    Linear interpolation between the samples keeps that density at low frequency.
    """
    if not (np.isfinite(in_psd) and in_psd >= 0):
        raise MeasureError(f"noise: density {in_psd:g} A^2/Hz not usable")
    if not (np.isfinite(step) and step > 0):
        raise MeasureError(f"noise: step {step:g} s not positive")
    return in_psd / (2 * step)


def noise_samples(in_psd, step, count, seed):
    if count < 2:
        raise MeasureError(f"noise: {count} samples, at least 2 needed")
    sigma = np.sqrt(noise_variance(in_psd, step))
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def interpolation_share(freq, power, step):
    """Share of the output noise that linearly interpolated samples keep against true white noise.

    power is |H|^2 of the path from the noise current to the output, on freq. Interpolation
    weights the density by sinc^2(f step).
    """
    freq, power = measure.checked_frequencies(freq, power, "interpolation share")
    if np.any(np.iscomplex(power)) or np.any(np.real(power) < 0):
        raise MeasureError("interpolation share: power response not real and positive")
    if not step > 0:
        raise MeasureError(f"interpolation share: step {step:g} s not positive")
    power = np.real(power)
    whole = measure.trapezoid(power, freq)
    if not whole > 0:
        raise MeasureError("interpolation share: power response integrates to zero")
    return measure.trapezoid(power * np.sinc(freq * step) ** 2, freq) / whole


def noise_step(freq, power, period, share=0.99, most=1000):
    """Largest step of the form period / n whose interpolated noise keeps at least share."""
    for count in range(1, most + 1):
        step = period / count
        if interpolation_share(freq, power, step) >= share:
            return step
    raise MeasureError(f"noise step: no step down to {period / most:g} s keeps {share:g}")


def input_noise(params, band=design.NOISE_BAND, f_ref=design.F_REF):
    """The model's rms input noise as the noise bench defines it: output noise over band, shaped
    by the pole pair, over the transimpedance at f_ref."""
    if not (np.isfinite(params.in_psd) and params.in_psd > 0):
        raise MeasureError(f"input noise: density {params.in_psd:g} A^2/Hz not positive")
    freq = np.logspace(np.log10(band[0]), np.log10(band[1]), 4001)
    shaped = np.abs(params.zt * fit.pole_pair(freq, params.f0, params.q)) ** 2
    output = np.sqrt(params.in_psd * measure.trapezoid(shaped, freq))
    return float(output / np.abs(fit.response(f_ref, params.zt, params.f0, params.q, params.rin)))


# EYE STATISTICS

def q_factor(mean_one, sigma_one, mean_zero, sigma_zero):
    """(mean_one - mean_zero) / (sigma_one + sigma_zero); infinite for a spread of zero."""
    values = (mean_one, sigma_one, mean_zero, sigma_zero)
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("q factor: levels not finite")
    if sigma_one < 0 or sigma_zero < 0:
        raise MeasureError("q factor: negative sigma")
    spread = sigma_one + sigma_zero
    opening = mean_one - mean_zero
    if spread == 0:
        if opening <= 0:
            raise MeasureError("q factor: levels equal or swapped with no spread")
        return float("inf")
    return float(opening / spread)


def ber_from_q(q):
    if np.isnan(q):
        raise MeasureError("bit-error ratio: q is not a number")
    return float(special.erfc(q / np.sqrt(2)) / 2)


def levels(time, v, bits, t0, period, delay):
    """Statistics of the two levels when bit k is sampled at t0 + k period + delay.

    Every bit's instant must lie inside the record, and each level needs two samples.
    """
    time, v = measure.checked_times(time, v, "levels")
    bits = np.asarray(bits).astype(bool)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("levels: no bits")
    instants = t0 + np.arange(bits.size) * period + delay
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"levels: sampling instants {instants[0]:g} .. {instants[-1]:g} s "
                           f"outside the record {time[0]:g} .. {time[-1]:g} s")
    samples = np.interp(instants, time, v)
    ones, zeros = samples[bits], samples[~bits]
    if ones.size < 2 or zeros.size < 2:
        raise MeasureError(f"levels: {ones.size} ones and {zeros.size} zeros, two of each needed")
    signed = np.where(bits, samples, -samples)
    mean_one, sigma_one = float(np.mean(ones)), float(np.std(ones))
    mean_zero, sigma_zero = float(np.mean(zeros)), float(np.std(zeros))
    q = q_factor(mean_one, sigma_one, mean_zero, sigma_zero)
    return Levels(float(delay), float(np.min(signed)), int(np.count_nonzero(signed <= 0)),
                  int(ones.size), int(zeros.size), mean_one, sigma_one, mean_zero, sigma_zero,
                  q, ber_from_q(q))


def long_eye(time, v, bits, t0, period, latency_max, step, delay=None):
    """Level statistics at delay, or else at the delay of the largest margin (autia.measure.eye).

    The record must reach the last bit's latest instant, so that no bit is skipped.
    """
    time, v = measure.checked_times(time, v, "long eye")
    last = t0 + (len(bits) - 1) * period + latency_max
    if time[0] > t0 or time[-1] < last * (1 - 1e-9):
        raise MeasureError(f"long eye: record {time[0]:g} .. {time[-1]:g} s does not hold "
                           f"every bit from {t0:g} s to {last:g} s")
    if delay is None:
        delay = measure.eye(time, v, bits, t0, period, latency_max, step).delay
    elif not 0 <= delay <= latency_max:
        raise MeasureError(f"long eye: delay {delay:g} s outside 0 .. {latency_max:g} s")
    return levels(time, v, bits, t0, period, delay)


# LINEARITY

def largest_photocurrent(current, vdiff, reference=20e-6, fraction=0.5):
    """First photocurrent above reference where d vdiff / d current falls to fraction of its
    value at reference, and that value."""
    current, vdiff = measure.checked_pair(current, vdiff, "largest photocurrent")
    if current.size < 3 or np.any(np.diff(current) <= 0):
        raise MeasureError("largest photocurrent: sweep not increasing or under 3 points")
    if not current[0] <= reference < current[-1]:
        raise MeasureError(f"largest photocurrent: reference {reference:g} A outside the sweep")
    if not 0 < fraction < 1:
        raise MeasureError(f"largest photocurrent: fraction {fraction:g} outside (0, 1)")
    slope = np.gradient(vdiff, current)
    at_reference = float(np.interp(reference, current, slope))
    if not at_reference > 0:
        raise MeasureError(f"largest photocurrent: slope {at_reference:g} Ohm at "
                           f"{reference:g} A not positive")
    target = fraction * at_reference
    below = np.nonzero((current > reference) & (slope <= target))[0]
    if below.size == 0:
        raise MeasureError(f"largest photocurrent: slope stays above {target:.4g} Ohm up to "
                           f"{current[-1]:g} A")
    i = below[0]
    if current[i - 1] > reference:
        x0, y0 = current[i - 1], slope[i - 1]
    else:
        x0, y0 = reference, at_reference
    found = x0 + (current[i] - x0) * (y0 - target) / (y0 - slope[i])
    return float(found), at_reference


def limit_amplitude(amplitudes, thd_dbc, limit=-30.0):
    """Amplitude where THD first rises to limit, interpolated in dB against log amplitude."""
    amplitudes, thd_dbc = measure.checked_pair(amplitudes, thd_dbc, "limit amplitude")
    if amplitudes[0] <= 0 or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("limit amplitude: amplitudes not positive and increasing")
    reached = np.nonzero(thd_dbc >= limit)[0]
    if reached.size == 0:
        raise MeasureError(f"limit amplitude: THD stays below {limit:g} dBc up to "
                           f"{amplitudes[-1]:g}")
    i = reached[0]
    if i == 0:
        raise MeasureError(f"limit amplitude: THD {thd_dbc[0]:.4g} dBc already at or above "
                           f"{limit:g} dBc at the smallest amplitude {amplitudes[0]:g}")
    fraction = (limit - thd_dbc[i - 1]) / (thd_dbc[i] - thd_dbc[i - 1])
    log_a = np.log10(amplitudes[i - 1]) + fraction * np.log10(amplitudes[i] / amplitudes[i - 1])
    return float(10 ** log_a)


def dynamic_range_db(amplitude_pp, noise_rms):
    """rms of a sine of amplitude_pp peak to peak over the rms input noise, in dB."""
    if not (np.isfinite(amplitude_pp) and amplitude_pp > 0):
        raise MeasureError(f"dynamic range: amplitude {amplitude_pp:g} not positive")
    if not (np.isfinite(noise_rms) and noise_rms > 0):
        raise MeasureError(f"dynamic range: noise {noise_rms:g} not positive")
    return float(20 * np.log10(amplitude_pp / (2 * np.sqrt(2)) / noise_rms))


def noise_sigma(time, noisy, clean, instants):
    """Standard deviation of noisy - clean at instants, both on the same time scale."""
    time, noisy = measure.checked_times(time, noisy, "noise sigma")
    _, clean = measure.checked_times(time, clean, "noise sigma")
    instants = np.asarray(instants, dtype=float)
    if instants.size < 2:
        raise MeasureError("noise sigma: fewer than 2 instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("noise sigma: instants outside the record")
    return float(np.std(np.interp(instants, time, noisy - clean)))
