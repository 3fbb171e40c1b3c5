from pathlib import Path

import numpy as np
import pytest

from autia import design, fit, measure, model, post, rawfile

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "autia.osdi"
PARAMS = fit.Parameters(zt=1600.0, f0=350e6, q=0.8, a3=0.1, vos=3e-3, rin=40.0, in_psd=1e-22,
                        vcm=1.5)


# DECKS

def test_block_deck_swaps_cells_for_the_signoff_netlist():
    text = (ROOT / "benches" / "ac.sp").read_text()
    deck = model.block_deck(text, "/run/header.spice", "/run/cells.spice", ROOT).splitlines()
    assert deck[0] == text.splitlines()[0]
    where = deck.index(".include /run/header.spice")
    assert deck[where + 1] == ".include /run/cells.spice"
    assert deck[where + 2] == f".include {ROOT / 'cells' / 'autia_rx.sp'}"
    assert f".include {ROOT / 'benches' / 'bias_probe.inc'}" in deck
    assert not any("../cells" in line for line in deck)


def test_block_deck_overrides_params():
    text = (ROOT / "benches" / "thd.sp").read_text()
    deck = model.block_deck(text, "h", "n", ROOT, {"thd_amp": "100u", "thd_dc": "110u"})
    assert ".param thd_dc=110u thd_amp=100u" in deck.splitlines()
    assert "thd_amp=50u" not in deck


def test_block_deck_refuses_an_unknown_param():
    text = (ROOT / "benches" / "thd.sp").read_text()
    with pytest.raises(model.SimulationError):
        model.block_deck(text, "h", "n", ROOT, {"thd_freq": "1Meg"})


def test_block_deck_refuses_a_deck_without_the_receiver():
    with pytest.raises(model.SimulationError):
        model.block_deck("title\nR1 a 0 1k\n.end\n", "h", "n", ROOT)


def test_main_refuses_without_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# VERILOG-A AGAINST ITS EQUATIONS
# These run the compiled model (make model) in ngspice; a missing model fails.

@pytest.fixture
def quiet_init(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    assert OSDI.exists(), f"{OSDI} missing: run make model"
    return tmp_path


def test_model_small_signal_matches_equations(quiet_init):
    zt_db, f3db, in_rms = model.model_figures(quiet_init / "run", PARAMS, OSDI)
    freq = np.logspace(6, 10, 2001)
    reference, expected = measure.bandwidth(freq, fit.response(freq, PARAMS.zt, PARAMS.f0,
                                                               PARAMS.q, PARAMS.rin))
    assert zt_db == pytest.approx(reference, abs=0.01)
    assert f3db == pytest.approx(expected, rel=0.005)
    target = np.sqrt(PARAMS.in_psd * 399e6)
    assert in_rms == pytest.approx(target, rel=0.15)


def test_model_noise_follows_its_density(quiet_init):
    density = fit.noise_density(0.2e-6, PARAMS.zt, PARAMS.f0, PARAMS.q, PARAMS.rin)
    _, _, in_rms = model.model_figures(quiet_init / "run", PARAMS._replace(in_psd=density), OSDI)
    assert in_rms == pytest.approx(0.2e-6, rel=0.01)


def test_model_output_sign_offset_and_common_mode(quiet_init):
    folder = quiet_init / "dc"
    deck = model.model_deck(PARAMS, OSDI).splitlines()
    control = deck.index(".control")
    # Newton stops within reltol, which at the default hides the cubic's 3 uV
    deck = deck[:control] + [".options reltol=1e-7 vntol=1e-10"] + deck[control:control + 2] + [
        "dc ipd 0 40u 20u",
        "let vdiff = v(outp) - v(outn)",
        "let vcm = (v(outp) + v(outn)) / 2",
        "write dc.raw vdiff vcm",
        ".endc",
        ".end",
    ]
    model.simulate("\n".join(deck) + "\n", folder)
    plot = rawfile.read(folder / "dc.raw")[0]
    vdiff = np.real(plot["vdiff"])
    x = PARAMS.zt * 20e-6
    expected = [-(x - PARAMS.a3 * x ** 3), 0.0, x - PARAMS.a3 * x ** 3]
    assert vdiff == pytest.approx(np.array(expected) + PARAMS.vos, abs=1e-6)
    assert np.real(plot["vcm"]) == pytest.approx(PARAMS.vcm, abs=1e-9)


def test_simulate_fails_on_a_broken_deck(quiet_init):
    with pytest.raises(model.SimulationError):
        model.simulate("broken\nN1 a b c d nomodel\n.control\nop\n.endc\n.end\n",
                       quiet_init / "broken")


# ADAPTIVE LEVEL

def _adaptive_run(folder, params, light_on, tstop):
    """The model in adaptive mode: dark, then a DC photocurrent from light_on; outp - outn."""
    deck = "\n".join([
        "autia model: adaptive level against a light step",
        params.card(),
        f".include {design.PHOTODIODE}",
        f"Ipd pd 0 pwl(0 0 {light_on:g} 0 {light_on + 10e-9:g} 20u)",
        "Xpd pd iin 0 photodiode noisy=0",
        "Ven en 0 1.2",
        "Vauto auto 0 1.2",
        "N1 iin outp outn 0 en auto autia_fit",
        "Xload outp outn comparator_load",
        ".control",
        f"pre_osdi {OSDI}",
        f"tran 10n {tstop:g} 0 10n",
        "let vdiff = v(outp) - v(outn)",
        "write adaptive.raw vdiff",
        ".endc",
        ".end",
    ]) + "\n"
    model.simulate(deck, folder)
    plot = rawfile.read(folder / "adaptive.raw")[0]
    return np.real(plot["time"]), np.real(plot["vdiff"])


def test_model_adaptive_level_settles_as_a_first_order(quiet_init):
    params = PARAMS._replace(vos=0.0, tau=2e-6)
    time, vdiff = _adaptive_run(quiet_init / "step", params, 1e-6, 21e-6)
    tau, final = fit.first_order(time, vdiff, 1.1e-6)
    assert tau == pytest.approx(2e-6, rel=0.05)
    assert final == pytest.approx(0.0, abs=1e-4)


def test_model_adaptive_level_stops_at_its_floor_in_the_dark(quiet_init):
    params = PARAMS._replace(vos=0.0, tau=2e-6)
    time, vdiff = _adaptive_run(quiet_init / "dark", params, 30e-6, 20e-6)
    # dark: the level stands at its floor, so the output reads a clear zero of Zt x Ifloor
    assert vdiff[-1] == pytest.approx(-params.zt * params.ifloor, rel=0.01)
