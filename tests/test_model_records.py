import json
import math

import numpy as np
import pytest

from autia import design, fit, prbs, records
from autia import record_measures as measures
from autia.measure import MeasureError
from conftest import DELAY, PERIOD, START, WIDTH, synthetic_eye

# tt fit of the model bench, typed in
TT = fit.Parameters(zt=1556.85, f0=343.286e6, q=0.80910, a3=0.060471, vos=-0.547e-3, rin=38.151,
                    in_psd=1.12134e-22, vcm=1.5910)


# NOISE


def test_noise_variance_known():
    assert measures.noise_variance(1e-22, 100e-12) == pytest.approx(5e-13, rel=1e-12)


def test_noise_samples_density():
    step, density = 100e-12, 1e-22
    samples = measures.noise_samples(density, step, 2 ** 16, seed=3)
    assert np.array_equal(samples, measures.noise_samples(density, step, 2 ** 16, seed=3))
    assert not np.array_equal(samples, measures.noise_samples(density, step, 2 ** 16, seed=4))
    assert np.var(samples) == pytest.approx(density / (2 * step), rel=0.02)
    # one-sided periodogram below a tenth of the sample rate: the density asked for
    spectrum = 2 * np.abs(np.fft.rfft(samples)) ** 2 * step / samples.size
    low = spectrum[1:samples.size // 20]
    assert np.mean(low) == pytest.approx(density, rel=0.05)


@pytest.mark.parametrize("density, step, count", [(-1e-22, 1e-10, 10), (np.nan, 1e-10, 10),
                                                  (1e-22, 0.0, 10), (1e-22, 1e-10, 1)])
def test_noise_samples_garbled(density, step, count):
    with pytest.raises(MeasureError):
        measures.noise_samples(density, step, count, seed=1)


def one_pole_share(step, corner):
    u = 2 * np.pi * step * corner
    return 2 * (u - 1 + np.exp(-u)) / u ** 2


@pytest.mark.parametrize("step", [50e-12, 200e-12, 1e-9])
def test_interpolation_share_one_pole(step):
    corner = 300e6
    freq = np.logspace(3, np.log10(1e4 * corner), 40001)
    power = 1 / (1 + (freq / corner) ** 2)
    assert measures.interpolation_share(freq, power, step) == pytest.approx(
        one_pole_share(step, corner), rel=2e-3)


def test_noise_step_largest_that_keeps_share():
    corner = 300e6
    freq = np.logspace(3, np.log10(1e4 * corner), 40001)
    power = 1 / (1 + (freq / corner) ** 2)
    step = measures.noise_step(freq, power, 4e-9, 0.95)
    count = round(4e-9 / step)
    assert step == pytest.approx(4e-9 / count)
    assert one_pole_share(step, corner) >= 0.95 > one_pole_share(4e-9 / (count - 1), corner)


def test_interpolation_share_garbled():
    freq = np.logspace(6, 9, 10)
    with pytest.raises(MeasureError):
        measures.interpolation_share(freq, -np.ones(10), 1e-10)
    with pytest.raises(MeasureError):
        measures.interpolation_share(freq[::-1], np.ones(10), 1e-10)
    with pytest.raises(MeasureError):
        measures.interpolation_share(freq, np.ones(10), 0.0)


def test_input_noise_flat_and_round_trip():
    flat = TT._replace(f0=1e13, q=0.7, rin=10.0)
    assert measures.input_noise(flat) == pytest.approx(math.sqrt(TT.in_psd * 399e6), rel=1e-3)
    density = fit.noise_density(0.3e-6, TT.zt, TT.f0, TT.q, TT.rin)
    assert measures.input_noise(TT._replace(in_psd=density)) == pytest.approx(0.3e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        measures.input_noise(TT._replace(in_psd=0.0))


def test_noise_sigma_known():
    time = np.linspace(0, 1e-6, 10001)
    clean = np.sign(np.sin(2 * np.pi * 3e6 * time))
    noisy = clean + 1e-3 * np.sin(2 * np.pi * 10e6 * time)
    instants = np.arange(1000) * 1e-9 + 0.25e-9
    assert measures.noise_sigma(time, noisy, clean, instants) == pytest.approx(
        1e-3 / math.sqrt(2), rel=1e-3)
    with pytest.raises(MeasureError):
        measures.noise_sigma(time, noisy, clean, instants + 1e-6)


# Q AND BIT-ERROR RATIO


def test_q_factor_known_and_unequal():
    assert measures.q_factor(0.030, 1e-3, -0.030, 2e-3) == pytest.approx(20)
    assert measures.q_factor(0.030, 2e-3, -0.030, 1e-3) == pytest.approx(20)
    assert measures.q_factor(0.040, 1e-3, -0.020, 1e-3) == pytest.approx(30)
    assert measures.q_factor(-0.030, 1e-3, 0.030, 2e-3) == pytest.approx(-20)
    assert measures.q_factor(0.03, 0.0, -0.03, 0.0) == math.inf


def test_q_factor_garbled():
    for values in [(np.nan, 1e-3, 0, 1e-3), (0.03, -1e-3, 0, 1e-3), (0.0, 0.0, 0.0, 0.0)]:
        with pytest.raises(MeasureError):
            measures.q_factor(*values)


def test_ber_from_q():
    assert measures.ber_from_q(0.0) == pytest.approx(0.5)
    assert measures.ber_from_q(6.0) == pytest.approx(9.8659e-10, rel=1e-4)
    assert measures.ber_from_q(7.034) == pytest.approx(1.0e-12, rel=1e-2)
    assert measures.ber_from_q(-6.0) == pytest.approx(1 - 9.8659e-10)
    with pytest.raises(MeasureError):
        measures.ber_from_q(np.nan)


# LONG-EYE STATISTICS


def eye_levels(one_mean, zero_mean, spread):
    """Per-bit levels of PRBS7: each level alternates by +-spread about its mean."""
    bits = np.array(prbs.prbs7() * 2, dtype=bool)
    wobble = spread * np.where(np.arange(bits.size) % 2, 1.0, -1.0)
    values = np.where(bits, one_mean, zero_mean) + wobble
    return bits, values


def test_levels_known():
    bits, values = eye_levels(0.050, -0.032, 0.002)
    time, v = synthetic_eye(values)
    result = measures.levels(time, v, bits, START, PERIOD, DELAY + WIDTH)
    ones = values[bits]
    assert result.ones == ones.size and result.zeros == bits.size - ones.size
    assert result.mean_one == pytest.approx(np.mean(ones), abs=1e-9)
    assert result.sigma_one == pytest.approx(np.std(ones), rel=1e-6)
    assert result.mean_zero == pytest.approx(np.mean(values[~bits]), abs=1e-9)
    assert result.margin == pytest.approx(0.030, abs=1e-9)
    assert result.bit_errors == 0
    assert result.q == pytest.approx((result.mean_one - result.mean_zero)
                                     / (result.sigma_one + result.sigma_zero))
    assert result.ber == pytest.approx(measures.ber_from_q(result.q))


@pytest.mark.parametrize("one, zero, margin", [(0.050, -0.020, 0.020), (0.020, -0.050, 0.020)])
def test_levels_margin_takes_nearer_level(one, zero, margin):
    bits, values = eye_levels(one, zero, 0.0)
    time, v = synthetic_eye(values)
    result = measures.levels(time, v, bits, START, PERIOD, DELAY + WIDTH)
    assert result.margin == pytest.approx(margin, abs=1e-9)


def test_levels_swapped_sign():
    bits, values = eye_levels(0.050, -0.032, 0.002)
    time, v = synthetic_eye(values)
    result = measures.levels(time, -v, bits, START, PERIOD, DELAY + WIDTH)
    assert result.margin == pytest.approx(-0.052, abs=1e-9)
    assert result.bit_errors == bits.size
    assert result.q < 0 and result.ber > 0.5


def test_long_eye_best_delay():
    bits, values = eye_levels(0.050, -0.032, 0.002)
    time, v = synthetic_eye(values)
    result = measures.long_eye(time, v, bits, START, PERIOD, design.LATENCY_MAX,
                               design.EYE_STEP)
    # flat from the transition's end to the next one's start
    assert DELAY + WIDTH / 2 <= result.delay <= PERIOD + DELAY - WIDTH / 2
    assert result.margin == pytest.approx(0.030, abs=1e-9)
    fixed = measures.long_eye(time, v, bits, START, PERIOD, design.LATENCY_MAX,
                              design.EYE_STEP, delay=2e-9)
    assert fixed.delay == 2e-9 and fixed.margin == pytest.approx(0.030, abs=1e-9)


def test_long_eye_short_record_fails():
    bits, values = eye_levels(0.050, -0.032, 0.002)
    time, v = synthetic_eye(values)
    keep = time < START + bits.size * PERIOD
    with pytest.raises(MeasureError, match="every bit"):
        measures.long_eye(time[keep], v[keep], bits, START, PERIOD, design.LATENCY_MAX,
                          design.EYE_STEP)
    with pytest.raises(MeasureError, match="delay"):
        measures.long_eye(time, v, bits, START, PERIOD, design.LATENCY_MAX, design.EYE_STEP,
                          delay=-1e-9)


def test_levels_one_level_only_fails():
    bits = np.ones(50, dtype=bool)
    time, v = synthetic_eye(np.full(50, 0.03))
    with pytest.raises(MeasureError, match="two of each"):
        measures.levels(time, v, bits, START, PERIOD, DELAY + WIDTH)


# LARGEST PHOTOCURRENT


def tanh_sweep(limit=600e-6, zt=1500.0):
    current = np.arange(0, 2e-3 + 1e-9, 2e-6)
    return current, zt * limit * np.tanh((current - 20e-6) / limit)


def test_largest_photocurrent_tanh():
    limit = 600e-6
    current, vdiff = tanh_sweep(limit)
    found, slope = measures.largest_photocurrent(current, vdiff, 20e-6, 0.5)
    # sech^2 falls to half its value at 20 uA, where it is 1
    assert slope == pytest.approx(1500, rel=1e-4)
    assert found == pytest.approx(20e-6 + limit * np.arccosh(np.sqrt(2)), rel=2e-3)


@pytest.mark.parametrize("first, second", [(400e-6, 900e-6), (900e-6, 400e-6)])
def test_largest_photocurrent_takes_first_knee(first, second):
    current = np.arange(0, 2e-3 + 1e-9, 2e-6)
    # the slope dips to a quarter around first, recovers, and falls for good at second
    dip = np.exp(-((current - first) / 30e-6) ** 2) * 0.75
    fall = 1 / (1 + np.exp((current - second) / 20e-6))
    slope = 1500 * (1 - dip) * fall
    vdiff = np.concatenate(([0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(current))))
    found, _ = measures.largest_photocurrent(current, vdiff, 20e-6, 0.5)
    assert found == pytest.approx(min(first, second), rel=0.1)


def test_largest_photocurrent_garbled():
    current, vdiff = tanh_sweep()
    with pytest.raises(MeasureError, match="not positive"):
        measures.largest_photocurrent(current, -vdiff)
    with pytest.raises(MeasureError, match="stays above"):
        measures.largest_photocurrent(current, 1500 * current)
    with pytest.raises(MeasureError, match="outside"):
        measures.largest_photocurrent(current[20:], vdiff[20:])
    with pytest.raises(MeasureError, match="increasing"):
        measures.largest_photocurrent(current[::-1], vdiff[::-1])
    with pytest.raises(MeasureError):
        measures.largest_photocurrent(current, vdiff[:-1])


# THD AGAINST AMPLITUDE AND DYNAMIC RANGE


def test_limit_amplitude_known():
    amplitudes = np.logspace(-5, -3, 11)
    thd = -50 + 40 * np.log10(amplitudes / 1e-4)
    assert measures.limit_amplitude(amplitudes, thd, -30) == pytest.approx(
        1e-4 * 10 ** 0.5, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_limit_amplitude_first_crossing(order):
    amplitudes = np.array([10, 20, 40, 80, 160, 320]) * 1e-6
    # crosses, dips back and crosses again; the first crossing counts wherever it lies
    shapes = [[-60, -28, -35, -20, -10, -5], [-60, -50, -40, -35, -28, -40]]
    thd = np.array(shapes[order], dtype=float)
    expected = [10 ** (np.log10(10e-6) + (30 / 32) * np.log10(2)),
                10 ** (np.log10(80e-6) + (5 / 7) * np.log10(2))][order]
    assert measures.limit_amplitude(amplitudes, thd, -30) == pytest.approx(expected, rel=1e-9)


def test_limit_amplitude_garbled():
    amplitudes = np.array([10, 20, 40]) * 1e-6
    with pytest.raises(MeasureError, match="stays below"):
        measures.limit_amplitude(amplitudes, [-60, -50, -40])
    with pytest.raises(MeasureError, match="smallest amplitude"):
        measures.limit_amplitude(amplitudes, [-20, -10, -5])
    with pytest.raises(MeasureError, match="increasing"):
        measures.limit_amplitude(amplitudes[::-1], [-60, -50, -20])
    with pytest.raises(MeasureError):
        measures.limit_amplitude(amplitudes, [-60, np.nan, -20])


def test_dynamic_range_known():
    # a 2.828 mA pp sine is 1 mA rms: 60 dB over 1 uA rms
    assert measures.dynamic_range_db(2 * math.sqrt(2) * 1e-3, 1e-6) == pytest.approx(60)
    assert measures.dynamic_range_db(1e-3, 2e-6) < measures.dynamic_range_db(1e-3, 1e-6)
    for amplitude, noise in [(0.0, 1e-6), (1e-3, 0.0), (np.nan, 1e-6), (1e-3, -1e-6)]:
        with pytest.raises(MeasureError):
            measures.dynamic_range_db(amplitude, noise)


# RECORD INPUTS AND OUTPUTS


def write_fit(folder, corner="tt", **changes):
    record = {"corner": corner, "parameters": TT._asdict(),
              "transistors": {"bw_mhz": 368.8, "thd": [[60e-6, 50e-6, -64.9],
                                                       [110e-6, 100e-6, -55.9]]}}
    record.update(changes)
    path = folder / "fit.json"
    path.write_text(json.dumps(record))
    return path


def test_read_fit(tmp_path):
    params, transistors = records.read_fit(write_fit(tmp_path), "tt")
    assert params == TT and transistors["thd"][1][2] == -55.9


@pytest.mark.parametrize("change", [
    {"corner": "ff_cold"},
    {"parameters": {key: value for key, value in TT._asdict().items() if key != "a3"}},
    {"parameters": dict(TT._asdict(), zt=float("nan"))},
    {"parameters": dict(TT._asdict(), zt="1.5k")},
    {"transistors": {"thd": [[60e-6, 50e-6]]}},
    {"transistors": {"thd": [[60e-6, 50e-6, -64.9], [110e-6, "100u", -55.9]]}},
])
def test_read_fit_garbled(tmp_path, change):
    with pytest.raises(records.RecordError):
        records.read_fit(write_fit(tmp_path, **change), "tt")


def test_read_fit_not_json(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"corner": "tt", "param')
    with pytest.raises(records.RecordError, match="not JSON"):
        records.read_fit(path, "tt")


def test_missing_corner_is_written_down(tmp_path):
    result = records.record_corner(tmp_path, "tt")
    assert result["failures"] and "missing" in result["failures"][0][1]
    text = records.markdown([result], "RUN", ["tt"], 1.0)
    assert "tt, inputs: failed" in text and "Every record above ran" not in text
    assert records.csv_text([result]).splitlines() == [records.CSV_FIRST, records.CSV_HEAD]


def test_markdown_from_template():
    result = {"corner": "tt", "failures": [], "not_run": [], "params": TT,
              "transistors": {"bw_mhz": 369.25}, "in_rms": 0.2e-6, "eyes": {},
              "sweep": {"slope": 1490.25, "current": 587e-6, "bias": 10.1e-6},
              "thd_curve": [(10e-6, -100.0), (577e-6, -31.0)], "limit_pp": 577e-6,
              "limit_reached": False, "range_db": 62.125}
    text = records.markdown([result], "RUN", ["tt"], 12.0)
    first = text.splitlines()[0]
    assert first.startswith(f'<!-- generated by {records.COMMAND} build/records doc "RUN" tt ')
    assert "from doc/templates/model_records.md" in first
    assert "| tt | 1490.2 | 587.0 | 10.10 |" in text
    assert "| tt | 577 (top of the sweep) | -31 | 0.2 | at least 62.1 |" in text
    assert records.ALL_RAN in text and "$" not in text


def test_markdown_template_unfilled_fails(tmp_path, monkeypatch):
    path = tmp_path / "model_records.md"
    path.write_text(records.TEMPLATE.read_text() + "\n$sweep_points\n")
    monkeypatch.setattr(records, "TEMPLATE", path)
    with pytest.raises(records.RecordError, match=r"no value for \$sweep_points"):
        records.markdown([], "RUN", ["tt"], 1.0)


def test_markdown_template_unused_value_fails(tmp_path, monkeypatch):
    path = tmp_path / "model_records.md"
    path.write_text(records.TEMPLATE.read_text().replace("$thd_settle", "400"))
    monkeypatch.setattr(records, "TEMPLATE", path)
    with pytest.raises(records.RecordError, match="no placeholder for thd_settle"):
        records.markdown([], "RUN", ["tt"], 1.0)


def test_unfilled_template_fails_before_the_records(tmp_path, monkeypatch, capsys):
    path = tmp_path / "model_records.md"
    path.write_text(records.TEMPLATE.read_text() + "\n$sweep_points\n")
    monkeypatch.setattr(records, "TEMPLATE", path)
    monkeypatch.setattr(records, "OSDI", path)
    monkeypatch.setattr(records, "guarded", lambda root, corner: pytest.fail("records ran"))
    assert records.main([str(tmp_path), str(tmp_path / "doc"), "RUN", "tt"]) == 1
    assert "no value for $sweep_points" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_csv_format():
    result = {"corner": "ff_cold", "thd_curve": [(10e-6, -90.0), (200e-6, -57.61)]}
    lines = records.csv_text([result]).splitlines()
    assert lines[0] == ("# generated by python3 -m autia.records from make model-records; "
                        "model fitted per corner, see doc/model_records.md")
    assert lines[1] == "corner,dc_ua,amplitude_ua_pp,thd_dbc"
    assert lines[2:] == ["ff_cold,15,10,-90.000", "ff_cold,110,200,-57.610"]


def test_amplitude_grid():
    grid = records.amplitude_grid(1e-3)
    assert grid[0] == pytest.approx(10e-6) and grid[-1] == pytest.approx(1e-3)
    assert len(grid) == 21 and grid[10] == pytest.approx(100e-6)
    assert all(b > a for a, b in zip(grid, grid[1:]))
    with pytest.raises(records.RecordError):
        records.amplitude_grid(10e-6)


def test_thd_deck_tones():
    deck = records.thd_deck(TT, [(60e-6, 100e-6), (210e-6, 400e-6)])
    assert "Ipd1 pd1 0 sin(6e-05 5e-05 1e+07)" in deck
    assert "Ipd2 pd2 0 sin(0.00021 0.0002 1e+07)" in deck
    assert "write thd.raw vd1 vd2" in deck


@pytest.mark.parametrize("order", [0, 1])
def test_dynamic_range_of_a_curve(order):
    curves = [[(10e-6, -80.0), (100e-6, -40.0), (1e-3, -20.0)],
              [(10e-6, -80.0), (100e-6, -50.0), (1e-3, -35.0)]]
    result = {"thd_curve": curves[order], "in_rms": 0.2e-6}
    records.dynamic_range(result)
    limit = [100e-6 * 10 ** 0.5, 1e-3][order]
    assert result["limit_reached"] == (order == 0)
    assert result["limit_pp"] == pytest.approx(limit, rel=1e-9)
    assert result["range_db"] == pytest.approx(
        20 * np.log10(limit / (2 * np.sqrt(2)) / 0.2e-6), rel=1e-9)


def test_dynamic_range_above_limit_from_the_start_fails():
    with pytest.raises(MeasureError, match="smallest amplitude"):
        records.dynamic_range({"thd_curve": [(10e-6, -20.0), (1e-3, -10.0)], "in_rms": 0.2e-6})


# ONE SHORT MODEL-ONLY RUN
# It runs the compiled model (make model) in ngspice; a missing model fails.


def test_short_eye_in_ngspice(tmp_path):
    assert records.OSDI.is_file(), f"{records.OSDI} missing"
    result = records.long_eye(TT, "prbs7", prbs.prbs7(), tmp_path / "eye", tmp_path / "init")
    clean, noisy = result["clean"], result["noisy"]
    assert clean.bit_errors == 0 and noisy.bit_errors == 0
    # +-20 uA through the transimpedance, less ISI and the offset
    assert 0.025 < clean.margin < TT.zt * 20e-6
    assert clean.mean_one == pytest.approx(TT.zt * 20e-6 + TT.vos, rel=0.05)
    assert noisy.delay == clean.delay and noisy.margin < clean.margin
    assert result["sigma_measured"] == pytest.approx(result["sigma_expected"], rel=0.2)
