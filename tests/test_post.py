import os
import re
import subprocess
import sys

import numpy as np
import pytest

from autia import design, post, prbs
from conftest import (
    LEVEL, PERIOD, ROOT, START, rl_parallel_c, second_order_step, synthetic_eye, tone, two_pole,
    two_pole_f3db, two_pole_loss_db, two_pole_peaking_db, write_raw,
)

FREQ = np.logspace(6, 10, 401)
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def run(folder, bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        match = FIGURE.match(line)
        assert match, line
        figures[match.group(1)] = float(match.group(2))
    return code, figures, err


def bias(folder, current=10e-6, op=None, **extra):
    time = np.linspace(0, 1e-6, 101)
    vectors = {"time": time, "ibias": current * (1 - np.exp(-time / 20e-9))}
    vectors.update({name: np.full(time.size, value) for name, value in extra.items()})
    write_raw(folder / "bias.raw", ("Transient Analysis", vectors))
    operating_point(folder, current if op is None else op)


def operating_point(folder, current):
    write_raw(folder / "op.raw", ("Operating Point", {"v(vdd)": np.array([3.3]),
                                                      "ibias": np.array([current])}))


# the ac bench's transient vectors: output common mode and the sinks' margins above saturation
AC_BIAS = {"vcm": 1.5, "margin_cg": 0.3, "margin_dummy": 0.25, "margin_ref": 0.2, "vin": 0.9,
           "vout": 3.0e-3}


def ac_file(folder, gain=1580.0, f0=500e6, q=0.8):
    vdiff = two_pole(FREQ, f0, q, gain)
    write_raw(folder / "ac.raw", ("AC Analysis", {"frequency": FREQ, "vdiff": vdiff}))


def assert_failed(code, figures, err):
    assert code != 0
    assert figures == {}
    assert err.startswith("error:")


# BENCHES

def test_ac(tmp_path, monkeypatch, capsys):
    bias(tmp_path, **dict(AC_BIAS, vcm=1.52))
    ac_file(tmp_path)
    code, figures, err = run(tmp_path, "ac", monkeypatch, capsys)
    assert code == 0, err
    assert list(figures) == ["zt_db", "bw_mhz", "vcm_v", "peaking_db", "sink_margin_v",
                             "threshold_ua", "iin_v"]
    loss = two_pole_loss_db(500e6, 0.8, design.F_REF)
    assert figures["zt_db"] == pytest.approx(20 * np.log10(1580) - loss, abs=1e-3)
    assert figures["bw_mhz"] == pytest.approx(
        two_pole_f3db(500e6, 0.8, design.F_REF) / 1e6, rel=0.01)
    assert figures["vcm_v"] == pytest.approx(1.52, rel=1e-5)
    # a two-pole response peaks by Q / sqrt(1 - 1 / 4Q^2) over its DC gain
    peak = 20 * np.log10(0.8 / np.sqrt(1 - 1 / (4 * 0.8**2)))
    assert figures["peaking_db"] == pytest.approx(peak + loss, abs=0.02)
    assert figures["sink_margin_v"] == pytest.approx(0.2, rel=1e-5)
    # +3 mV at 20 uA: the output crosses zero 3 mV / Zt below 20 uA
    zt = 10 ** (figures["zt_db"] / 20)
    assert figures["threshold_ua"] == pytest.approx(20 - 3e-3 / zt * 1e6, rel=1e-4)
    assert figures["iin_v"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("vout, side", [(-4e-3, 1), (4e-3, -1)])
def test_ac_threshold_side(tmp_path, monkeypatch, capsys, vout, side):
    # an output below zero at 20 uA puts the threshold above 20 uA, and the reverse
    bias(tmp_path, **dict(AC_BIAS, vout=vout))
    ac_file(tmp_path)
    code, figures, err = run(tmp_path, "ac", monkeypatch, capsys)
    assert code == 0, err
    assert side * (figures["threshold_ua"] - 20) == pytest.approx(4e-3 / 1580 * 1e6, rel=0.01)


@pytest.mark.parametrize("margins", [(0.12, 0.3, 0.25), (0.3, 0.25, 0.12), (0.25, 0.12, 0.3)])
def test_ac_sink_margin_least(tmp_path, monkeypatch, capsys, margins):
    bias(tmp_path, **dict(AC_BIAS, **dict(zip(("margin_cg", "margin_dummy", "margin_ref"), margins))))
    ac_file(tmp_path)
    code, figures, err = run(tmp_path, "ac", monkeypatch, capsys)
    assert code == 0, err
    assert figures["sink_margin_v"] == pytest.approx(0.12, rel=1e-5)


def test_ac_without_sink_margins(tmp_path, monkeypatch, capsys):
    bias(tmp_path, vcm=1.5)
    ac_file(tmp_path)
    code, figures, err = run(tmp_path, "ac", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "margin_cg" in err


def test_zin(tmp_path, monkeypatch, capsys):
    bias(tmp_path)
    z = rl_parallel_c(FREQ, 42.0, 30e-9, 0.8e-12)
    write_raw(tmp_path / "zin.raw", ("AC Analysis", {"frequency": FREQ, "zin": z}))
    code, figures, err = run(tmp_path, "zin", monkeypatch, capsys)
    assert code == 0, err
    assert figures["rin_ohm"] == pytest.approx(rl_parallel_c(10e6, 42.0, 30e-9, 0.8e-12).real,
                                               rel=1e-4)
    phases = np.degrees(np.angle(rl_parallel_c(np.logspace(6, 10, 100001), 42.0, 30e-9, 0.8e-12)))
    assert figures["phase_max_deg"] == pytest.approx(phases.max(), rel=1e-3)


def loop_files(folder, q_sig, q_dum, zeta_sig, zeta_dum, single=True):
    plots = {
        half: ("AC Analysis", {"frequency": FREQ, "iloop": two_pole(FREQ, 1e9, q, 0.9)})
        for half, q in (("sig", q_sig), ("dum", q_dum))
    }
    if single:
        write_raw(folder / "loop_ac.raw", plots["sig"], plots["dum"])
    else:
        for half in ("sig", "dum"):
            write_raw(folder / f"loop_ac_{half}.raw", plots[half])
    time = np.linspace(0, 300e-9, 30001)
    for half, zeta in (("sig", zeta_sig), ("dum", zeta_dum)):
        current = second_order_step(time, design.LOOP_STEP_T, zeta, 200e6, 50e-6, 70e-6)
        write_raw(folder / f"loop_tr_{half}.raw",
                  ("Transient Analysis", {"time": time, "iloop": current}))


def peak_db(q):
    return two_pole_peaking_db(1e9, q, design.F_REF)


def overshoot_pct(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))


@pytest.mark.parametrize("single", [True, False])
@pytest.mark.parametrize("q_sig, q_dum, zeta_sig, zeta_dum", [
    (0.9, 1.5, 0.5, 0.3),
    (1.5, 0.9, 0.3, 0.5),
])
def test_loop(tmp_path, monkeypatch, capsys, single, q_sig, q_dum, zeta_sig, zeta_dum):
    bias(tmp_path)
    loop_files(tmp_path, q_sig, q_dum, zeta_sig, zeta_dum, single)
    code, figures, err = run(tmp_path, "loop", monkeypatch, capsys)
    assert code == 0, err
    assert figures["peaking_sig_db"] == pytest.approx(peak_db(q_sig), rel=0.01)
    assert figures["peaking_dum_db"] == pytest.approx(peak_db(q_dum), rel=0.01)
    assert figures["peaking_db"] == pytest.approx(peak_db(1.5), rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(overshoot_pct(0.3), rel=0.01)


def test_loop_both_forms(tmp_path, monkeypatch, capsys):
    bias(tmp_path)
    loop_files(tmp_path, 0.9, 1.5, 0.5, 0.3, single=True)
    loop_files(tmp_path, 0.9, 1.5, 0.5, 0.3, single=False)
    assert_failed(*run(tmp_path, "loop", monkeypatch, capsys))


def test_loop_one_plot(tmp_path, monkeypatch, capsys):
    bias(tmp_path)
    loop_files(tmp_path, 0.9, 1.5, 0.5, 0.3)
    write_raw(tmp_path / "loop_ac.raw",
              ("AC Analysis", {"frequency": FREQ, "iloop": two_pole(FREQ, 1e9, 0.9)}))
    code, figures, err = run(tmp_path, "loop", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "expected 2" in err


def test_noise(tmp_path, monkeypatch, capsys):
    bias(tmp_path)
    write_raw(tmp_path / "ac.raw", ("AC Analysis", {
        "frequency": FREQ, "vdiff": 2000 / (1 + 1j * FREQ / 1e12)}))
    density = 1.5e-8
    write_raw(tmp_path / "noise.raw", ("Noise Spectral Density Curves", {
        "frequency": FREQ, "onoise_spectrum": np.full(FREQ.size, density)}))
    code, figures, err = run(tmp_path, "noise", monkeypatch, capsys)
    assert code == 0, err
    expected = density * np.sqrt(400e6 - 1e6) / 2000 * 1e6
    assert figures["in_rms_ua"] == pytest.approx(expected, rel=1e-4)


def link_file(folder, sign=1.0, stop=design.LINK_STOP + 1e-9):
    bits = np.array(prbs.pattern())
    time, v = synthetic_eye(sign * np.where(bits, LEVEL, -LEVEL))
    keep = time <= stop
    write_raw(folder / "link.raw", ("Transient Analysis", {"time": time[keep], "vdiff": v[keep]}))


def test_link(tmp_path, monkeypatch, capsys):
    assert (PERIOD, START) == (design.BIT_PERIOD, design.LINK_START)
    bias(tmp_path)
    link_file(tmp_path)
    code, figures, err = run(tmp_path, "link", monkeypatch, capsys)
    assert code == 0, err
    assert figures == pytest.approx({"margin_mv": 50.0, "bit_errors": 0, "delay_ns": 1.12})


def test_link_wrong_sign(tmp_path, monkeypatch, capsys):
    bias(tmp_path)
    link_file(tmp_path, sign=-1.0)
    code, figures, err = run(tmp_path, "link", monkeypatch, capsys)
    assert code == 0, err
    assert figures["margin_mv"] == pytest.approx(-50.0)
    assert figures["bit_errors"] > 100


def test_link_short_record(tmp_path, monkeypatch, capsys):
    bias(tmp_path)
    link_file(tmp_path, stop=design.LINK_STOP - 5e-9)
    code, figures, err = run(tmp_path, "link", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "record ends" in err


def test_thd(tmp_path, monkeypatch, capsys):
    bias(tmp_path)
    time = np.linspace(0, 1.0e-6, 20001)
    a2 = 0.05 * 10 ** (-35 / 20)
    write_raw(tmp_path / "thd.raw", ("Transient Analysis", {
        "time": time, "vdiff": tone(time, {1: (0.05, 0.0), 2: (a2, 0.7)})}))
    code, figures, err = run(tmp_path, "thd", monkeypatch, capsys)
    assert code == 0, err
    assert figures["thd_dbc"] == pytest.approx(-35, abs=0.1)


def test_offset(tmp_path, monkeypatch, capsys):
    bias(tmp_path)
    time = np.linspace(0, 1e-6, 1001)
    vdiff = -2.5e-3 + 1e-3 * np.exp(-time / 50e-9)
    write_raw(tmp_path / "offset.raw", ("Transient Analysis", {"time": time, "vdiff": vdiff}))
    code, figures, err = run(tmp_path, "offset", monkeypatch, capsys)
    assert code == 0, err
    assert figures == {"vos_mv": pytest.approx(-2.5, rel=1e-4)}


RAMPS = {"fast": 1e-6, "slow": 100e-6, "dead": 0.0}  # supply ramp; 0 holds it from the start


def startup_file(folder, name, tau, ibias=10e-6, istart=1e-6, isupply=3e-3, after=40e-6,
                 wobble=0.0):
    """Bias rising with tau from 90 % of the supply ramp, or from the release at 0."""
    ramp = RAMPS[name]
    time = np.linspace(0, ramp + after, 40001)
    since = np.maximum(time - 0.9 * ramp, 0)
    vectors = {
        "time": time,
        "ibias": ibias * (1 - np.exp(-since / tau)) * (1 + wobble * np.sin(time / 1e-6)),
        "istart": np.full(time.size, istart),
        "isupply": np.full(time.size, isupply),
        "vdd": 3.3 * np.minimum(time / ramp, 1) if ramp else np.full(time.size, 3.3),
    }
    write_raw(folder / f"startup_{name}.raw", ("Transient Analysis", vectors))


def startup_files(folder, **changes):
    taus = {"fast": 1.5e-6, "slow": 0.5e-6, "dead": 0.8e-6}
    for name, tau in taus.items():
        startup_file(folder, name, **dict({"tau": tau}, **changes.get(name, {})))


def settling(tau):
    return tau * np.log(50) * 1e6


def test_startup(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path, fast={"ibias": 10.5e-6, "istart": 2e-6},
                  slow={"ibias": 9.5e-6, "isupply": 2.5e-3})
    code, figures, err = run(tmp_path, "startup", monkeypatch, capsys)
    assert code == 0, err
    assert figures == pytest.approx({
        "t_start_us": settling(1.5e-6),
        "ibias_ua": 9.5,
        "istart_ua": 2.0,
        "power_mw": 3.3 * 2.5,
        "t_start_fast_us": settling(1.5e-6),
        "t_start_slow_us": settling(0.5e-6),
        "t_start_dead_us": settling(0.8e-6),
    }, rel=2e-3)


@pytest.mark.parametrize("slowest", ["fast", "slow", "dead"])
def test_startup_worst_start(tmp_path, monkeypatch, capsys, slowest):
    taus = {"fast": 0.4e-6, "slow": 0.6e-6, "dead": 0.2e-6}
    taus[slowest] = 2e-6
    for name, tau in taus.items():
        startup_file(tmp_path, name, tau)
    code, figures, err = run(tmp_path, "startup", monkeypatch, capsys)
    assert code == 0, err
    assert figures["t_start_us"] == pytest.approx(settling(2e-6), rel=2e-3)
    for name, tau in taus.items():
        assert figures[f"t_start_{name}_us"] == pytest.approx(settling(tau), rel=2e-3)


@pytest.mark.parametrize("dead", ["fast", "slow", "dead"])
def test_startup_never_starts(tmp_path, monkeypatch, capsys, dead):
    # a core that stays off still prints, so that the rows fail rather than the run
    startup_files(tmp_path, **{dead: {"ibias": 2e-11, "istart": 0.0, "after": 50e-6}})
    code, figures, err = run(tmp_path, "startup", monkeypatch, capsys)
    assert code == 0, err
    assert figures["t_start_us"] == pytest.approx(RAMPS[dead] * 1e6 + 50)
    assert figures["ibias_ua"] == pytest.approx(2e-5, rel=1e-3)
    assert figures["istart_ua"] == pytest.approx(1.0)
    # power is taken from the slow ramp's start, and only from a core inside its bias window
    if dead == "slow":
        assert "power_mw" not in figures
    else:
        assert figures["power_mw"] == pytest.approx(9.9)


def test_startup_never_settles(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path, dead={"wobble": 0.05})
    code, figures, err = run(tmp_path, "startup", monkeypatch, capsys)
    assert code == 0, err
    assert figures["t_start_dead_us"] == pytest.approx(40)
    assert figures["t_start_us"] == pytest.approx(40)
    assert figures["ibias_ua"] == pytest.approx(10, rel=0.05)


@pytest.mark.parametrize("high", ["fast", "dead"])
def test_startup_bias_high(tmp_path, monkeypatch, capsys, high):
    startup_files(tmp_path, **{high: {"ibias": 14e-6}})
    code, figures, err = run(tmp_path, "startup", monkeypatch, capsys)
    assert code == 0, err
    assert figures["ibias_ua"] == pytest.approx(14, rel=1e-3)
    assert figures[f"t_start_{high}_us"] == pytest.approx(RAMPS[high] * 1e6 + 40)


@pytest.mark.parametrize("currents", [(5e-6, 14e-6), (14e-6, 5e-6)])
def test_startup_bias_low_and_high(tmp_path, monkeypatch, capsys, currents):
    startup_files(tmp_path, fast={"ibias": currents[0]}, dead={"ibias": currents[1]})
    code, figures, err = run(tmp_path, "startup", monkeypatch, capsys)
    assert code == 0, err
    assert figures["ibias_ua"] == pytest.approx(5, rel=1e-3)


def test_startup_not_dead_at_release(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path)
    time = np.linspace(0, 40e-6, 4001)
    write_raw(tmp_path / "startup_dead.raw", ("Transient Analysis", {
        "time": time, "ibias": np.full(time.size, 10e-6), "istart": np.zeros(time.size),
        "isupply": np.full(time.size, 3e-3), "vdd": np.full(time.size, 3.3)}))
    code, figures, err = run(tmp_path, "startup", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "startup_dead.raw" in err and "not dead" in err


def test_startup_short_record(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path, slow={"after": 15e-6})
    code, figures, err = run(tmp_path, "startup", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "startup_slow.raw" in err and "shorter" in err


def test_startup_supply_sign(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path, slow={"isupply": -3e-3})
    code, figures, err = run(tmp_path, "startup", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "isupply" in err


@pytest.mark.parametrize("name", ["fast", "slow", "dead"])
def test_startup_missing_file(tmp_path, monkeypatch, capsys, name):
    startup_files(tmp_path)
    (tmp_path / f"startup_{name}.raw").unlink()
    code, figures, err = run(tmp_path, "startup", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert f"startup_{name}.raw" in err


def test_startup_truncated_file(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path)
    blob = (tmp_path / "startup_dead.raw").read_bytes()
    (tmp_path / "startup_dead.raw").write_bytes(blob[: len(blob) // 2])
    code, figures, err = run(tmp_path, "startup", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "truncated" in err


def test_startup_garbled_file(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path)
    blob = (tmp_path / "startup_fast.raw").read_bytes()
    (tmp_path / "startup_fast.raw").write_bytes(blob.replace(b"No. Points:", b"Points:", 1))
    assert_failed(*run(tmp_path, "startup", monkeypatch, capsys))


# NGSPICE FILES

def test_ngspice_bench_files(cases, monkeypatch, capsys):
    resistance, capacitance = 1e3, 0.5e-12
    pole = 1 / (2 * np.pi * resistance * capacitance)
    ratio = design.F_REF / pole
    code, figures, err = run(cases / "bench", "ac", monkeypatch, capsys)
    assert code == 0, err
    assert figures["zt_db"] == pytest.approx(60 - 10 * np.log10(1 + ratio**2), abs=1e-3)
    assert figures["bw_mhz"] == pytest.approx(pole * np.sqrt(1 + 2 * ratio**2) / 1e6, rel=0.01)
    # 10 uA through the 1 kOhm of outp only
    assert figures["vcm_v"] == pytest.approx(1.505, rel=1e-6)
    assert figures["sink_margin_v"] == pytest.approx(0.2, rel=1e-6)
    assert figures["threshold_ua"] == pytest.approx(20 - 10e-3 / 10 ** (figures["zt_db"] / 20) * 1e6,
                                                    rel=1e-4)
    assert figures["iin_v"] == pytest.approx(0.9, rel=1e-6)
    code, figures, err = run(cases / "bench", "noise", monkeypatch, capsys)
    assert code == 0, err
    low, high = design.NOISE_BAND
    thermal = 4 * 1.380649e-23 * 300.15 * resistance
    # outn's resistor unfiltered, outp's behind the pole
    power = thermal * ((high - low) + pole * (np.arctan(high / pole) - np.arctan(low / pole)))
    zt = resistance / np.sqrt(1 + ratio**2)
    assert figures["in_rms_ua"] == pytest.approx(np.sqrt(power) / zt * 1e6, rel=0.01)


# FAILURES

def test_missing_bias(tmp_path, monkeypatch, capsys):
    ac_file(tmp_path)
    code, figures, err = run(tmp_path, "ac", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "bias.raw" in err


@pytest.mark.parametrize("current", [5e-6, 14e-6])
def test_bias_outside(tmp_path, monkeypatch, capsys, current):
    bias(tmp_path, current, **AC_BIAS)
    ac_file(tmp_path)
    code, figures, err = run(tmp_path, "ac", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "outside" in err


@pytest.mark.parametrize("bench", ["ac", "zin", "loop", "noise"])
@pytest.mark.parametrize("op", [None, 0.0, 10.5e-6])
def test_operating_point(tmp_path, monkeypatch, capsys, bench, op):
    # a dead .op under a live transient, or one 5 % off it, voids the small-signal figures
    all_files(tmp_path, 10e-6)
    if op is None:
        (tmp_path / "op.raw").unlink()
    else:
        operating_point(tmp_path, op)
    code, figures, err = run(tmp_path, bench, monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "op.raw" in err


def test_truncated_raw(tmp_path, monkeypatch, capsys):
    bias(tmp_path, **AC_BIAS)
    ac_file(tmp_path)
    blob = (tmp_path / "ac.raw").read_bytes()
    (tmp_path / "ac.raw").write_bytes(blob[: len(blob) * 2 // 3])
    code, figures, err = run(tmp_path, "ac", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "truncated" in err


@pytest.mark.parametrize("vdiff, message", [
    (np.abs(two_pole(FREQ, 500e6, 0.8, 1000)), "expected complex"),
    (1000 / (1 + 1j * FREQ / 1e12), "never falls"),
])
def test_bad_ac(tmp_path, monkeypatch, capsys, vdiff, message):
    bias(tmp_path, **AC_BIAS)
    write_raw(tmp_path / "ac.raw", ("AC Analysis", {"frequency": FREQ, "vdiff": vdiff}))
    code, figures, err = run(tmp_path, "ac", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert message in err


def test_unknown_bench(tmp_path, monkeypatch, capsys):
    code, figures, err = run(tmp_path, "dc", monkeypatch, capsys)
    assert_failed(code, figures, err)


def test_default_folder(tmp_path, monkeypatch, capsys):
    bias(tmp_path)
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "offset.raw", ("Transient Analysis", {
        "time": time, "vdiff": np.full(time.size, 1e-3)}))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert post.main(["offset"]) == 0
    assert capsys.readouterr().out == "vos_mv = 1\n"


# COMMAND LINE

def command(folder, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "autia.post", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_command(tmp_path):
    bias(tmp_path, **AC_BIAS)
    ac_file(tmp_path)
    result = command(tmp_path, "ac")
    assert result.returncode == 0, result.stderr
    assert [FIGURE.match(line).group(1) for line in result.stdout.splitlines()] == [
        "zt_db", "bw_mhz", "vcm_v", "peaking_db", "sink_margin_v", "threshold_ua", "iin_v"]


def test_command_failure(tmp_path):
    ac_file(tmp_path)
    result = command(tmp_path, "ac")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error:")


# ADAPTIVE DECISION LEVEL

DL_FLOOR, DL_CEILING, DL_TAU = 7e-6, 250e-6, 3e-6


def dl_files(folder, current=10e-6, sweep_bias=None):
    bias(folder, current)
    write_raw(folder / "fixed.raw", ("Operating Point", {
        "v(rep)": np.array([1.0]), "ibias": np.array([current]), "i(isink)": np.array([1e-12]),
        "idd": np.array([2e-12])}))
    # 1 % less at 10 MHz, 3 % at 1 GHz
    freq = np.logspace(6, 9, 151)
    write_raw(folder / "load.raw", ("AC Analysis", {
        "frequency": freq, "vdiff": (1 - 0.01 * np.log10(freq / 1e6)) * (1 + 0j),
        "vdiff_ref": np.ones(freq.size, dtype=complex)}))
    light = np.linspace(0, 400e-6, 401)
    isink = np.clip(light, DL_FLOOR, DL_CEILING)
    n = light.size
    write_raw(folder / "sweep.raw", ("DC transfer characteristic", {
        "i(i-sweep)": light, "ibias": np.full(n, current if sweep_bias is None else sweep_bias),
        "i(isink)": isink, "v(vint)": 0.4 + 1e3 * isink, "vdiff": 1e3 * (light - isink) + 1e-4,
        "idd": np.full(n, 15e-6), "v(supply)": np.full(n, 3.3)}))
    dref = np.linspace(0.9, 0.1, 161)
    write_raw(folder / "headroom.raw", ("DC transfer characteristic", {
        "v(v-sweep)": dref, "ibias": np.full(dref.size, current),
        "i(isink)": 200e-6 * np.clip(dref / 0.3, 0, 1)}))
    time = np.linspace(0, 25e-6, 25001)
    after = np.clip(time - design.DL_STEP_T, 0, None)
    write_raw(folder / "tau.raw", ("Transient Analysis", {
        "time": time, "ibias": np.full(time.size, current),
        "i(isink)": 12e-6 + 1e-6 * (1 - np.exp(-after / DL_TAU)),
        "vdiff": np.full(time.size, 2e-4)}))
    short = np.linspace(0, 1.5e-6, 1501)
    phase = np.pi * np.clip((short - design.DL_STEP_T) / 0.2e-6, 0, 1)
    bump = np.where(short >= design.DL_STEP_T, np.sin(phase), 0)
    for name, mean in (("run12", 12e-6), ("run200", 200e-6)):
        write_raw(folder / f"{name}.raw", ("Transient Analysis", {
            "time": short, "ibias": np.full(short.size, current),
            "i(isink)": mean * (1 + 0.02 * bump)}))
    for name, mean, settle in (("wake", design.DL_LINK, 2e-6), ("relight", design.DL_SMALL, 4e-6)):
        write_raw(folder / f"{name}.raw", ("Transient Analysis", {
            "time": time, "ibias": np.full(time.size, current),
            "i(isink)": dl_sink(time, mean, settle),
            "window": dl_window(time, DL_WINDOW)}))
    # en rising: the bias starts with adapt
    ibias = np.where(time < design.DL_STEP_T, 0.0, current)
    write_raw(folder / "en.raw", ("Transient Analysis", {
        "time": time, "ibias": ibias, "i(isink)": dl_sink(time, design.DL_LINK, 3e-6),
        "window": dl_window(time, DL_WINDOW_EN)}))


DL_WINDOW, DL_WINDOW_EN = 2e-6, 1.5e-6


def dl_sink(time, mean, settle):
    """Half the mean below it at the step, settled within 5 % of it after settle."""
    after = np.clip(time - design.DL_STEP_T, 0, None)
    return mean * (1 - 0.5 * np.exp(-after / (settle / np.log(10))))


def dl_window(time, length):
    """Opening 5 ns after adapt's rise, as the bench's edge does."""
    opened = design.DL_STEP_T + 5e-9
    return np.where((time > opened) & (time < opened + length), 1.0, 0.0)


def test_dl_alone(tmp_path, monkeypatch, capsys):
    dl_files(tmp_path)
    code, figures, err = run(tmp_path, "dl_alone", monkeypatch, capsys)
    assert code == 0, err
    assert figures["floor_ua"] == pytest.approx(7.0)
    assert figures["ceiling_ua"] == pytest.approx(250.0)
    assert figures["tau_us"] == pytest.approx(3.0, rel=1e-3)
    assert figures["settled_offset_mv"] == pytest.approx(0.2)
    assert figures["fixed_sink_ua"] == pytest.approx(1e-6)
    assert figures["fixed_idd_ua"] == pytest.approx(2e-6)
    assert figures["extra_power_mw"] == pytest.approx(0.0495)
    assert figures["output_loss_db"] == pytest.approx(-20 * np.log10(0.99), rel=1e-3)
    edge = 1 - 0.01 * np.log10(250)
    assert figures["output_loss_edge_db"] == pytest.approx(-20 * np.log10(edge), rel=1e-3)
    assert figures["offset_small_mv"] == pytest.approx(0.1)
    assert figures["offset_large_mv"] == pytest.approx(0.1)
    assert figures["gm_k_small_us"] == pytest.approx(1e3)
    assert figures["gm_k_large_us"] == pytest.approx(1e3)
    assert figures["vint_span_mv"] == pytest.approx(243.0)
    assert figures["dref_limit_v"] == pytest.approx(0.3)
    assert figures["drift_small_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["drift_large_pct"] == pytest.approx(2.0, rel=1e-3)
    # settled within 5 % of the mean: half the mean decays to a tenth of it in settle
    assert figures["wake_us"] == pytest.approx(2.0, rel=1e-2)
    assert figures["relight_us"] == pytest.approx(4.0, rel=1e-2)
    assert figures["wake_en_us"] == pytest.approx(3.0, rel=1e-2)
    # the window's edges fall midway between samples 1 ns apart
    assert figures["window_us"] == pytest.approx(DL_WINDOW * 1e6, abs=2e-3)
    assert figures["window_en_us"] == pytest.approx(DL_WINDOW_EN * 1e6, abs=2e-3)
    read = design.DL_STEP_T + 5e-9 + np.array([DL_WINDOW, DL_WINDOW_EN]) + design.DL_PRESET_READ
    assert figures["preset_ua"] == pytest.approx(dl_sink(read[0], design.DL_LINK, 2e-6) * 1e6,
                                                 rel=1e-3)
    assert figures["preset_en_ua"] == pytest.approx(dl_sink(read[1], design.DL_LINK, 3e-6) * 1e6,
                                                    rel=1e-3)


def test_dl_alone_no_window(tmp_path, monkeypatch, capsys):
    # a window that never closes leaves no preset to read
    dl_files(tmp_path)
    time = np.linspace(0, 25e-6, 25001)
    write_raw(tmp_path / "wake.raw", ("Transient Analysis", {
        "time": time, "ibias": np.full(time.size, 10e-6),
        "i(isink)": dl_sink(time, design.DL_LINK, 2e-6),
        "window": np.where(time > design.DL_STEP_T, 1.0, 0.0)}))
    code, figures, err = run(tmp_path, "dl_alone", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "wake.raw" in err and "window" in err


def test_dl_alone_bias_never_starts(tmp_path, monkeypatch, capsys):
    dl_files(tmp_path)
    time = np.linspace(0, 25e-6, 25001)
    write_raw(tmp_path / "en.raw", ("Transient Analysis", {
        "time": time, "ibias": np.zeros(time.size),
        "i(isink)": np.zeros(time.size), "window": dl_window(time, DL_WINDOW_EN)}))
    code, figures, err = run(tmp_path, "dl_alone", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "en.raw" in err and "bias" in err


def test_dl_alone_held_at_clamp(tmp_path, monkeypatch, capsys):
    # a loop of the wrong sign sits at its floor: no sink gm, and it never reaches the mean
    dl_files(tmp_path)
    time = np.linspace(0, 25e-6, 2501)
    write_raw(tmp_path / "wake.raw", ("Transient Analysis", {
        "time": time, "ibias": np.full(time.size, 10e-6),
        "i(isink)": np.full(time.size, DL_FLOOR), "window": dl_window(time, DL_WINDOW)}))
    light = np.linspace(0, 400e-6, 401)
    write_raw(tmp_path / "sweep.raw", ("DC transfer characteristic", {
        "i(i-sweep)": light, "ibias": np.full(light.size, 10e-6),
        "i(isink)": np.full(light.size, DL_CEILING), "v(vint)": np.full(light.size, 0.9),
        "vdiff": 1e3 * (light - DL_CEILING), "idd": np.full(light.size, 15e-6),
        "v(supply)": np.full(light.size, 3.3)}))
    code, figures, err = run(tmp_path, "dl_alone", monkeypatch, capsys)
    assert code == 0, err
    assert "gm_k_small_us" not in figures and "gm_k_large_us" not in figures
    assert figures["wake_us"] == pytest.approx(24.0)
    assert figures["floor_ua"] == pytest.approx(250.0)


def test_dl_alone_bias_in_sweep(tmp_path, monkeypatch, capsys):
    dl_files(tmp_path, sweep_bias=5e-6)
    code, figures, err = run(tmp_path, "dl_alone", monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "sweep.raw" in err and "outside" in err


# EVERY BENCH

def mode_files(folder):
    """The adaptive mode's records, every one a clean result."""
    settings = design.MODE_PATTERNS["light_back"]
    bits = np.asarray(prbs.mode_pattern("light_back"), dtype=bool)
    time = np.arange(0, settings["start"] + (bits.size + 2) * PERIOD, 50e-12)
    index = np.clip(np.floor((time - settings["start"] - 0.5e-9) / PERIOD).astype(int), -1,
                    bits.size - 1)
    vdiff = np.where(index < 0, -8e-3, np.where(bits[np.maximum(index, 0)], 20e-3, -20e-3))
    write_raw(folder / "light_back.raw", ("Transient Analysis", {"time": time, "vdiff": vdiff}))
    time = np.linspace(0, 25e-6, 2501)
    step = design.ACQUIRE_STEP_T
    vdiff = np.where(time < step, -8e-3, 12e-3 * np.exp(-(time - step) / 2.5e-6))
    write_raw(folder / "acquire.raw", ("Transient Analysis", {"time": time, "vdiff": vdiff}))
    time = np.linspace(0, 2e-6, 201)
    write_raw(folder / "power.raw", ("Transient Analysis", {
        "time": time, "pfixed": np.full(time.size, 12.7e-3),
        "padaptive": np.full(time.size, 12.8e-3)}))


def all_files(folder, current):
    dl_files(folder, current)
    bias(folder, current, **AC_BIAS)
    ac_file(folder)
    write_raw(folder / "zin.raw", ("AC Analysis", {
        "frequency": FREQ, "zin": rl_parallel_c(FREQ, 42.0, 30e-9, 0.8e-12)}))
    loop_files(folder, 0.9, 1.5, 0.5, 0.3)
    write_raw(folder / "noise.raw", ("Noise Spectral Density Curves", {
        "frequency": FREQ, "onoise_spectrum": np.full(FREQ.size, 1e-8)}))
    link_file(folder)
    mode_files(folder)
    time = np.linspace(0, 1e-6, 20001)
    for name in ("thd", "offset"):
        write_raw(folder / f"{name}.raw", ("Transient Analysis", {
            "time": time, "vdiff": tone(time, {1: (0.05, 0.0), 2: (0.001, 0.0)})}))


@pytest.mark.parametrize("bench", [name for name in post.BENCHES if name not in post.UNBIASED])
def test_bias_checked_first(tmp_path, monkeypatch, capsys, bench):
    all_files(tmp_path, 10e-6)
    code, figures, err = run(tmp_path, bench, monkeypatch, capsys)
    assert code == 0 and figures, err
    bias(tmp_path, 14e-6, **AC_BIAS)
    code, figures, err = run(tmp_path, bench, monkeypatch, capsys)
    assert_failed(code, figures, err)
    assert "bias.raw" in err and "outside" in err
