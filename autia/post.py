import os
import sys
from pathlib import Path

import numpy as np

from autia import design, measure, prbs, rawfile
from autia.measure import BiasError, MeasureError, NotSettledError
from autia.rawfile import RawFileError


class PostError(Exception):
    pass


# FILES

def read_plots(folder, name, vectors, kind, count=1):
    """The plots of a raw file that hold all of vectors, checked for kind."""
    path = folder / name
    plots = [plot for plot in rawfile.read(path) if all(vector in plot for vector in vectors)]
    if len(plots) != count:
        raise PostError(
            f"{path}: {len(plots)} plots hold {', '.join(vectors)}, expected {count}"
        )
    scale = {"tran": "time", "ac": "frequency", "noise": "frequency"}[kind]
    for plot in plots:
        if plot.names[0].lower() != scale:
            raise PostError(
                f"{path}: plot '{plot.name}' has scale '{plot.names[0]}', not '{scale}'"
            )
        if plot.is_complex != (kind == "ac"):
            found, expected = ("complex", "real") if plot.is_complex else ("real", "complex")
            raise PostError(f"{path}: plot '{plot.name}' is {found}, expected {expected}")
    return plots


def read_plot(folder, name, vectors, kind):
    return read_plots(folder, name, vectors, kind)[0]


def _bias(folder, extra=()):
    plot = read_plot(folder, "bias.raw", ("time", "ibias") + tuple(extra), "tran")
    try:
        measure.bias_check(measure.steady(plot["time"], plot["ibias"]))
    except MeasureError as error:
        raise PostError(f"bias.raw: {error}") from None
    return plot


def _operating_point(folder, bias):
    """The small-signal analyses run on the .op: it must hold the transient's live bias."""
    path = folder / "op.raw"
    plots = [plot for plot in rawfile.read(path) if "ibias" in plot]
    if len(plots) != 1 or plots[0].points != 1:
        raise PostError(f"{path}: expected one operating point holding ibias")
    ibias = float(plots[0]["ibias"][0])
    try:
        measure.bias_check(ibias)
    except MeasureError as error:
        raise PostError(f"op.raw: {error}") from None
    steady = measure.steady(bias["time"], bias["ibias"])
    if abs(ibias - steady) > design.OP_TOLERANCE * steady:
        raise PostError(
            f"op.raw: operating point bias {ibias * 1e6:.4g} uA is not the transient's "
            f"{steady * 1e6:.4g} uA"
        )


# BENCHES

SINK_MARGINS = ("margin_cg", "margin_dummy", "margin_ref")


def _response(folder, extra=()):
    """The bias transient, checked with its operating point, and the chain's figures."""
    bias = _bias(folder, ("vcm",) + tuple(extra))
    _operating_point(folder, bias)
    ac = read_plot(folder, "ac.raw", ("frequency", "vdiff"), "ac")
    zt_db, f3db = measure.bandwidth(ac["frequency"], ac["vdiff"], design.F_REF)
    return bias, [
        ("zt_db", zt_db),
        ("bw_mhz", f3db / 1e6),
        ("vcm_v", measure.steady(bias["time"], bias["vcm"])),
        ("peaking_db", measure.peaking(ac["frequency"], ac["vdiff"], design.F_REF)),
    ]


def post_ac(folder):
    bias, figures = _response(folder, SINK_MARGINS + ("vin", "vout"))
    margins = {name: measure.steady(bias["time"], bias[name]) for name in SINK_MARGINS}
    # the photocurrent at which outp - outn crosses zero, from the output at 20 uA
    zt = 10 ** (dict(figures)["zt_db"] / 20)
    threshold = design.I_REF - measure.steady(bias["time"], bias["vout"]) / zt
    return figures + [
        ("sink_margin_v", measure.worst(margins, "min")[1]),
        ("threshold_ua", threshold * 1e6),
        ("iin_v", measure.steady(bias["time"], bias["vin"])),
    ]


def post_macro_ac(folder):
    return _response(folder)[1]


def post_zin(folder):
    _operating_point(folder, _bias(folder))
    plot = read_plot(folder, "zin.raw", ("frequency", "zin"), "ac")
    resistance, phase = measure.input_impedance(plot["frequency"], plot["zin"], design.F_REF)
    return [("rin_ohm", resistance), ("phase_max_deg", phase)]


def _loop_ac(folder):
    single = (folder / "loop_ac.raw").exists()
    split = [(folder / f"loop_ac_{half}.raw").exists() for half in ("sig", "dum")]
    if single and any(split):
        raise PostError(f"{folder}: both loop_ac.raw and loop_ac_sig/dum.raw present")
    vectors = ("frequency", "iloop")
    if single:
        # signal half written first
        return read_plots(folder, "loop_ac.raw", vectors, "ac", count=2)
    return [read_plot(folder, f"loop_ac_{half}.raw", vectors, "ac") for half in ("sig", "dum")]


def post_loop(folder):
    _operating_point(folder, _bias(folder))
    peaks = {}
    for half, plot in zip(("sig", "dum"), _loop_ac(folder)):
        peaks[half] = measure.peaking(plot["frequency"], plot["iloop"], design.F_REF)
    overshoots = {}
    for half in ("sig", "dum"):
        plot = read_plot(folder, f"loop_tr_{half}.raw", ("time", "iloop"), "tran")
        overshoots[half] = measure.overshoot(plot["time"], plot["iloop"], design.LOOP_STEP_T)
    return [
        ("peaking_db", measure.worst(peaks, "max")[1]),
        ("overshoot_pct", measure.worst(overshoots, "max")[1]),
        ("peaking_sig_db", peaks["sig"]),
        ("peaking_dum_db", peaks["dum"]),
    ]


def post_noise(folder):
    _operating_point(folder, _bias(folder))
    noise = read_plot(folder, "noise.raw", ("frequency", "onoise_spectrum"), "noise")
    ac = read_plot(folder, "ac.raw", ("frequency", "vdiff"), "ac")
    zt = 10 ** (measure.gain_db(ac["frequency"], ac["vdiff"], design.F_REF) / 20)
    rms = measure.noise_integral(noise["frequency"], noise["onoise_spectrum"], *design.NOISE_BAND)
    return [("in_rms_ua", rms / zt * 1e6)]


def post_link(folder):
    _bias(folder)
    plot = read_plot(folder, "link.raw", ("time", "vdiff"), "tran")
    time = plot["time"]
    if time[-1] < design.LINK_STOP * (1 - 1e-9):
        raise PostError(
            f"link.raw: record ends at {time[-1] * 1e9:.6g} ns, "
            f"before the last bit's latest sample at {design.LINK_STOP * 1e9:.6g} ns"
        )
    result = measure.eye(time, plot["vdiff"], prbs.pattern(), design.LINK_START,
                         design.BIT_PERIOD, design.LATENCY_MAX, design.EYE_STEP)
    return [
        ("margin_mv", result.margin * 1e3),
        ("bit_errors", result.bit_errors),
        ("delay_ns", result.delay * 1e9),
    ]


def post_thd(folder):
    _bias(folder)
    plot = read_plot(folder, "thd.raw", ("time", "vdiff"), "tran")
    value = measure.thd(plot["time"], plot["vdiff"], design.THD_FREQ,
                        design.THD_HARMONICS, design.THD_SETTLE)
    return [("thd_dbc", value)]


def post_offset(folder):
    _bias(folder)
    plot = read_plot(folder, "offset.raw", ("time", "vdiff"), "tran")
    return [("vos_mv", measure.steady(plot["time"], plot["vdiff"]) * 1e3)]


def _start(folder, name, dead):
    """One start's figures; a start that fails gives the record's length as its time."""
    path = f"startup_{name}.raw"
    plot = read_plot(folder, path, ("time", "ibias", "istart", "isupply", "vdd"), "tran")
    time, ibias = plot["time"], plot["ibias"]
    try:
        reference = measure.reach_time(time, plot["vdd"], design.STARTUP_SUPPLY)
        if dead:
            if reference != time[0]:
                raise PostError("supply not at its value at the release")
            if abs(ibias[0]) > design.DEAD_CURRENT * design.IBIAS_DESIGN:
                raise PostError(f"core current {ibias[0] * 1e6:.4g} uA at the release, not dead")
        if time[-1] - reference < design.STARTUP_RECORD:
            raise PostError(
                f"record ends {(time[-1] - reference) * 1e6:.4g} us after the start, "
                f"shorter than {design.STARTUP_RECORD * 1e6:.4g} us"
            )
        steady = measure.steady(time, ibias)
        try:
            measure.bias_check(steady)
            biased = True
        except BiasError:
            biased = False
        try:
            if not biased:
                raise NotSettledError("bias outside its window")
            t_start = measure.settle_time(time, ibias, reference, design.STARTUP_TOL)
        except NotSettledError:
            t_start = float(time[-1] - time[0])
        power = measure.steady(time, plot["vdd"] * plot["isupply"])
        if power <= 0:
            raise PostError(f"supply power {power:.4g} W not positive, isupply sign")
        istart = measure.steady(time, plot["istart"])
    except (MeasureError, PostError) as error:
        raise PostError(f"{path}: {error}") from None
    return {"t_start": t_start, "ibias": steady, "istart": istart, "power": power, "biased": biased}


def _bias_worst(currents):
    """The lowest steady bias, or the highest where none lies below the window but one above."""
    low, high = measure.bias_window()
    lowest = measure.worst(currents, "min")[1]
    highest = measure.worst(currents, "max")[1]
    return highest if lowest >= low and highest > high else lowest


def post_startup(folder):
    runs = {name: _start(folder, name, name == "dead") for name in design.STARTS}
    figures = {key: {name: runs[name][key] for name in runs} for key in runs["dead"]}
    # a core outside its bias window draws too little to judge power by: no figure, so the row fails
    power = [("power_mw", runs["slow"]["power"] * 1e3)] if runs["slow"]["biased"] else []
    return [
        ("t_start_us", measure.worst(figures["t_start"], "max")[1] * 1e6),
        ("ibias_ua", _bias_worst(figures["ibias"]) * 1e6),
        ("istart_ua", measure.worst(figures["istart"], "max")[1] * 1e6),
    ] + power + [(f"t_start_{name}_us", runs[name]["t_start"] * 1e6) for name in design.STARTS]


BENCHES = {
    "ac": post_ac,
    "macro_ac": post_macro_ac,
    "zin": post_zin,
    "loop": post_loop,
    "noise": post_noise,
    "link": post_link,
    "thd": post_thd,
    "offset": post_offset,
    "startup": post_startup,
}


# COMMAND

def check_finite(figures):
    for name, value in figures:
        if not np.isfinite(value):
            raise PostError(f"figure {name} is {value}")


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"error: usage: python3 -m autia.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = BENCHES[bench](folder)
        check_finite(figures)
    except (RawFileError, MeasureError, PostError) as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"error: {bench}: internal {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    # figures only once every measure has passed
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
