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
    scales = {"tran": ("time",), "ac": ("frequency",), "noise": ("frequency",),
              "dc": ("i(i-sweep)", "v(v-sweep)")}[kind]
    for plot in plots:
        if plot.names[0].lower() not in scales:
            raise PostError(
                f"{path}: plot '{plot.name}' has scale '{plot.names[0]}', not '{scales[0]}'"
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


# MODES

def _currents(plot, names, t1, t2):
    """Mean of each supply current over [t1, t2]; a clearly negative one is a sign error."""
    means = {}
    for name in names:
        value = measure.window_mean(plot["time"], plot[name], t1, t2)
        if value < -design.CURRENT_SIGN_LIMIT:
            raise PostError(f"{name}: {value * 1e6:.4g} uA flows into the supply")
        means[name] = value
    return means


def post_powerdown(folder):
    names = [f"{kind}{k}" for kind in ("idd", "iddl") for k in range(1, 5)]
    names += [f"vdiff{k}" for k in range(1, 4)] + [f"pin{k}" for k in range(1, 4)]
    plot = read_plot(folder, "powerdown.raw", ("time",) + tuple(names), "tran")
    time = plot["time"]
    end = time[-1]
    off = _currents(plot, [f"{kind}{k}" for kind in ("idd", "iddl") for k in range(1, 4)],
                    end - 1e-6, end)
    fall = design.POWERDOWN_FALL
    entry = _currents(plot, ["idd4", "iddl4"], fall + design.POWERDOWN_READ[0],
                      fall + design.POWERDOWN_READ[1])
    return [
        ("idd_ua", max(off[f"idd{k}"] for k in range(1, 4)) * 1e6),
        ("iddl_ua", max(off[f"iddl{k}"] for k in range(1, 4)) * 1e6),
        ("pin_mv", max(float(np.max(np.abs(plot[f"pin{k}"]))) for k in range(1, 4)) * 1e3),
        ("vdiff_v", max(float(np.max(plot[f"vdiff{k}"])) for k in range(1, 4))),
        ("idd_entry_ua", entry["idd4"] * 1e6),
        ("iddl_entry_ua", entry["iddl4"] * 1e6),
    ] + [(f"idd_{light}_ua", off[f"idd{k}"] * 1e6)
         for k, light in enumerate(("dark", "lit", "bright"), start=1)]


def post_vddl(folder):
    names = ("idd1", "idd2", "idd3", "idd4", "iddl3", "iddl4")
    plot = read_plot(folder, "vddl.raw", ("time",) + names, "tran")
    time = plot["time"]
    t1, t2 = design.VDDL_ABSENT_READ
    absent = _currents(plot, ["idd1", "idd2"], t1, t2)
    for name in ("idd3", "iddl3"):
        _currents(plot, [name], design.VDDL_RISE_SPAN[0], design.VDDL_RISE_SPAN[1])
    rising = {name: measure.sliding_worst(time, plot[name], *design.VDDL_RISE_SPAN,
                                          design.VDDL_RISE_WINDOW)
              for name in ("idd3", "iddl3")}
    drop = design.VDDL_DROP
    dropped = _currents(plot, ["idd4", "iddl4"], drop + design.POWERDOWN_READ[0],
                        drop + design.POWERDOWN_READ[1])
    parts = {
        "absent_on": absent["idd1"], "absent_off": absent["idd2"],
        "rising": rising["idd3"], "dropped": dropped["idd4"],
    }
    return [("idd_ua", max(parts.values()) * 1e6),
            ("iddl_ua", max(rising["iddl3"], dropped["iddl4"]) * 1e6)] + \
        [(f"idd_{name}_ua", value * 1e6) for name, value in parts.items()]


def _settings(name):
    return design.MODE_PATTERNS[name], prbs.mode_pattern(name)


ORDINALS = ("first", "second", "third", "fourth")


def post_wakeup_named(folder, name):
    settings, bits = _settings(name)
    plot = read_plot(folder, "wakeup.raw", ("time", "vdiff"), "tran")
    time, vdiff = plot["time"], plot["vdiff"]
    period, t0 = design.BIT_PERIOD, settings["start"]
    starts = t0 + np.arange(len(bits)) * period
    windows = design.WAKE_WINDOWS[name]
    if time[-1] < windows[-1][1] * (1 - 1e-9):
        raise PostError(f"wakeup.raw: record ends before the last window's end")
    wakes = []
    for t_on, t_off in windows:
        # the sampling delay of the window's settled tail, its last PRBS7 period
        tail = np.nonzero((starts >= t_off - design.WAKE_TAIL) &
                          (starts <= t_off - design.LATENCY_MAX))[0]
        if tail.size == 0:
            raise PostError(f"wakeup.raw: no bit in the tail of the window at {t_on * 1e6:g} us")
        eye = measure.eye(time, vdiff, np.asarray(bits)[tail], starts[tail[0]], period,
                          design.LATENCY_MAX, design.EYE_STEP)
        wake = None
        if eye.margin >= design.WAKE_MARGIN:
            wake = measure.recovery(time, vdiff, bits, t0, period, eye.delay, t_on,
                                    t_off - design.LATENCY_MAX, design.WAKE_MARGIN)
        wakes.append(wake)
    restarts = sum(wake is not None for wake in wakes)
    # a window that never wakes has no wake-up time, so the wake-up row fails on its figure
    figures = [("restarts", restarts), ("missed", len(windows) - restarts)]
    if restarts == len(windows):
        figures.insert(0, ("wake_us", max(wakes) * 1e6))
    return figures + [(f"wake_{order}_us", wake * 1e6)
                      for order, wake in zip(ORDINALS, wakes) if wake is not None]


def post_wakeup(folder):
    return post_wakeup_named(folder, "wakeup")


def post_wakeup_adaptive(folder):
    return post_wakeup_named(folder, "wakeup_adaptive")


def _mode_eye(folder, name, raw="link.raw"):
    settings, bits = _settings(name)
    plot = read_plot(folder, raw, ("time", "vdiff"), "tran")
    stop = settings["start"] + (len(bits) - 1) * design.BIT_PERIOD + design.LATENCY_MAX
    if plot["time"][-1] < stop * (1 - 1e-9):
        raise PostError(f"{raw}: record ends before the last bit's latest sample")
    return plot, settings, bits


def post_adaptive_named(folder, name):
    _bias(folder)
    plot, settings, bits = _mode_eye(folder, name)
    result = measure.eye(plot["time"], plot["vdiff"], bits, settings["start"],
                         design.BIT_PERIOD, design.LATENCY_MAX, design.EYE_STEP)
    return [("margin_mv", result.margin * 1e3), ("bit_errors", result.bit_errors),
            ("delay_ns", result.delay * 1e9)]


def post_adaptive_small(folder):
    return post_adaptive_named(folder, "adaptive_small")


def post_adaptive_large(folder):
    return post_adaptive_named(folder, "adaptive_large")


def post_swing(folder):
    return post_adaptive_named(folder, "swing")


def post_light_back(folder):
    _bias(folder)
    plot, settings, bits = _mode_eye(folder, "light_back", "light_back.raw")
    time, vdiff = plot["time"], plot["vdiff"]
    t1, t2 = design.DARK_WINDOW
    dark = time[(time >= t1) & (time <= t2)]
    if dark.size < 2:
        raise PostError("light_back.raw: no samples in the dark window")
    dark_max = float(np.max(np.interp(dark, time, vdiff)))
    period, t0 = design.BIT_PERIOD, settings["start"]
    tail = slice(len(bits) - 127, len(bits))
    eye = measure.eye(time, vdiff, np.asarray(bits)[tail], t0 + tail.start * period, period,
                      design.LATENCY_MAX, design.EYE_STEP)
    back = measure.recovery(time, vdiff, bits, t0, period, eye.delay, t0,
                            time[-1], design.BIT_RIGHT)
    if back is None:
        raise PostError("light_back.raw: the last bit is wrong, the light never comes back")
    return [("dark_mv", dark_max * 1e3), ("back_us", back * 1e6),
            ("margin_mv", eye.margin * 1e3)]


def post_acquire(folder):
    _bias(folder)
    from autia import fit
    plot = read_plot(folder, "acquire.raw", ("time", "vdiff"), "tran")
    time, vdiff = plot["time"], plot["vdiff"]
    after = time > design.ACQUIRE_STEP_T
    if np.count_nonzero(after) < 8:
        raise PostError("acquire.raw: no record after the light step")
    distance = np.abs(vdiff - vdiff[-1])
    start = int(np.argmax(distance * after))
    inside = (np.arange(len(time)) > start) & (distance <= design.ACQUIRE_FIT_BELOW * distance[start])
    if not np.any(inside):
        raise PostError("acquire.raw: the level never comes within the fit's share of the step")
    tau, final = fit.first_order(time, vdiff, float(time[np.argmax(inside)]))
    return [("tau_us", tau * 1e6), ("final_mv", final * 1e3)]


def post_power_adaptive(folder):
    _bias(folder)
    plot = read_plot(folder, "power.raw", ("time", "pfixed", "padaptive"), "tran")
    fixed = measure.steady(plot["time"], plot["pfixed"], 0.5)
    adaptive = measure.steady(plot["time"], plot["padaptive"], 0.5)
    if fixed <= 0 or adaptive <= 0:
        raise PostError("power.raw: supply power not positive, current sign")
    return [("extra_mw", (adaptive - fixed) * 1e3), ("fixed_mw", fixed * 1e3),
            ("adaptive_mw", adaptive * 1e3)]


# These switch the bias off or start it during the record, or have no bias, so no steady bias is
# checked first.
UNBIASED = ("startup", "powerdown", "vddl", "wakeup", "wakeup_adaptive", "ctrl_alone")

# MODE CONTROL
# the outputs on, onb, adapt, fixed in each mode, and the cases of benches/ctrl_alone.sp
CTRL_OUTPUTS = ("on", "onb", "adapt", "fixed")
CTRL_MODES = {"off": (0, 1, 0, 1), "fixed": (1, 0, 0, 1), "adaptive": (1, 0, 1, 0)}
CTRL_CASES = ("seq", "absent_on", "absent_off", "rise_low", "rise_high", "drop", "write_en",
              "write_auto")


def _ctrl_mode(en, auto):
    return "off" if not en else "adaptive" if auto else "fixed"


class _CtrlRecord:
    """The control bench's record: levels judged against vdd, each wrong one counted."""

    def __init__(self, plot):
        self.plot = plot
        self.time = plot["time"]
        self.vdd = measure.steady(self.time, plot["vdd"])
        self.wrong = []

    def signal(self, case, name):
        if name in ("en_q", "auto_q", "en_qb", "auto_qb"):
            return self.plot[f"v(x{case}.{name})"]
        return self.plot[f"{name}_{case}"]

    def at(self, case, name, time):
        return float(np.interp(time, self.time, self.signal(case, name)))

    def _level(self, value, high):
        if high:
            return value >= design.CTRL_HIGH * self.vdd
        return value <= design.CTRL_LOW * self.vdd

    def check(self, case, time, mode, en, auto):
        """Every output in its mode's level and both input stages as their inputs set them, at one
        instant: en_q is en, auto_q is auto and en, as auto's stage is opened while en is low."""
        expected = dict(zip(CTRL_OUTPUTS, CTRL_MODES[mode]), en_q=en, auto_q=int(bool(auto and en)))
        for name, high in expected.items():
            if not self._level(self.at(case, name, time), high):
                self.wrong.append(f"{case} {name} at {time * 1e6:.3g} us")

    def check_below(self, case, vddl, limit, start):
        """Power-down and both input stages low wherever vddl is below limit, from start on."""
        later = (self.time >= start) & (vddl < limit)
        expected = dict(zip(CTRL_OUTPUTS, CTRL_MODES["off"]), en_q=0, auto_q=0)
        for name, high in expected.items():
            values = self.signal(case, name)[later]
            if not all(self._level(value, high) for value in values):
                self.wrong.append(f"{case} {name} with vddl below {limit:.3g} V")

    def crossing(self, case, name, rising, start):
        """The first instant after start at which a node crosses vdd / 2, or None."""
        values = self.signal(case, name) - self.vdd / 2
        sign = 1 if rising else -1
        for j in np.nonzero(self.time > start)[0]:
            if sign * values[j - 1] < 0 <= sign * values[j]:
                t0, t1 = self.time[j - 1], self.time[j]
                return float(t0 + (t1 - t0) * values[j - 1] / (values[j - 1] - values[j]))
        self.wrong.append(f"{case} {name} never {'rises' if rising else 'falls'}")
        return None

    def mean(self, vector, window):
        low, high = window
        inside = (self.time >= low) & (self.time <= high)
        if np.count_nonzero(inside) < 2:
            raise PostError(f"ctrl_alone.raw: fewer than two points in {low:g} .. {high:g} s")
        return measure.trapezoid(vector[inside], self.time[inside]) / (
            self.time[inside][-1] - self.time[inside][0])


def post_ctrl_alone(folder):
    vectors = ["time", "vdd", "idd_seq", "iddl_seq", "idd_absent_on", "idd_absent_off", "en_seq",
               "en_write", "vddl_rise_low", "vddl_rise_high", "vddl_drop", "v(xwrite_en.en_qb)",
               "v(xwrite_auto.auto_qb)"]
    for case in CTRL_CASES:
        vectors += [f"{name}_{case}" for name in CTRL_OUTPUTS]
        vectors += [f"v(x{case}.en_q)", f"v(x{case}.auto_q)"]
    plot = read_plot(folder, "ctrl_alone.raw", vectors, "tran")
    record = _CtrlRecord(plot)
    time, end = record.time, design.CTRL_END
    if time[-1] < end:
        raise PostError(f"ctrl_alone.raw: record ends at {time[-1] * 1e6:.4g} us, before {end * 1e6:.4g} us")

    # switching level: the input's level at which its set path takes its stage through vdd / 2
    levels = []
    for case, name in (("write_en", "en_qb"), ("write_auto", "auto_qb")):
        turn = record.crossing(case, name, False, design.CTRL_RAMP_START)
        if turn is not None:
            levels.append(float(np.interp(turn, time, plot["en_write"])))
    write_v = max(levels) if len(levels) == 2 else None
    limit = write_v if write_v is not None else float(plot["vddl_drop"][0])

    # input states on a full vddl
    for moment, en, auto in design.CTRL_PHASES:
        record.check("seq", moment, _ctrl_mode(en, auto), en, auto)
    rise = record.crossing("seq", "onb", False, design.CTRL_EN_RISE)
    fall = record.crossing("seq", "onb", True, design.CTRL_EN_FALL)

    # vddl absent, from the input stages high and from them low
    for case in ("absent_on", "absent_off"):
        for moment in (design.CTRL_SETTLE, end):
            record.check(case, moment, "off", 0, 0)

    # vddl rising after vdd, then dropped while on
    record.check_below("rise_low", plot["vddl_rise_low"], limit, design.CTRL_SETTLE)
    record.check("rise_low", end, "off", 0, 1)
    record.check_below("rise_high", plot["vddl_rise_high"], limit, design.CTRL_SETTLE)
    record.check("rise_high", end, "adaptive", 1, 1)
    trip_up = record.crossing("rise_high", "on", True, design.CTRL_RAMP_START)
    record.check("drop", design.CTRL_DROP_START - 0.1e-6, "adaptive", 1, 1)
    record.check_below("drop", plot["vddl_drop"], limit, design.CTRL_DROP_START)
    record.check("drop", end, "off", 0, 0)
    trip_down = record.crossing("drop", "on", False, design.CTRL_DROP_START)
    record.check("write_en", design.CTRL_RAMP_START - 0.1e-6, "off", 0, 0)
    record.check("write_en", end, "fixed", 1, 0)
    record.check("write_auto", design.CTRL_RAMP_START - 0.1e-6, "fixed", 1, 0)
    record.check("write_auto", end, "adaptive", 1, 1)

    for text in record.wrong:
        print(f"wrong: {text}", file=sys.stderr)
    figures = [("wrong_states", len(record.wrong))]
    off = [record.mean(plot["idd_seq"], window) for window in design.CTRL_OFF]
    on = [record.mean(plot["idd_seq"], window) for window in (design.CTRL_FIXED_ON, design.CTRL_ADAPTIVE_ON)]
    core = [record.mean(plot["iddl_seq"], window)
            for window in design.CTRL_OFF + (design.CTRL_FIXED_ON, design.CTRL_ADAPTIVE_ON)]
    absent = [record.mean(plot[f"idd_{case}"], (design.CTRL_SETTLE, end))
              for case in ("absent_on", "absent_off")]
    figures += [
        ("idd_off_ua", max(off) * 1e6),
        ("idd_on_ua", max(on) * 1e6),
        ("idd_absent_na", max(absent) * 1e9),
        ("iddl_na", max(core) * 1e9),
    ]
    # the edges from en's input edge to onb, the last output of the chain
    if rise is not None:
        figures.append(("t_on_ns", (rise - design.CTRL_EN_RISE) * 1e9))
    if fall is not None:
        figures.append(("t_off_ns", (fall - design.CTRL_EN_FALL) * 1e9))
    if write_v is not None:
        figures.append(("write_v", write_v))
    if trip_up is not None:
        figures.append(("trip_up_v", float(np.interp(trip_up, time, plot["vddl_rise_high"]))))
    if trip_down is not None:
        figures.append(("trip_down_v", float(np.interp(trip_down, time, plot["vddl_drop"]))))
    if write_v is not None and trip_up is not None and trip_down is not None:
        figures.append(("trip_margin_v", min(figures[-1][1], figures[-2][1]) - write_v))
    return figures



# DECISION-LEVEL LOOP

def _biased(plot, path):
    """Every point of an analysis other than the bias transient holds the bias in its window."""
    try:
        for value in (np.min(plot["ibias"]), np.max(plot["ibias"])):
            measure.bias_check(float(value))
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from None
    return plot


def _dl_plot(folder, name, vectors, kind):
    return _biased(read_plot(folder, name, ("ibias",) + tuple(vectors), kind), name)


def _at(scale, values, x, path):
    if not scale[0] <= x <= scale[-1]:
        raise PostError(f"{path}: {x:g} outside the sweep {scale[0]:g} .. {scale[-1]:g}")
    return float(np.interp(x, scale, values))


def _sink_gm(current, isink, vint, x, path):
    """dIsink/dVint about the closed loop's point at photocurrent x, over +-2 uA of it; None
    where Vint does not rise there, as at a clamp."""
    low, high = x - 2e-6, x + 2e-6
    rise = _at(current, vint, high, path) - _at(current, vint, low, path)
    if rise <= 0:
        return None
    return (_at(current, isink, high, path) - _at(current, isink, low, path)) / rise


def _time_constant(time, isink, t_step):
    """Time from the step until the sink has made 63.2 % of its move to the steady value."""
    time, isink = measure.checked_times(time, isink, "time constant")
    before = np.nonzero(time < t_step)[0]
    if before.size == 0:
        raise MeasureError("time constant: no point before the step")
    initial = isink[before[-1]]
    target = initial + (1 - np.exp(-1)) * (measure.steady(time, isink) - initial)
    after = np.nonzero((time >= t_step) & ((isink - target) * np.sign(target - initial) >= 0))[0]
    if after.size == 0:
        raise MeasureError("time constant: the sink never makes 63 % of its move")
    j = after[0]
    fraction = (target - isink[j - 1]) / (isink[j] - isink[j - 1])
    crossing = time[j - 1] + (time[j] - time[j - 1]) * fraction
    return float(crossing - t_step)


def _drift(folder, name, mean):
    """Largest move of the sink after a run of ones, over the half swing (the mean)."""
    plot = _dl_plot(folder, name, ("isink",), "tran")
    time, isink = measure.checked_times(plot["time"], plot["isink"], name)
    before = isink[time < design.DL_STEP_T]
    if before.size == 0:
        raise PostError(f"{name}: no point before the run")
    return float((np.max(isink[time >= design.DL_STEP_T]) - before[-1]) / mean * 100)


def _settle(plot, name, mean):
    """Time from the step until the sink stays within DL_SETTLE of the mean; the record's length
    if it never does."""
    time, isink = measure.checked_times(plot["time"], plot["isink"], name)
    if not time[0] <= design.DL_STEP_T < time[-1]:
        raise PostError(f"{name}: step at {design.DL_STEP_T:g} s outside the record")
    excess = np.abs(isink - mean) - design.DL_SETTLE * mean
    after = np.nonzero(time >= design.DL_STEP_T)[0]
    outside = after[excess[after] > 0]
    if outside.size == 0:
        return 0.0
    j = outside[-1]
    if j == time.size - 1:
        return float(time[-1] - design.DL_STEP_T)
    crossing = time[j] + (time[j + 1] - time[j]) * excess[j] / (excess[j] - excess[j + 1])
    return float(crossing - design.DL_STEP_T)


def _window(plot, name):
    """Opening and closing times of the preset window, the one span where window (over vdd) is
    above one half."""
    time, window = measure.checked_times(plot["time"], plot["window"], name)
    high = window > 0.5
    edges = np.nonzero(high[1:] != high[:-1])[0]
    if high[0] or edges.size != 2:
        raise PostError(f"{name}: {edges.size} window edges, expected one window")
    crossings = [time[j] + (time[j + 1] - time[j]) * (0.5 - window[j]) / (window[j + 1] - window[j])
                 for j in edges]
    return float(crossings[0]), float(crossings[1])


def _preset(plot, name):
    """The window's length and the sink just after it closes."""
    opened, closed = _window(plot, name)
    if opened < design.DL_STEP_T:
        raise PostError(f"{name}: the window opens before adapt rises")
    read = closed + design.DL_PRESET_READ
    return closed - opened, _at(plot["time"], plot["isink"], read, name)


def _started(folder, name, vectors):
    """A record in which the bias starts: its bias is judged over the record's end alone."""
    plot = read_plot(folder, name, ("ibias",) + tuple(vectors), "tran")
    try:
        measure.bias_check(measure.steady(plot["time"], plot["ibias"]))
    except MeasureError as error:
        raise PostError(f"{name}: {error}") from None
    return plot


def post_dl_alone(folder):
    _bias(folder)
    path = folder / "fixed.raw"
    plots = [plot for plot in rawfile.read(path) if "ibias" in plot and "isink" in plot]
    if len(plots) != 1 or plots[0].points != 1:
        raise PostError(f"{path}: expected one operating point holding ibias and isink")
    fixed = _biased(plots[0], "fixed.raw")

    load = read_plot(folder, "load.raw", ("frequency", "vdiff", "vdiff_ref"), "ac")
    loading = load["vdiff"] / load["vdiff_ref"]

    sweep = _dl_plot(folder, "sweep.raw", ("isink", "vint", "vdiff", "idd", "supply"), "dc")
    current, isink, vint = sweep.scale, sweep["isink"], sweep["vint"]
    if current[0] != 0:
        raise PostError(f"sweep.raw: starts at {current[0]:g} A, not in darkness")
    power = sweep["idd"] * sweep["supply"]

    headroom = _dl_plot(folder, "headroom.raw", ("isink",), "dc")
    dref, held = headroom.scale, headroom["isink"]
    if dref[0] < dref[-1]:
        raise PostError("headroom.raw: dref must fall along the sweep")
    holding = np.nonzero(held < design.DL_HOLD * held[0])[0]
    if holding.size == 0 or holding[0] == 0:
        raise PostError("headroom.raw: the sink never gives out, or does from the start")
    limit = float(dref[holding[0] - 1])

    tau = _dl_plot(folder, "tau.raw", ("isink", "vdiff"), "tran")
    try:
        time_constant = _time_constant(tau["time"], tau["isink"], design.DL_STEP_T)
        settled = measure.steady(tau["time"], tau["vdiff"])
    except MeasureError as error:
        raise PostError(f"tau.raw: {error}") from None

    wake = _dl_plot(folder, "wake.raw", ("isink", "window"), "tran")
    window, preset = _preset(wake, "wake.raw")
    woken = _started(folder, "en.raw", ("isink", "window"))
    window_en, preset_en = _preset(woken, "en.raw")

    # a loop held at a clamp has no sink gm to give, so those figures are left out
    gms = [(name, _sink_gm(current, isink, vint, x, "sweep.raw"))
           for name, x in (("gm_k_small_us", design.DL_SMALL), ("gm_k_large_us", design.DL_LARGE))]
    gms = [(name, value * 1e6) for name, value in gms if value is not None]

    return [
        ("floor_ua", isink[0] * 1e6),
        ("ceiling_ua", isink[-1] * 1e6),
        ("tau_us", time_constant * 1e6),
        ("settled_offset_mv", settled * 1e3),
        ("fixed_sink_ua", float(fixed["isink"][0]) * 1e6),
        ("fixed_idd_ua", float(fixed["idd"][0]) * 1e6),
        ("output_loss_db", -measure.gain_db(load["frequency"], loading, design.F_REF)),
        ("output_loss_edge_db", -measure.gain_db(load["frequency"], loading, design.DL_EDGE)),
        ("extra_power_mw", _at(current, power, design.DL_LINK, "sweep.raw") * 1e3),
        ("offset_small_mv", _at(current, sweep["vdiff"], design.DL_SMALL, "sweep.raw") * 1e3),
        ("offset_large_mv", _at(current, sweep["vdiff"], design.DL_LARGE, "sweep.raw") * 1e3),
    ] + gms + [
        ("vint_span_mv", (vint[-1] - vint[0]) * 1e3),
        ("dref_limit_v", limit),
        ("drift_small_pct", _drift(folder, "run12.raw", design.DL_SMALL)),
        ("drift_large_pct", _drift(folder, "run200.raw", design.DL_LARGE)),
        ("wake_us", _settle(wake, "wake.raw", design.DL_LINK) * 1e6),
        ("relight_us", _settle(_dl_plot(folder, "relight.raw", ("isink",), "tran"), "relight.raw",
                               design.DL_SMALL) * 1e6),
        ("window_us", window * 1e6),
        ("preset_ua", preset * 1e6),
        ("window_en_us", window_en * 1e6),
        ("preset_en_ua", preset_en * 1e6),
        ("wake_en_us", _settle(woken, "en.raw", design.DL_LINK) * 1e6),
    ]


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
    "powerdown": post_powerdown,
    "vddl": post_vddl,
    "wakeup": post_wakeup,
    "wakeup_adaptive": post_wakeup_adaptive,
    "adaptive_small": post_adaptive_small,
    "adaptive_large": post_adaptive_large,
    "swing": post_swing,
    "light_back": post_light_back,
    "acquire": post_acquire,
    "power_adaptive": post_power_adaptive,
    "dl_alone": post_dl_alone,
    "ctrl_alone": post_ctrl_alone,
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
