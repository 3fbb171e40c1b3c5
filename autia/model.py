import json
import os
import subprocess
import sys
import time
from pathlib import Path

from autia import design, fit, measure, post
from autia.measure import MeasureError
from autia.post import PostError
from autia.rawfile import RawFileError

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(Exception):
    pass


# DECKS

def block_deck(text, header, netlist, root=ROOT, params=None):
    """A bench deck rewritten for a command bench: the sign-off's header and netlist stand in
    for the cells, the bench's own includes get absolute paths, and params override its .param
    values."""
    params = dict(params or {})
    lines = text.splitlines()
    out = [lines[0]]
    found_top = False
    for line in lines[1:]:
        words = line.split()
        if words[:2] == [".include", "../cells/autia_rx.sp"]:
            out += [f".include {header}", f".include {netlist}",
                    f".include {root / 'cells' / 'autia_rx.sp'}"]
            found_top = True
        elif words[:1] == [".include"]:
            out.append(f".include {root / 'benches' / words[1]}")
        elif words[:1] == [".param"] and params:
            assignments = []
            for word in words[1:]:
                name, _, value = word.partition("=")
                assignments.append(f"{name}={params.pop(name, value)}")
            out.append(".param " + " ".join(assignments))
        else:
            out.append(line)
    if not found_top:
        raise SimulationError("deck does not include ../cells/autia_rx.sp")
    if params:
        raise SimulationError(f"deck has no .param {', '.join(sorted(params))}")
    return "\n".join(out) + "\n"


# en held high on the model's own node, auto tied to ground: the model on and in fixed mode
ENABLE = f"Vmodel_en model_en 0 {design.VDDL_TYPICAL:g}"


def model_deck(params, osdi=None):
    """The fitted model behind the photodiode model, loaded like the comparator."""
    load = [f"pre_osdi {osdi}"] if osdi else []
    return "\n".join([
        "autia model: fitted Verilog-A receiver behind the photodiode model",
        params.card(),
        f".include {design.PHOTODIODE}",
        "Ipd pd 0 dc 20u ac 1",
        # noiseless: the fitted input noise already holds this resistor's share
        "Xpd pd iin 0 photodiode noisy=0",
        ENABLE,
        "N1 iin outp outn 0 model_en 0 autia_fit",
        "Xload outp outn comparator_load",
        ".control",
        *load,
        "ac dec 50 1Meg 10G",
        "let vdiff = v(outp) - v(outn)",
        "write model_ac.raw vdiff",
        "noise v(outp,outn) ipd dec 50 1Meg 1G",
        "setplot noise1",
        "write model_noise.raw onoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(text, folder, init=None):
    """Runs one deck in its own folder and returns its wall time in s; ngspice's failure is an
    error. init, where given, is the folder whose .spiceinit ngspice loads."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    environment = None
    if init is not None:
        Path(init).mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(init).resolve()))
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {folder / 'run.sp'} "
                              f"(exit {result.returncode}, log {folder / 'run.log'})")
    return time.monotonic() - start


# TRANSISTORS

def transistors(folder, header, netlist, root=ROOT):
    """The block simulations that the fit takes its parameters from, at the sign-off's corner."""
    def run(bench, name=None, params=None):
        where = folder / (name or bench)
        text = (root / "benches" / f"{bench}.sp").read_text()
        simulate(block_deck(text, header, netlist, root, params), where)
        return where, dict(post.BENCHES[bench](where))

    where, ac = run("ac")
    response = post.read_plot(where, "ac.raw", ("frequency", "vdiff"), "ac")
    _, zin = run("zin")
    _, noise = run("noise")
    _, offset = run("offset")
    # the adaptive level's settling from darkness to 20 uA, for the loop's time constant
    _, acquire = run("acquire")
    thd = []
    for index, (dc, amplitude) in enumerate(design.THD_RUNS, 1):
        _, result = run("thd", f"thd_{index}", {"thd_dc": f"{dc:g}", "thd_amp": f"{amplitude:g}"})
        thd.append((dc, amplitude, result["thd_dbc"]))
    return {
        "freq": response["frequency"],
        "h": response["vdiff"],
        "zt_db": ac["zt_db"],
        "bw_mhz": ac["bw_mhz"],
        "vcm_v": ac["vcm_v"],
        "rin_ohm": zin["rin_ohm"],
        "in_rms_ua": noise["in_rms_ua"],
        "vos_mv": offset["vos_mv"],
        "tau_us": acquire["tau_us"],
        "thd": thd,
    }


# FIT

def fit_parameters(blocks):
    rin = blocks["rin_ohm"]
    zt, f0, q, error_db = fit.fit_response(blocks["freq"], blocks["h"], rin)
    in_psd = fit.noise_density(blocks["in_rms_ua"] * 1e-6, zt, f0, q, rin)
    params = fit.Parameters(zt=zt, f0=f0, q=q, a3=0.0, vos=blocks["vos_mv"] * 1e-3, rin=rin,
                            in_psd=in_psd, vcm=blocks["vcm_v"], tau=blocks["tau_us"] * 1e-6)
    params = params._replace(a3=fit.fit_compression(blocks["thd"], params))
    return params, error_db


# MODEL

def model_figures(folder, params, osdi=None):
    simulate(model_deck(params, osdi), folder)
    ac = post.read_plot(folder, "model_ac.raw", ("frequency", "vdiff"), "ac")
    zt_db, f3db = measure.bandwidth(ac["frequency"], ac["vdiff"], design.F_REF)
    noise = post.read_plot(folder, "model_noise.raw", ("frequency", "onoise_spectrum"), "noise")
    rms = measure.noise_integral(noise["frequency"], noise["onoise_spectrum"], *design.NOISE_BAND)
    return zt_db, f3db, rms / 10 ** (zt_db / 20)


def main(argv=None):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"error: model: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        blocks = transistors(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        params, error_db = fit_parameters(blocks)
        zt_db, f3db, in_rms = model_figures(folder / "model", params)
        bw_err = fit.bandwidth_error(f3db, blocks["bw_mhz"] * 1e6)
    except (SimulationError, RawFileError, MeasureError, PostError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    (folder / "autia_fit.model").write_text(params.card() + "\n")
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": params._asdict(),
              "transistors": {key: value for key, value in blocks.items()
                              if key not in ("freq", "h")}}
    (folder / "fit.json").write_text(json.dumps(record, indent=1) + "\n")

    figures = [
        ("bw_mhz", f3db / 1e6),
        ("zt_db", zt_db),
        ("bw_err_pct", bw_err),
        ("in_rms_ua", in_rms * 1e6),
        ("transistor_bw_mhz", blocks["bw_mhz"]),
        ("transistor_zt_db", blocks["zt_db"]),
        ("f0_mhz", params.f0 / 1e6),
        ("q", params.q),
        ("a3_per_v2", params.a3),
        ("vos_mv", params.vos * 1e3),
        ("rin_ohm", params.rin),
        ("fit_error_db", error_db),
        ("loop_tau_us", params.tau * 1e6),
    ]
    try:
        post.check_finite(figures)
    except PostError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
