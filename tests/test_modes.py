import numpy as np
import pytest

from autia import design, fit, measure, model, post, prbs, rawfile
from conftest import write_raw
from test_model import OSDI, PARAMS, quiet_init  # noqa: F401 (fixture)
from test_post import assert_failed, bias, run

EDGE_AT = 0.5e-9  # synthetic bits change this long after their start


def wave(bits, start, high, low, step=50e-12, stop=None, before=None):
    """Per-bit levels with instant changes EDGE_AT after each bit's start."""
    bits = np.asarray(bits, dtype=bool)
    stop = start + (bits.size + 2) * design.BIT_PERIOD if stop is None else stop
    time = np.arange(0, stop, step)
    index = np.floor((time - start - EDGE_AT) / design.BIT_PERIOD).astype(int)
    level = np.where(bits[np.clip(index, 0, bits.size - 1)], high, low)
    held = low if before is None else before
    return time, np.where(index < 0, held, level)


def transient(folder, name, **vectors):
    write_raw(folder / name, ("Transient Analysis", vectors))


# MEASURES

def test_first_order_known_settling():
    time = np.linspace(0, 25e-6, 2501)
    tau, final = fit.first_order(time, 5e-3 + 10e-3 * np.exp(-time / 3e-6), 0.5e-6)
    assert tau == pytest.approx(3e-6, rel=1e-6)
    assert final == pytest.approx(5e-3, rel=1e-6)


@pytest.mark.parametrize("garbled", ["noise", "ramp", "step"])
def test_first_order_refuses_a_garbled_record(garbled):
    time = np.linspace(0, 25e-6, 2501)
    record = {
        "noise": np.random.default_rng(7).normal(0, 1e-3, time.size),
        "ramp": 1e-3 * time / time[-1],
        "step": np.where(time < 12e-6, 0.0, 10e-3),
    }[garbled]
    with pytest.raises(fit.FitError):
        fit.first_order(time, record, 0.5e-6)


def test_recovery_finds_the_first_bit_of_the_last_run_of_right_ones():
    bits = [1, 0] * 50
    time, v = wave(bits, 0.0, 20e-3, -20e-3)
    # wrong until 100 ns, then right
    v = np.where(time < 100e-9, -v, v)
    delay = 2e-9
    wake = measure.recovery(time, v, bits, 0.0, design.BIT_PERIOD, delay, 0.0, 390e-9, 10e-3)
    assert wake == pytest.approx(102e-9)
    assert measure.recovery(time, -v, bits, 0.0, design.BIT_PERIOD, delay, 0.0, 390e-9,
                            10e-3) is None


def test_window_mean_and_sliding_worst():
    time = np.linspace(0, 10e-6, 1001)
    x = np.where((time > 4e-6) & (time < 4.5e-6), 3e-6, 1e-6)
    assert measure.window_mean(time, x, 0, 2e-6) == pytest.approx(1e-6)
    assert measure.sliding_worst(time, x, 0, 10e-6, 0.5e-6) == pytest.approx(3e-6, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, x, 9e-6, 11e-6)


# POST SCRIPTS

def test_powerdown(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 3.2e-6, 321)
    vectors = {"time": time}
    for k, current in enumerate((0.2e-6, 0.3e-6, 0.4e-6), start=1):
        vectors[f"idd{k}"] = np.full(time.size, current)
        vectors[f"iddl{k}"] = np.full(time.size, 1e-9)
        vectors[f"vdiff{k}"] = np.full(time.size, -3.3)
    vectors["idd4"] = np.where(time < 1.0e-6, 4e-3, 0.5e-6)
    vectors["iddl4"] = np.full(time.size, 2e-9)
    vectors["pin1"] = np.zeros(time.size)
    vectors["pin2"] = np.full(time.size, -4e-3)
    vectors["pin3"] = np.full(time.size, -40e-3)
    transient(tmp_path, "powerdown.raw", **vectors)
    code, figures, err = run(tmp_path, "powerdown", monkeypatch, capsys)
    assert code == 0, err
    assert figures["idd_ua"] == pytest.approx(0.4)
    assert figures["iddl_ua"] == pytest.approx(1e-3)
    assert figures["pin_mv"] == pytest.approx(40.0)
    assert figures["vdiff_v"] == pytest.approx(-3.3)
    assert figures["idd_entry_ua"] == pytest.approx(0.5)


def test_powerdown_refuses_a_current_into_the_supply(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 3.2e-6, 321)
    vectors = {"time": time}
    for name in [f"{kind}{k}" for kind in ("idd", "iddl") for k in range(1, 5)]:
        vectors[name] = np.full(time.size, -1e-6)
    for name in [f"{kind}{k}" for kind in ("vdiff", "pin") for k in range(1, 4)]:
        vectors[name] = np.zeros(time.size)
    transient(tmp_path, "powerdown.raw", **vectors)
    assert_failed(*run(tmp_path, "powerdown", monkeypatch, capsys))


def test_vddl(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 12e-6, 1201)
    rising = np.where((time > 5e-6) & (time < 5.2e-6), 20e-6, 0.1e-6)
    transient(tmp_path, "vddl.raw", time=time, idd1=np.full(time.size, 0.2e-6),
              idd2=np.full(time.size, 0.3e-6), idd3=rising,
              idd4=np.where(time < 1.05e-6, 4e-3, 0.6e-6), iddl3=np.full(time.size, 1e-9),
              iddl4=np.full(time.size, 1e-9))
    code, figures, err = run(tmp_path, "vddl", monkeypatch, capsys)
    assert code == 0, err
    # 0.2 us of 20 uA in the worst 0.5 us window
    # 0.19 us between the samples either side of the pulse
    assert figures["idd_rising_ua"] == pytest.approx(0.1 + 19.9 * 0.19 / 0.5, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(figures["idd_rising_ua"])
    assert figures["idd_absent_on_ua"] == pytest.approx(0.2)
    assert figures["idd_dropped_ua"] == pytest.approx(0.6)


def wakeup_file(folder, name, wakes):
    settings = design.MODE_PATTERNS[name]
    bits = prbs.mode_pattern(name)
    windows = design.WAKE_WINDOWS[name]
    time, v = wave(bits, settings["start"], 20e-3, -20e-3, stop=windows[-1][1] + 10e-9)
    on = np.zeros(time.size, dtype=bool)
    for (t_on, t_off), wake in zip(windows, wakes):
        if wake is not None:
            on |= (time >= t_on + wake) & (time < t_off)
    transient(folder, "wakeup.raw", time=time, vdiff=np.where(on, v, -3.0))


def test_wakeup_times_each_window(tmp_path, monkeypatch, capsys):
    wakeup_file(tmp_path, "wakeup", (0.6e-6, 0.8e-6, 0.7e-6))
    code, figures, err = run(tmp_path, "wakeup", monkeypatch, capsys)
    assert code == 0, err
    assert figures["restarts"] == 3 and figures["missed"] == 0
    # The first right bit's sample comes within one bit after the output turns right, or up to a
    # run of zeros before it, which the parked output reads right.
    for order, wake in zip(post.ORDINALS, (0.6, 0.8, 0.7)):
        assert wake - 0.03 <= figures[f"wake_{order}_us"] <= wake + 0.005
    assert figures["wake_us"] == pytest.approx(figures["wake_second_us"])


def test_wakeup_counts_a_window_that_never_wakes(tmp_path, monkeypatch, capsys):
    wakeup_file(tmp_path, "wakeup", (0.6e-6, None, 0.7e-6))
    code, figures, err = run(tmp_path, "wakeup", monkeypatch, capsys)
    assert code == 0, err
    assert figures["restarts"] == 2 and figures["missed"] == 1
    assert "wake_us" not in figures and "wake_second_us" not in figures


@pytest.mark.parametrize("bench", ["adaptive_small", "adaptive_large"])
def test_adaptive_swing(tmp_path, monkeypatch, capsys, bench):
    settings = design.MODE_PATTERNS[bench]
    bias(tmp_path)
    time, v = wave(prbs.mode_pattern(bench), settings["start"], 12e-3, -11e-3)
    transient(tmp_path, "link.raw", time=time, vdiff=v)
    code, figures, err = run(tmp_path, bench, monkeypatch, capsys)
    assert code == 0, err
    assert figures["margin_mv"] == pytest.approx(11.0)
    assert figures["bit_errors"] == 0


def test_light_back(tmp_path, monkeypatch, capsys):
    settings = design.MODE_PATTERNS["light_back"]
    bits = prbs.mode_pattern("light_back")
    bias(tmp_path)
    time, v = wave(bits, settings["start"], 20e-3, -20e-3, before=-8e-3)
    # every bit wrong for the first 100 ns of light
    late = time > settings["start"] + 100e-9
    transient(tmp_path, "light_back.raw", time=time,
              vdiff=np.where(late | (time < settings["start"]), v, -v))
    code, figures, err = run(tmp_path, "light_back", monkeypatch, capsys)
    assert code == 0, err
    assert figures["dark_mv"] == pytest.approx(-8.0)
    assert 0.1 <= figures["back_us"] <= 0.105
    assert figures["margin_mv"] == pytest.approx(20.0)


def test_acquire(tmp_path, monkeypatch, capsys):
    bias(tmp_path)
    time = np.linspace(0, 25e-6, 2501)
    vdiff = np.where(time < design.ACQUIRE_STEP_T, -8e-3,
                     12e-3 * np.exp(-(time - design.ACQUIRE_STEP_T) / 2.5e-6))
    transient(tmp_path, "acquire.raw", time=time, vdiff=vdiff)
    code, figures, err = run(tmp_path, "acquire", monkeypatch, capsys)
    assert code == 0, err
    assert figures["tau_us"] == pytest.approx(2.5, rel=1e-3)
    assert figures["final_mv"] == pytest.approx(0.0, abs=1e-3)


def test_power_adaptive(tmp_path, monkeypatch, capsys):
    bias(tmp_path)
    time = np.linspace(0, 2e-6, 201)
    transient(tmp_path, "power.raw", time=time, pfixed=np.full(time.size, 12.7e-3),
              padaptive=np.full(time.size, 12.8e-3))
    code, figures, err = run(tmp_path, "power_adaptive", monkeypatch, capsys)
    assert code == 0, err
    assert figures["extra_mw"] == pytest.approx(0.1)


# VERILOG-A MODES AGAINST THEIR EQUATIONS

def mode_deck(params, light, auto, en="1.2", stop="20u"):
    deck = model.model_deck(params, OSDI).splitlines()
    deck = [line for line in deck if not line.startswith(("Ipd", "Vmodel_en", "N1"))]
    control = deck.index(".control")
    return "\n".join(deck[:control] + [
        f"Ipd pd 0 {light}",
        f"Ven en 0 {en}",
        f"Vauto auto 0 {auto}",
        "N1 iin outp outn 0 en auto autia_fit",
        ".control",
        f"pre_osdi {OSDI}",
        f"tran 10n {stop} 0 20n",
        "let vdiff = v(outp) - v(outn)",
        "write mode.raw vdiff v(outp) v(outn) v(iin)",
        ".endc",
        ".end",
    ]) + "\n"


def run_mode(folder, *args, **kwargs):
    model.simulate(mode_deck(*args, **kwargs), folder)
    return rawfile.read(folder / "mode.raw")[0]


def test_model_adaptive_level_settles_first_order(quiet_init):
    params = PARAMS._replace(a3=0.0, vos=0.0, tau=2e-6)
    # fixed until 1 us, holding the preset at 20 uA, then adaptive on 50 uA of light
    plot = run_mode(quiet_init / "settle", params, "dc 50u", "pwl(0 0 1u 0 1.01u 1.2)")
    time = np.real(plot["time"])
    vdiff = np.real(plot["vdiff"])
    assert np.interp(0.9e-6, time, vdiff) == pytest.approx(params.zt * 30e-6, rel=1e-3)
    tau, final = fit.first_order(time, vdiff, 1.2e-6)
    assert tau == pytest.approx(2e-6, rel=0.02)
    assert final == pytest.approx(0.0, abs=1e-4)


def test_model_adaptive_level_stops_at_its_ceiling(quiet_init):
    params = PARAMS._replace(a3=0.0, vos=0.0, tau=1e-6, iceiling=230e-6)
    plot = run_mode(quiet_init / "ceiling", params, "dc 400u", "pwl(0 0 1u 0 1.01u 1.2)")
    time = np.real(plot["time"])
    vdiff = np.real(plot["vdiff"])
    assert vdiff[-1] == pytest.approx(params.zt * (400e-6 - 230e-6), rel=2e-3)


def test_model_adaptive_level_stops_at_its_floor_in_darkness(quiet_init):
    params = PARAMS._replace(a3=0.0, vos=0.0, tau=1e-6, ifloor=8e-6)
    plot = run_mode(quiet_init / "floor", params, "dc 0", "pwl(0 0 1u 0 1.01u 1.2)")
    vdiff = np.real(plot["vdiff"])
    assert vdiff[-1] == pytest.approx(-params.zt * 8e-6, rel=2e-3)


def test_model_power_down_parks_the_outputs(quiet_init):
    params = PARAMS._replace(vpark=3.3) if "vpark" in PARAMS._fields else PARAMS
    plot = run_mode(quiet_init / "off", params, "dc 400u", "0", en="0", stop="1u")
    assert np.real(plot["v(outp)"])[-1] == pytest.approx(0.0, abs=1e-6)
    assert np.real(plot["v(outn)"])[-1] == pytest.approx(3.3, abs=1e-6)
    assert np.real(plot["v(iin)"])[-1] == pytest.approx(-400e-6 * 100, rel=1e-3)
