import numpy as np
import pytest

from autia import design, fit, measure
from autia.fit import FitError
from autia.measure import MeasureError

FREQ = np.logspace(6, 10, 401)
KNOWN = dict(zt=1600.0, f0=350e6, q=0.8)
RIN = 40.0


def params(**changes):
    base = fit.Parameters(zt=1600.0, f0=350e6, q=0.8, a3=0.1, vos=0.0, rin=RIN, in_psd=1e-22,
                          vcm=1.5)
    return base._replace(**changes)


# RESPONSE

def test_pole_pair_is_unity_low_and_q_at_f0():
    assert abs(fit.pole_pair(1.0, 350e6, 0.8)) == pytest.approx(1, abs=1e-9)
    assert abs(fit.pole_pair(350e6, 350e6, 0.8)) == pytest.approx(0.8)
    assert np.angle(fit.pole_pair(350e6, 350e6, 0.8), deg=True) == pytest.approx(-90)


def test_source_division_corner():
    corner = 1 / (2 * np.pi * design.C_PD * (design.R_PD + RIN))
    assert abs(fit.source_division(corner, RIN)) == pytest.approx(1 / np.sqrt(2))


def test_fit_returns_known_two_pole_response():
    h = fit.response(FREQ, rin=RIN, **KNOWN)
    zt, f0, q, error_db = fit.fit_response(FREQ, h, RIN)
    assert zt == pytest.approx(KNOWN["zt"], rel=1e-4)
    assert f0 == pytest.approx(KNOWN["f0"], rel=1e-4)
    assert q == pytest.approx(KNOWN["q"], rel=1e-4)
    assert error_db < 1e-3


def test_fit_tells_a_doubled_frequency():
    h = fit.response(FREQ, zt=1600.0, f0=700e6, q=0.8, rin=RIN)
    _, f0, _, _ = fit.fit_response(FREQ, h, RIN)
    assert f0 == pytest.approx(700e6, rel=1e-3)


def test_fit_of_a_poor_shape_returns_its_error():
    # a notch in the band: no pole pair fits it, and the fit says so instead of refusing
    h = 1500 * (1 - (FREQ / 400e6) ** 2) / (1 + 1j * FREQ / 300e6) ** 2
    _, _, _, error_db = fit.fit_response(FREQ, h, RIN)
    assert 0.1 < error_db < 1


@pytest.mark.parametrize("garble", ["nan", "short", "unsorted", "empty"])
def test_fit_refuses_garbled_response(garble):
    freq = FREQ.copy()
    h = fit.response(freq, rin=RIN, **KNOWN)
    if garble == "nan":
        h[100] = np.nan
    elif garble == "short":
        h = h[:-1]
    elif garble == "unsorted":
        freq = freq[::-1]
    else:
        freq, h = freq[:0], h[:0]
    with pytest.raises(MeasureError):
        fit.fit_response(freq, h, RIN)


def test_fit_refuses_bad_input_resistance():
    with pytest.raises(FitError):
        fit.fit_response(FREQ, fit.response(FREQ, rin=RIN, **KNOWN), 0.0)


def test_fit_refuses_too_few_points():
    freq = np.array([1e6, 1e7, 1e8, 1e9, 1e10])
    with pytest.raises(FitError):
        fit.fit_response(freq, fit.response(freq, rin=RIN, **KNOWN), RIN)


# NOISE

def test_noise_density_gives_back_its_integral():
    density = fit.noise_density(0.2e-6, rin=RIN, **KNOWN)
    freq = np.logspace(np.log10(design.NOISE_BAND[0]), np.log10(design.NOISE_BAND[1]), 4001)
    out = np.abs(KNOWN["zt"] * fit.pole_pair(freq, KNOWN["f0"], KNOWN["q"])) ** 2 * density
    rms = np.sqrt(np.trapezoid(out, freq)) / abs(fit.response(design.F_REF, rin=RIN, **KNOWN))
    assert rms == pytest.approx(0.2e-6, rel=1e-3)
    # roughly white over the band: rms squared over the band's width
    assert density == pytest.approx((0.2e-6) ** 2 / 399e6, rel=0.5)


def test_noise_density_scales_as_square():
    low = fit.noise_density(0.1e-6, rin=RIN, **KNOWN)
    high = fit.noise_density(0.2e-6, rin=RIN, **KNOWN)
    assert high / low == pytest.approx(4)


@pytest.mark.parametrize("value", [0.0, -1e-7, np.nan])
def test_noise_density_refuses_bad_input(value):
    with pytest.raises(FitError):
        fit.noise_density(value, rin=RIN, **KNOWN)


# DISTORTION

def test_compress_is_odd_and_flat_past_turning_point():
    x = np.linspace(-3, 3, 601)
    y = fit.compress(x, 0.25)
    assert np.allclose(y, -fit.compress(-x, 0.25))
    limit = 1 / np.sqrt(3 * 0.25)
    assert y[-1] == pytest.approx(2 * limit / 3)
    assert np.all(np.diff(y) >= -1e-12)
    assert fit.compress(0.1, 0.25) == pytest.approx(0.1 - 0.25e-3)


def test_model_thd_of_a_centred_cubic():
    # centred on iref, poles far away: only the third harmonic, a3 X^2 / 4 against the fundamental
    p = params(a3=0.2, f0=1e12)
    amplitude = 20e-6
    x = p.zt * amplitude
    expected = 20 * np.log10((p.a3 * x ** 2 / 4) / (1 - 3 * p.a3 * x ** 2 / 4))
    assert fit.model_thd(p.iref, amplitude, p) == pytest.approx(expected, abs=0.01)


def test_model_thd_grows_with_amplitude_and_a3():
    p = params()
    assert fit.model_thd(60e-6, 50e-6, p) < fit.model_thd(110e-6, 100e-6, p)
    assert fit.model_thd(60e-6, 50e-6, p) < fit.model_thd(60e-6, 50e-6, params(a3=0.4))


def test_fit_compression_returns_known_a3():
    p = params(a3=0.07)
    runs = [(dc, amplitude, fit.model_thd(dc, amplitude, p)) for dc, amplitude in design.THD_RUNS]
    assert fit.fit_compression(runs, params(a3=0.0)) == pytest.approx(0.07, rel=1e-3)
    # the order of the runs does not matter
    assert fit.fit_compression(runs[::-1], params(a3=0.0)) == pytest.approx(0.07, rel=1e-3)


@pytest.mark.parametrize("runs", [
    [(60e-6, 50e-6, -60.0)],
    [(60e-6, 50e-6, -60.0), (60e-6, 50e-6, -61.0)],
    [(60e-6, 50e-6, -60.0), (110e-6, 100e-6, np.nan)],
    [(60e-6, 50e-6, -60.0), (110e-6, 100e-6, 3.0)],
])
def test_fit_compression_refuses_bad_runs(runs):
    with pytest.raises(FitError):
        fit.fit_compression(runs, params())


# AGREEMENT

def test_bandwidth_error_known_answer_both_orders():
    assert fit.bandwidth_error(330e6, 300e6) == pytest.approx(10)
    assert fit.bandwidth_error(270e6, 300e6) == pytest.approx(10)
    assert fit.bandwidth_error(300e6, 270e6) == pytest.approx(11.111, rel=1e-4)
    assert fit.bandwidth_error(600e6, 300e6) == pytest.approx(100)


@pytest.mark.parametrize("pair", [(0.0, 300e6), (300e6, 0.0), (-300e6, 300e6), (np.nan, 1.0)])
def test_bandwidth_error_refuses_bad_input(pair):
    with pytest.raises(FitError):
        fit.bandwidth_error(*pair)


def test_model_bandwidth_matches_response():
    h = fit.response(FREQ, rin=RIN, **KNOWN)
    _, f3db = measure.bandwidth(FREQ, h)
    assert 250e6 < f3db < 450e6


def test_card_names_every_parameter():
    card = params().card()
    assert card.startswith(".model autia_fit autia ")
    for name in fit.Parameters._fields:
        assert f" {name}=" in card


# FIRST ORDER

def test_first_order_recovers_a_known_settling():
    time = np.linspace(0, 20e-6, 2001)
    x = 0.004 + (0.02 - 0.004) * np.exp(-time / 1.5e-6)
    tau, final = fit.first_order(time, x, 0.0)
    assert tau == pytest.approx(1.5e-6, rel=1e-3)
    assert final == pytest.approx(0.004, abs=1e-6)


@pytest.mark.parametrize("garble", ["ramp", "unsettled", "nan"])
def test_first_order_refuses_a_garbled_record(garble):
    time = np.linspace(0, 20e-6, 2001)
    x = 0.02 * np.exp(-time / 1.5e-6)
    if garble == "ramp":
        x = 0.02 - 1e3 * time
    elif garble == "unsettled":
        x = 0.02 * np.exp(-time / 40e-6)
    else:
        x[100] = np.nan
    with pytest.raises((fit.FitError, measure.MeasureError)):
        fit.first_order(time, x, 0.0)
