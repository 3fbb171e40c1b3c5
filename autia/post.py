import os
import sys
from pathlib import Path

import numpy as np

from autia import design, measure, prbs, rawfile
from autia.measure import MeasureError
from autia.rawfile import RawFileError


class PostError(Exception):
    pass


# FILES

def _plots(folder, name, vectors, kind, count=1):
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


def _plot(folder, name, vectors, kind):
    return _plots(folder, name, vectors, kind)[0]


def _bias(folder, extra=()):
    plot = _plot(folder, "bias.raw", ("time", "ibias") + tuple(extra), "tran")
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

def post_ac(folder):
    bias = _bias(folder, ("vcm",))
    _operating_point(folder, bias)
    ac = _plot(folder, "ac.raw", ("frequency", "vdiff"), "ac")
    zt_db, f3db = measure.bandwidth(ac["frequency"], ac["vdiff"], design.F_REF)
    return [
        ("zt_db", zt_db),
        ("bw_mhz", f3db / 1e6),
        ("vcm_v", measure.steady(bias["time"], bias["vcm"])),
    ]


def post_zin(folder):
    _operating_point(folder, _bias(folder))
    plot = _plot(folder, "zin.raw", ("frequency", "zin"), "ac")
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
        return _plots(folder, "loop_ac.raw", vectors, "ac", count=2)
    return [_plot(folder, f"loop_ac_{half}.raw", vectors, "ac") for half in ("sig", "dum")]


def post_loop(folder):
    _operating_point(folder, _bias(folder))
    peaks = {}
    for half, plot in zip(("sig", "dum"), _loop_ac(folder)):
        peaks[half] = measure.peaking(plot["frequency"], plot["iloop"], design.F_REF)
    overshoots = {}
    for half in ("sig", "dum"):
        plot = _plot(folder, f"loop_tr_{half}.raw", ("time", "iloop"), "tran")
        overshoots[half] = measure.overshoot(plot["time"], plot["iloop"], design.LOOP_STEP_T)
    return [
        ("peaking_db", measure.worst(peaks, "max")[1]),
        ("overshoot_pct", measure.worst(overshoots, "max")[1]),
        ("peaking_sig_db", peaks["sig"]),
        ("peaking_dum_db", peaks["dum"]),
    ]


def post_noise(folder):
    _operating_point(folder, _bias(folder))
    noise = _plot(folder, "noise.raw", ("frequency", "onoise_spectrum"), "noise")
    ac = _plot(folder, "ac.raw", ("frequency", "vdiff"), "ac")
    zt = 10 ** (measure.gain_db(ac["frequency"], ac["vdiff"], design.F_REF) / 20)
    rms = measure.noise_integral(noise["frequency"], noise["onoise_spectrum"], *design.NOISE_BAND)
    return [("in_rms_ua", rms / zt * 1e6)]


def post_link(folder):
    _bias(folder)
    plot = _plot(folder, "link.raw", ("time", "vdiff"), "tran")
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
    plot = _plot(folder, "thd.raw", ("time", "vdiff"), "tran")
    value = measure.thd(plot["time"], plot["vdiff"], design.THD_FREQ,
                        design.THD_HARMONICS, design.THD_SETTLE)
    return [("thd_dbc", value)]


def post_offset(folder):
    _bias(folder)
    plot = _plot(folder, "offset.raw", ("time", "vdiff"), "tran")
    return [("vos_mv", measure.steady(plot["time"], plot["vdiff"]) * 1e3)]


def post_startup(folder):
    runs = {}
    for ramp, ramp_end in (("fast", design.RAMP_FAST), ("slow", design.RAMP_SLOW)):
        name = f"startup_{ramp}.raw"
        plot = _plot(folder, name, ("time", "ibias", "istart", "isupply", "vdd"), "tran")
        time = plot["time"]
        ibias = measure.steady(time, plot["ibias"])
        try:
            measure.bias_check(ibias)
        except MeasureError as error:
            raise PostError(f"{name}: {error}") from None
        power = measure.steady(time, plot["vdd"] * plot["isupply"])
        if power <= 0:
            raise PostError(f"{name}: supply power {power:.4g} W not positive, isupply sign")
        runs[ramp] = {
            "t_start": measure.settle_time(time, plot["ibias"], ramp_end, design.STARTUP_TOL),
            "ibias": ibias,
            "istart": measure.steady(time, plot["istart"]),
            "power": power,
        }
    worst_start = measure.worst({ramp: runs[ramp]["t_start"] for ramp in runs}, "max")[1]
    largest_istart = measure.worst({ramp: runs[ramp]["istart"] for ramp in runs}, "max")[1]
    return [
        ("t_start_us", worst_start * 1e6),
        ("ibias_ua", runs["slow"]["ibias"] * 1e6),
        ("istart_ua", largest_istart * 1e6),
        ("power_mw", runs["slow"]["power"] * 1e3),
    ]


BENCHES = {
    "ac": post_ac,
    "zin": post_zin,
    "loop": post_loop,
    "noise": post_noise,
    "link": post_link,
    "thd": post_thd,
    "offset": post_offset,
    "startup": post_startup,
}


# COMMAND

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"error: usage: python3 -m autia.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = BENCHES[bench](folder)
        for name, value in figures:
            if not np.isfinite(value):
                raise PostError(f"figure {name} is {value}")
    except (RawFileError, MeasureError, PostError) as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"error: {bench}: internal {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    # figures only once every measure has passed
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
