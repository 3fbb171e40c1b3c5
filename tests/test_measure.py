import numpy as np
import pytest

from autia import design, measure, prbs
from autia.measure import BiasError, MeasureError, NotSettledError
from conftest import (
    DELAY, LEVEL, PERIOD, START, rl_parallel_c, second_order_step, synthetic_eye, tone, two_pole,
    two_pole_f3db, two_pole_loss_db, two_pole_peaking_db,
)

FREQ = np.logspace(6, 10, 801)  # 200 points a decade, as an AC sweep


# BANDWIDTH AND PEAKING


def test_bandwidth_one_pole():
    pole = 300e6
    h = 1000 / (1 + 1j * FREQ / pole)
    zt, f3db = measure.bandwidth(FREQ, h, 10e6)
    ratio = design.F_REF / pole
    assert zt == pytest.approx(60 - 10 * np.log10(1 + ratio**2), abs=1e-6)
    assert f3db == pytest.approx(pole * np.sqrt(1 + 2 * ratio**2), rel=1e-3)
    assert measure.peaking(FREQ, h, 10e6) == 0


@pytest.mark.parametrize("q", [0.5, 0.9, 1.2, 2.0])
def test_bandwidth_two_pole(q):
    f0 = 400e6
    h = two_pole(FREQ, f0, q, gain=1500)
    zt, f3db = measure.bandwidth(FREQ, h, design.F_REF)
    loss = two_pole_loss_db(f0, q, design.F_REF)
    assert zt == pytest.approx(20 * np.log10(1500) - loss, abs=1e-6)
    assert f3db == pytest.approx(two_pole_f3db(f0, q, design.F_REF), rel=0.01)


@pytest.mark.parametrize("q", [0.9, 1.2, 2.0])
def test_peaking_two_pole(q):
    f0 = 400e6
    h = two_pole(FREQ, f0, q)
    assert measure.peaking(FREQ, h, design.F_REF) == pytest.approx(
        two_pole_peaking_db(f0, q, design.F_REF), rel=0.01)


def test_peaking_flat_and_falling():
    assert measure.peaking(FREQ, two_pole(FREQ, 400e6, 0.5)) == 0
    assert measure.peaking(FREQ, two_pole(FREQ, 400e6, 1 / np.sqrt(2))) == pytest.approx(
        0, abs=1e-3)


def test_bandwidth_never_falls():
    with pytest.raises(MeasureError, match="never falls"):
        measure.bandwidth(FREQ, 1 / (1 + 1j * FREQ / 1e12))


def test_bandwidth_reference_outside():
    with pytest.raises(MeasureError, match="outside"):
        measure.bandwidth(FREQ[FREQ > 20e6], two_pole(FREQ[FREQ > 20e6], 400e6, 0.7))


# INPUT IMPEDANCE


def test_input_impedance_inductive():
    from scipy.optimize import minimize_scalar

    parts = 50.0, 40e-9, 1e-12
    freq = np.logspace(6.03, 10, 600)
    z = rl_parallel_c(freq, *parts)
    resistance, phase_max = measure.input_impedance(freq, z, design.F_REF)
    assert resistance == pytest.approx(rl_parallel_c(design.F_REF, *parts).real, rel=1e-4)
    assert 49 < resistance < 51

    def phase(log_f):
        return -np.degrees(np.angle(rl_parallel_c(10**log_f, *parts)))

    best = minimize_scalar(phase, bounds=(6, 9.5), method="bounded",
                           options={"xatol": 1e-8})
    assert phase_max == pytest.approx(-best.fun, rel=1e-3)
    assert phase_max > 30


def test_input_impedance_capacitive():
    freq = np.logspace(6, 10, 400)
    z = rl_parallel_c(freq, 50.0, 0.0, 1e-12)
    _, phase_max = measure.input_impedance(freq, z)
    assert phase_max == pytest.approx(np.degrees(np.angle(z[0])))
    assert phase_max < 0


def test_input_impedance_first_region_only():
    freq = np.logspace(6, 10, 401)
    phase = np.interp(np.log10(freq), [6, 7, 8, 9, 10], [2, 10, -5, 30, 30])
    z = 50 * np.exp(1j * np.radians(phase))
    _, phase_max = measure.input_impedance(freq, z)
    assert phase_max == pytest.approx(10, abs=1e-9)


# STEP RESPONSE


TIME = np.linspace(0, 400e-9, 40001)


@pytest.mark.parametrize("zeta", [0.2, 0.45, 0.7])
@pytest.mark.parametrize("initial, final", [(5e-6, 25e-6), (25e-6, 5e-6), (-2e-6, -30e-6)])
def test_overshoot_second_order(zeta, initial, final):
    current = second_order_step(TIME, 100e-9, zeta, 100e6, initial, final)
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    assert measure.overshoot(TIME, current, 100e-9) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.0, 0.0)])
def test_overshoot_overdamped(initial, final):
    current = second_order_step(TIME, 100e-9, 1.5, 20e6, initial, final)
    assert measure.overshoot(TIME, current, 100e-9) <= 0


def test_overshoot_undershoot_only():
    current = np.where(TIME < 100e-9, 0.0, 1.0 - 0.3 * np.exp(-(TIME - 100e-9) / 20e-9))
    assert measure.overshoot(TIME, current, 100e-9) <= 0


def test_overshoot_no_step():
    with pytest.raises(MeasureError, match="too small"):
        measure.overshoot(TIME, np.full(TIME.size, 1e-5), 100e-9)


# NOISE


def test_noise_flat():
    freq = np.logspace(5, 9, 81)
    density = 3e-9
    rms = measure.noise_integral(freq, np.full(freq.size, density), 1e6, 400e6)
    assert rms == pytest.approx(np.sqrt(density**2 * (400e6 - 1e6)), rel=1e-12)


def test_noise_rising_power():
    freq = np.logspace(5, 9, 81)
    slope = 1e-25
    rms = measure.noise_integral(freq, np.sqrt(slope * freq), 1e6, 400e6)
    assert rms == pytest.approx(np.sqrt(slope * (400e6**2 - 1e6**2) / 2), rel=1e-12)


def test_noise_band_outside():
    freq = np.logspace(6, 8, 41)
    with pytest.raises(MeasureError, match="outside"):
        measure.noise_integral(freq, np.ones(freq.size), 1e6, 400e6)


# DISTORTION


def jittered_time(stop, step, seed):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step * 1.2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


@pytest.mark.parametrize("stop", [1.0e-6, 1.037e-6, 0.5234e-6])
def test_thd_second_harmonic(stop):
    time = jittered_time(stop, 0.05e-9, 1)
    a2 = 0.05 * 10 ** (-30 / 20)
    wave = tone(time, {1: (0.05, 0.3), 2: (a2, 1.1), 10: (0.005, 0.0)})
    value = measure.thd(time, wave, 10e6, n_harm=9, settle=300e-9)
    assert value == pytest.approx(-30, abs=0.1)


def test_thd_second_and_third():
    time = jittered_time(1.0613e-6, 0.05e-9, 2)
    each = 0.05 * np.sqrt(10 ** (-45 / 10) / 2)
    wave = tone(time, {1: (0.05, 0.0), 2: (each, 0.5), 3: (each, 2.0)})
    assert measure.thd(time, wave, 10e6, settle=300e-9) == pytest.approx(-45, abs=0.1)


def test_thd_too_short():
    time = np.linspace(0, 480e-9, 4801)
    with pytest.raises(MeasureError, match="whole periods"):
        measure.thd(time, np.sin(2 * np.pi * 10e6 * time), 10e6, settle=300e-9)


# EYE


BITS = np.array(prbs.pattern())
ISOLATED_ONES = np.array([
    k for k in range(1, BITS.size - 1) if BITS[k] and not BITS[k - 1] and not BITS[k + 1]
])


def test_eye_clean():
    time, v = synthetic_eye(np.where(BITS, LEVEL, -LEVEL))
    result = measure.eye(time, v, BITS, START, PERIOD)
    assert result.margin == pytest.approx(LEVEL, rel=1e-9)
    assert result.bit_errors == 0
    # earliest delay past the transition, on the 40 ps grid
    assert result.delay == pytest.approx(1.12e-9, abs=1e-15)


def test_eye_shrunk_level():
    levels = np.where(BITS, LEVEL, -LEVEL)
    levels[ISOLATED_ONES] = 0.1 * LEVEL
    time, v = synthetic_eye(levels)
    result = measure.eye(time, v, BITS, START, PERIOD)
    assert result.margin == pytest.approx(0.1 * LEVEL, rel=1e-9)
    assert result.bit_errors == 0


def test_eye_lost_bits():
    levels = np.where(BITS, LEVEL, -LEVEL)
    levels[ISOLATED_ONES] = -0.1 * LEVEL
    time, v = synthetic_eye(levels)
    result = measure.eye(time, v, BITS, START, PERIOD)
    assert ISOLATED_ONES.size > 30
    assert result.margin == pytest.approx(-0.1 * LEVEL, rel=1e-9)
    assert result.bit_errors == ISOLATED_ONES.size


def test_eye_noise():
    time, v = synthetic_eye(np.where(BITS, LEVEL, -LEVEL))
    noisy = v + np.random.default_rng(7).normal(0, 0.6 * LEVEL, v.size)
    result = measure.eye(time, noisy, BITS, START, PERIOD)
    instants = START + np.arange(BITS.size) * PERIOD + result.delay
    signed = np.where(BITS, 1, -1) * np.interp(instants, time, noisy)
    assert result.margin < 0
    assert 0 < result.bit_errors < BITS.size / 4
    assert result.bit_errors == np.count_nonzero(signed <= 0)


def test_eye_wrong_sign():
    time, v = synthetic_eye(np.where(BITS, LEVEL, -LEVEL))
    centre = DELAY + PERIOD / 2
    fixed = measure.eye(time, -v, BITS, START + centre, PERIOD, latency_max=0.0)
    assert fixed.bit_errors == BITS.size
    assert fixed.margin == pytest.approx(-LEVEL, rel=1e-9)
    searched = measure.eye(time, -v, BITS, START, PERIOD)
    assert searched.margin == pytest.approx(-LEVEL, rel=1e-9)
    assert searched.bit_errors > BITS.size / 3


def test_eye_outside_record():
    time, v = synthetic_eye(np.where(BITS, LEVEL, -LEVEL))
    with pytest.raises(MeasureError, match="no sampling instant"):
        measure.eye(time, v, BITS, time[-1] + 1e-9, PERIOD)


# CORNERS


def test_worst_both_orders():
    rising = {"tt": 3.0, "ss_hot": -1.5, "ff_cold": 7.25}
    falling = dict(reversed(list(rising.items())))
    for values in (rising, falling):
        assert measure.worst(values, "min") == ("ss_hot", -1.5)
        assert measure.worst(values, "max") == ("ff_cold", 7.25)
        assert measure.worst(values) == ("ss_hot", -1.5)


def test_worst_bad_input():
    with pytest.raises(ValueError):
        measure.worst({"tt": 1.0}, "largest")
    with pytest.raises(MeasureError):
        measure.worst({})
    with pytest.raises(MeasureError):
        measure.worst({"tt": float("nan"), "ss_hot": 1.0})


# STEADY AND SETTLING


def test_steady_time_weighted():
    time = np.concatenate([np.linspace(0, 0.95, 2000), [0.96, 1.0]])
    assert measure.steady(time, time) == pytest.approx(0.95, rel=1e-12)
    step = np.where(time < 0.96, 0.0, 3.0)
    # 0 .. 3 ramp over 0.95 .. 0.96, then 3
    assert measure.steady(time, step) == pytest.approx((0.015 + 0.12) / 0.1, rel=1e-12)


def test_settle_time_exponential():
    tau = 0.4e-6
    time = np.linspace(0, 20e-6, 20001)
    current = np.where(time < 1e-6, 0.0, 10e-6 * (1 - np.exp(-(time - 1e-6) / tau)))
    assert measure.settle_time(time, current, 1e-6, 0.02) == pytest.approx(
        tau * np.log(50), rel=0.01)


def test_settle_time_already_settled():
    time = np.linspace(0, 10e-6, 1001)
    assert measure.settle_time(time, 1e-5 + 1e-8 * np.sin(time * 1e6), 1e-6) == 0


def test_settle_time_never():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(NotSettledError, match="never settles"):
        measure.settle_time(time, 1e-5 + time, 1e-6)


def test_reach_time_ramp():
    time = np.linspace(0, 150e-6, 1501)
    supply = 3.3 * np.minimum(time / 100e-6, 1)
    assert measure.reach_time(time, supply, 0.9) == pytest.approx(90e-6, rel=1e-9)
    assert measure.reach_time(time, supply, 0.45) == pytest.approx(45e-6, rel=1e-9)


def test_reach_time_held():
    time = np.linspace(2e-6, 30e-6, 101)
    assert measure.reach_time(time, np.full(time.size, 3.6), 0.9) == 2e-6


@pytest.mark.parametrize("supply", [np.zeros(11), -np.linspace(0, 3.3, 11)])
def test_reach_time_no_supply(supply):
    with pytest.raises(MeasureError, match="not positive"):
        measure.reach_time(np.linspace(0, 1e-6, 11), supply, 0.9)


# BIAS WINDOW

@pytest.mark.parametrize("current", [7.6e-6, 10e-6, 13.4e-6])
def test_bias_inside(current):
    assert measure.bias_check(current) == current


@pytest.mark.parametrize("current", [7.4e-6, 13.6e-6, 5e-6, 20e-6, -10e-6, float("nan")])
def test_bias_outside(current):
    with pytest.raises(BiasError):
        measure.bias_check(current)
