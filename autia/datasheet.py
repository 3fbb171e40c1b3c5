import re
import sys
import tomllib
from pathlib import Path
from string import Template
from typing import NamedTuple

import numpy as np

from autia import design, measure, post, prbs
from autia.measure import MeasureError
from autia.post import PostError
from autia.rawfile import RawFileError
from autia.runs import (RunError, cells_source, corner_text, read_json,
                        read_lines, read_report, read_table, read_values, run_folders)

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/autia.toml")
COMMAND = "signoff run signoff/autia.toml"
TEMPLATE = ROOT / "doc" / "templates" / "datasheet.md"
TYPICAL = "tt"
TOP = "autia_rx"
BLOCKS = ("autia_bias", "autia_core", "autia_ctrl", "autia_dl", "autia_post", "autia_sf")  # the receiver's cells
PORTS = (
    ("vdd", "supply", "the MCU's 3.3 V I/O supply"),
    ("vss", "ground", ""),
    ("vddl", "supply", "the MCU's 1.2 V core supply, for the control inputs only"),
    ("en", "input", "vddl domain; high: receiver on, low: power-down"),
    ("auto", "input", "vddl domain; high: adaptive decision level, low: the fixed 20 uA reference"),
    ("iin", "input", "photodiode cathode, with the anode on vss"),
    ("outp", "output", "source follower, above outn for a one"),
    ("outn", "output", "source follower"),
)
COMPARATOR_LOAD = 200e-15  # per output, F
PNG_LIMIT = 100_000  # bytes
THD_HEADER = ["corner", "dc_ua", "amplitude_ua_pp", "thd_dbc"]
FIT_KEYS = ("zt", "f0", "q", "a3", "vos", "rin", "in_psd", "vcm", "iref", "tau")
LEVEL_FIGURES = ("threshold_ua", "iin_v")
MODEL_FIGURES = ("bw_mhz", "transistor_bw_mhz", "bw_err_pct", "zt_db", "transistor_zt_db",
                 "fit_error_db")


class DatasheetError(RunError):
    pass


class Row(NamedTuple):
    name: str
    bench: str
    about: str
    unit: str
    limit: str
    status: str
    stretch: bool
    project: bool
    at: tuple
    samples: int
    statistic: str
    corners: tuple
    values: tuple  # of Value


class Spread(NamedTuple):
    low: float
    low_corner: str
    typical: tuple  # the typical corner's values, empty where the row does not hold there
    high: float
    high_corner: str


# CONFIGURATION

def load_config(path):
    """(corners, rows, benches) of a sign-off configuration, the included limits first as signoff orders them.

    Included paths are relative to the project's root, the folder above the configuration's.
    """
    path = Path(path)
    root = path.resolve().parent.parent
    try:
        own = tomllib.loads(path.read_text())
        includes = own.get("include", [])
        includes = [includes] if isinstance(includes, str) else includes
        parts = [tomllib.loads((root / name).read_text()) for name in includes] + [own]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = [corner for part in parts for corner in part.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    rows = []
    for index, part in enumerate(parts):
        project = index == len(parts) - 1 and len(parts) > 1
        for spec in part.get("spec", []):
            rows.append(dict(spec, project=project))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    benches = [bench for part in parts for bench in part.get("bench", [])]
    return corners, rows, benches


# SIGN-OFF TABLES

def join_rows(config_rows, corners, table_rows, values):
    """The configuration's rows, each with its sign-off table line and its values.

    The table names a row by its description only, and two rows may share one, so the table is
    read in the configuration's order and every description and unit must agree.
    """
    if len(table_rows) != len(config_rows):
        raise DatasheetError(f"the sign-off table has {len(table_rows)} rows, the configuration "
                             f"{len(config_rows)}: the run is not of this configuration")
    names = [spec["name"] for spec in config_rows]
    extra = sorted(set(values) - set(names))
    if extra:
        raise DatasheetError(f"values.csv has rows the configuration lacks: {', '.join(extra)}")
    rows = []
    for spec, line in zip(config_rows, table_rows):
        name = spec["name"]
        if line.about != spec.get("about", ""):
            raise DatasheetError(f"row {name}: the sign-off table's line {line.about[:50]!r} "
                                 "is not this row's description")
        if line.unit != spec.get("unit", ""):
            raise DatasheetError(f"row {name}: unit {line.unit!r} in the table, "
                                 f"{spec.get('unit', '')!r} in the configuration")
        found = values.get(name)
        if not found:
            raise DatasheetError(f"row {name}: no values in values.csv "
                                 f"(the sign-off table says {line.status!r})")
        expected = tuple(spec.get("corners", corners))
        rows.append(Row(
            name=name, bench=spec["figure"].split(".")[0], about=line.about, unit=line.unit,
            limit=line.limit, status=line.status, stretch=bool(spec.get("stretch")),
            project=spec["project"], at=tuple((key, str(value)) for key, value in spec.get("at", {}).items()),
            samples=int(spec.get("samples", 0)), statistic=spec.get("statistic", ""),
            corners=expected, values=tuple(found)))
        spread(rows[-1])
    return rows


# CORNERS

def spread(row, typical=TYPICAL):
    """Least and greatest value over the row's corners, with their corners, and the typical one's.

    A plain row holds one value at each corner. A mismatch row holds two, the ends of its
    statistic's band (mean -/+ 3 sigma), so its least and greatest are the bands' outer ends.
    """
    per_corner = {}
    for value in row.values:
        per_corner.setdefault(value.corner, []).append(value.value)
    missing = [corner for corner in row.corners if corner not in per_corner]
    extra = [corner for corner in per_corner if corner not in row.corners]
    if missing or extra:
        raise DatasheetError(f"row {row.name}: values at {', '.join(per_corner) or 'no corner'}, "
                             f"the row holds at {', '.join(row.corners)}")
    count = 2 if row.samples else 1
    for corner, found in per_corner.items():
        if len(found) != count:
            raise DatasheetError(f"row {row.name}: {len(found)} values at {corner}, expected {count}")
    low = {corner: min(found) for corner, found in per_corner.items()}
    high = {corner: max(found) for corner, found in per_corner.items()}
    low_corner, low_value = measure.worst({c: low[c] for c in row.corners}, "min")
    high_corner, high_value = measure.worst({c: high[c] for c in row.corners}, "max")
    middle = tuple(sorted(per_corner[typical])) if typical in per_corner else ()
    return Spread(low_value, low_corner, middle, high_value, high_corner)


def pick_corner(values, key):
    """(corner, value) of the smallest ('min') or largest ('max') figure; ties go to the earlier corner."""
    try:
        return measure.worst(values, key)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def row_by_name(rows, name):
    found = [row for row in rows if row.name == name]
    if len(found) != 1:
        raise DatasheetError(f"the configuration has {len(found)} rows named {name}")
    return found[0]


def plain_values(row):
    """{corner: value} of a row with one value a corner."""
    if row.samples:
        raise DatasheetError(f"row {row.name} is a mismatch row")
    return {value.corner: value.value for value in row.values}


# NETLISTS

def source_label(kinds, model=False):
    """'extracted receiver' when every block is extracted, else the extracted and the schematic
    cells by name, as 'extracted autia_core, autia_post; schematic autia_bias, autia_sf'."""
    extracted = sorted(cell for cell, kind in kinds.items() if kind == "extracted")
    schematic = sorted(cell for cell, kind in kinds.items() if kind != "extracted")
    if set(BLOCKS) <= set(extracted) and not schematic:
        return "model, fitted on the extracted receiver" if model else "extracted receiver"
    label = "; ".join(f"{kind} {', '.join(cells)}" for kind, cells
                      in (("extracted", extracted), ("schematic", schematic)) if cells)
    return f"model, fitted on {label}" if model else label


def row_source(run, row, model_benches):
    labels = set()
    for value in row.values:
        for folder in run_folders(run, row.bench, value):
            labels.add(source_label(cells_source(folder / "cells.spice"), row.bench in model_benches))
    if len(labels) != 1:
        raise DatasheetError(f"row {row.name}: its runs simulated different netlists: "
                             f"{', '.join(sorted(labels))}")
    return labels.pop()


# README AND TEMPLATES

def readme_opening(path):
    """(description, block diagram) of a README: the first paragraph after its title and its first
    fenced block with the fences, both before its first section."""
    path = Path(path)
    lines = read_lines(path)
    opening = []
    for line in lines:
        if line.startswith("## "):
            break
        opening.append(line)
    titles = [index for index, line in enumerate(opening) if line.startswith("# ")]
    if not titles:
        raise DatasheetError(f"{path}: no '# ' title")
    paragraph = []
    for line in opening[titles[0] + 1:]:
        if not line.strip():
            if paragraph:
                break
            continue
        if line.startswith(("```", "#")):
            break
        paragraph.append(line)
    if not paragraph:
        raise DatasheetError(f"{path}: no description paragraph after the title")
    fences = [index for index, line in enumerate(opening) if line.startswith("```")]
    if len(fences) < 2:
        raise DatasheetError(f"{path}: no fenced block diagram before the first section")
    return "\n".join(paragraph), "\n".join(opening[fences[0]:fences[1] + 1])


def fill_template(path, values, error=DatasheetError):
    """The template at path with its placeholders filled from values.

    A placeholder without a value and a value without a placeholder are both errors, so that no
    figure goes missing from the text unnoticed.
    """
    path = Path(path)
    try:
        template = Template(path.read_text())
    except OSError as problem:
        raise error(f"{path}: {problem.strerror or problem}") from None
    if not template.is_valid():
        raise error(f"{path}: a '$' that starts no placeholder (write $$ for a dollar sign)")
    names = set(template.get_identifiers())
    unfilled = sorted(names - set(values))
    if unfilled:
        raise error(f"{path}: no value for {', '.join('$' + name for name in unfilled)}")
    unused = sorted(set(values) - names)
    if unused:
        raise error(f"{path}: no placeholder for {', '.join(unused)}")
    return template.substitute({name: str(value) for name, value in values.items()})


def shown(path):
    """A path inside the project relative to its root, any other as it is."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# LOGS AND RECORDS

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path):
    """{name: value} of a log that prints 'name = number' lines and nothing else."""
    path = Path(path)
    lines = read_lines(path)
    figures = {}
    for number, line in enumerate(lines, 1):
        match = FIGURE_LINE.match(line.strip())
        try:
            if not match:
                raise ValueError
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unread line {line[:60]!r}") from None
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def figure(path, name):
    figures = read_figures(path)
    if name not in figures:
        raise DatasheetError(f"{path}: no {name}")
    return figures[name]


def read_fit(folder, corner):
    """(parameters, figures) of the model bench at one corner, from fit.json and command.log."""
    path = Path(folder) / "fit.json"
    record = read_json(path)
    if record.get("corner") != corner:
        raise DatasheetError(f"{path}: fitted at {record.get('corner')!r}, not {corner}")
    parameters = record.get("parameters", {})
    missing = [key for key in FIT_KEYS if not isinstance(parameters.get(key), (int, float))]
    if missing:
        raise DatasheetError(f"{path}: no parameter {', '.join(missing)}")
    figures = read_figures(Path(folder) / "command.log")
    missing = [key for key in MODEL_FIGURES if key not in figures]
    if missing:
        raise DatasheetError(f"{Path(folder) / 'command.log'}: no {', '.join(missing)}")
    return {key: float(parameters[key]) for key in FIT_KEYS}, figures


def read_thd_amplitude(path):
    """{corner: (amplitude_ua_pp array, thd_dbc array)} from the model records' THD sweep."""
    path = Path(path)
    lines = read_lines(path)
    if not lines or not lines[0].startswith("# generated"):
        raise DatasheetError(f"{path}: first line is not '# generated ...'")
    if len(lines) < 2 or lines[1].split(",") != THD_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(THD_HEADER)}")
    sweeps = {}
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        try:
            if len(fields) != len(THD_HEADER):
                raise ValueError
            corner = fields[0]
            dc, amplitude, thd = (float(field) for field in fields[1:])
            if not (corner and np.isfinite([dc, amplitude, thd]).all() and amplitude > 0):
                raise ValueError
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unread line {line[:60]!r}") from None
        sweeps.setdefault(corner, []).append((amplitude, thd))
    if not sweeps:
        raise DatasheetError(f"{path}: no points")
    result = {}
    for corner, points in sweeps.items():
        points.sort()
        result[corner] = (np.array([p[0] for p in points]), np.array([p[1] for p in points]))
    return result


def first_line(path):
    try:
        with open(path) as handle:
            return handle.readline().strip()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None


LIMIT_PART = re.compile(r"^at (least|most) (\S+)$")


def limit_bounds(text):
    """(low, high) of a sign-off limit such as 'at least -10, at most 10'; None where unbounded."""
    low = high = None
    parts = [part.strip() for part in text.split(",")]
    for part in parts:
        match = LIMIT_PART.match(part)
        try:
            if not match:
                raise ValueError
            number = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"unread limit {text!r}") from None
        if match.group(1) == "least":
            low = number
        else:
            high = number
    return low, high


# WAVEFORMS

def _plot(folder, name, vectors, kind):
    try:
        return post.read_plot(Path(folder), name, vectors, kind)
    except (RawFileError, PostError) as error:
        raise DatasheetError(str(error)) from None


def transimpedance(folder):
    plot = _plot(folder, "ac.raw", ("frequency", "vdiff"), "ac")
    return plot["frequency"], np.abs(plot["vdiff"])


def input_impedance(folder):
    plot = _plot(folder, "zin.raw", ("frequency", "zin"), "ac")
    zin = plot["zin"]
    return plot["frequency"], np.abs(zin), np.degrees(np.unwrap(np.angle(zin)))


def noise_density(noise_freq, onoise, ac_freq, zt):
    """Input noise current density, A/sqrt(Hz): output noise over |Zt| at the same frequency."""
    noise_freq, onoise = measure.checked_frequencies(noise_freq, onoise, "noise density")
    ac_freq, zt = measure.checked_frequencies(ac_freq, zt, "noise density")
    if noise_freq[0] < ac_freq[0] * (1 - 1e-9) or noise_freq[-1] > ac_freq[-1] * (1 + 1e-9):
        raise DatasheetError("noise density: the noise sweep reaches outside the ac sweep")
    gain = np.exp(np.interp(np.log(noise_freq), np.log(ac_freq), np.log(np.abs(zt))))
    return noise_freq, np.abs(onoise) / gain


def input_noise(folder):
    noise = _plot(folder, "noise.raw", ("frequency", "onoise_spectrum"), "noise")
    ac = _plot(folder, "ac.raw", ("frequency", "vdiff"), "ac")
    try:
        return noise_density(noise["frequency"], noise["onoise_spectrum"],
                             ac["frequency"], ac["vdiff"])
    except MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None


def fold_eye(time, v, start, period, delay, count):
    """Traces two bits long, one for each pair of sent bits, each starting half a bit before the
    even bit's sampling instant, so both instants fall at 0.5 and 1.5 bit periods.

    Returns (x, [trace, ...]) on a grid of 200 points a bit, x in seconds from the trace's start.
    A pair whose trace the record does not hold whole is an error.
    """
    time, v = measure.checked_times(time, v, "eye fold")
    if not (period > 0 and delay >= 0 and count >= 2):
        raise DatasheetError("eye fold: period and count must be positive, delay not negative")
    x = np.arange(400) * (2 * period / 400)
    traces = []
    for k in range(0, count - 1, 2):
        origin = start + k * period + delay - period / 2
        if origin < time[0] or origin + x[-1] > time[-1]:
            raise DatasheetError(f"eye fold: bits {k} and {k + 1} lie outside the record")
        traces.append(np.interp(origin + x, time, v))
    return x, traces


def eye(folder):
    plot = _plot(folder, "link.raw", ("time", "vdiff"), "tran")
    delay = figure(Path(folder) / "post.log", "delay_ns") * 1e-9
    x, traces = fold_eye(plot["time"], plot["vdiff"], design.LINK_START, design.BIT_PERIOD,
                         delay, len(prbs.pattern()))
    return x, traces, delay


def startup(folder):
    """{start: (time from the supply's reaching its 90 % or the release, ibias)}."""
    starts = {}
    for name in design.STARTS:
        plot = _plot(folder, f"startup_{name}.raw", ("time", "ibias", "vdd"), "tran")
        try:
            reference = measure.reach_time(plot["time"], plot["vdd"], design.STARTUP_SUPPLY)
        except MeasureError as error:
            raise DatasheetError(f"{folder}/startup_{name}.raw: {error}") from None
        starts[name] = (plot["time"] - reference, plot["ibias"])
    return starts


def offset_samples(run, value):
    return np.array([figure(folder / "post.log", "vos_mv") for folder in run_folders(run, "offset", value)])


def model_response(folder):
    """(freq, |Zt| of the transistors, |Zt| of the fitted model) from the model bench's own runs."""
    transistor = _plot(Path(folder) / "ac", "ac.raw", ("frequency", "vdiff"), "ac")
    model = _plot(Path(folder) / "model", "model_ac.raw", ("frequency", "vdiff"), "ac")
    if not np.array_equal(transistor["frequency"], model["frequency"]):
        raise DatasheetError(f"{folder}: the model's and the transistors' sweeps differ")
    return transistor["frequency"], np.abs(transistor["vdiff"]), np.abs(model["vdiff"])


# RUN

def top_ports(path):
    path = Path(path)
    lines = read_lines(path)
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", TOP]:
            return tuple(words[2:])
    raise DatasheetError(f"{path}: no .subckt {TOP}")


def folder_source(folders, model=False):
    labels = {source_label(cells_source(Path(folder) / "cells.spice"), model) for folder in folders}
    if len(labels) != 1:
        raise DatasheetError(f"{', '.join(map(str, folders))}: different netlists: "
                             f"{', '.join(sorted(labels))}")
    return labels.pop()


# DOCUMENT

def number(value):
    return f"{value:.4g}"


def conditions(row):
    notes = [f"at {name}={value}" for name, value in row.at]
    if row.samples:
        notes.append(f"mismatch, mean -/+ 3 sigma of {row.samples} samples"
                     if row.statistic == "3sigma" else
                     f"mismatch, {row.statistic or 'every one'} of {row.samples} samples")
    if row.stretch:
        notes.append("stretch, gates nothing")
    return ", ".join(notes)


def levels_table(levels, corner_names):
    """The decision threshold and the input pin's DC level at each corner, from the ac runs."""
    lines = ["| corner | decision threshold (uA) | iin DC level (V) |", "|---|---|---|"]
    for corner in corner_names:
        figures = levels[corner]
        missing = [name for name in LEVEL_FIGURES if name not in figures]
        if missing:
            raise DatasheetError(f"ac at {corner}: no {', '.join(missing)} in its post.log")
        lines.append(f"| {corner} | {number(figures['threshold_ua'])} | {number(figures['iin_v'])} |")
    return lines


MODE_ROWS = ("powerdown_current", "wakeup_fixed", "wakeup_adaptive", "adaptive_extra_power",
             "adaptive_small_margin", "adaptive_large_margin")


def modes_table(rows):
    """The three modes with their current or extra power, wake-up time and range, from the
    mode rows' values at every corner they hold."""
    found = {name: row_by_name(rows, name) for name in MODE_ROWS}
    spreads = {name: spread(row) for name, row in found.items()}

    def typical_and_worst(name):
        value = spreads[name]
        typical = " to ".join(number(v) for v in dict.fromkeys(value.typical)) or "-"
        return f"{typical} typ, {number(value.high)} max ({value.high_corner})"

    least_margin = min(spreads["adaptive_small_margin"].low, spreads["adaptive_large_margin"].low)
    return [
        "| mode | en | auto | supply | wake-up from en (us) | photocurrent |",
        "|---|---|---|---|---|---|",
        f"| power-down | low | any | vdd {typical_and_worst('powerdown_current')} uA, dark "
        "to 400 uA of light | | any; the pin held within 0.1 V of vss |",
        f"| fixed | high | low | the power row above | {typical_and_worst('wakeup_fixed')} "
        "| 0 to 40 uA against the 20 uA reference |",
        f"| adaptive | high | high | {typical_and_worst('adaptive_extra_power')} mW more "
        f"than fixed | {typical_and_worst('wakeup_adaptive')} | 0 to 24 uA up to 0 to 400 uA "
        f"of DC-balanced data, margin {number(least_margin)} mV or more |",
    ]


def electrical_table(rows, sources, corner_names):
    lines = ["| row | description | conditions | min | typ (tt) | max | limit | unit | source | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        result = spread(row)
        typical = " to ".join(number(value) for value in result.typical)
        if tuple(row.corners) != tuple(corner_names):
            only = f"{', '.join(row.corners)} only"
        else:
            only = ""
        notes = ", ".join(part for part in (conditions(row), only) if part)
        about = row.about.replace("|", "\\|")
        lines.append(
            f"| {row.name} | {about} | {notes} | {number(result.low)} ({result.low_corner}) "
            f"| {typical} | {number(result.high)} ({result.high_corner}) | {row.limit} "
            f"| {row.unit} | {sources[row.name]} | {row.status} |")
    return lines


def build(run, doc, config=CONFIG, command=COMMAND):
    """Reads every input first, then fills the template, draws the plots and writes
    doc/datasheet.md."""
    run, doc = Path(run), Path(doc)
    problems = []

    def attempt(function, *args):
        try:
            return function(*args)
        except RunError as error:
            problems.append(str(error))
            return None

    # SIGN-OFF RUN
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such run folder")
    verdict = attempt(read_report, run / "report.json")
    corners, config_rows, benches = load_config(config)
    corner_names = [corner["name"] for corner in corners]
    if TYPICAL not in corner_names:
        raise DatasheetError(f"{config}: no corner {TYPICAL}")
    model_benches = {bench["name"] for bench in benches if "command" in bench}
    values = attempt(read_values, run / "spec" / "values.csv", corner_names)
    table = attempt(read_table, run / "spec" / "table.md")
    rows = attempt(join_rows, config_rows, corner_names, table, values) \
        if values is not None and table is not None else None
    sources = {}
    for row in rows or []:
        sources[row.name] = attempt(row_source, run, row, model_benches)
    root = Path(config).resolve().parent.parent
    ports = attempt(top_ports, root / "cells" / f"{TOP}.sp")
    if ports is not None and ports != tuple(port for port, _, _ in PORTS):
        problems.append(f"{TOP} has ports {' '.join(ports)}, the datasheet "
                        f"{' '.join(port for port, _, _ in PORTS)}")
    description, block_diagram = attempt(readme_opening, root / "README.md") or (None, None)

    # WAVEFORMS
    spec = run / "spec"
    ac = {c: attempt(transimpedance, spec / "ac" / c) for c in corner_names}
    modes_lines = attempt(modes_table, rows) if rows else None
    levels = {c: attempt(read_figures, spec / "ac" / c / "post.log") for c in corner_names}
    levels_lines = attempt(levels_table, levels, corner_names) \
        if all(found is not None for found in levels.values()) else None
    zin = {c: attempt(input_impedance, spec / "zin" / c) for c in corner_names}
    noise = {c: attempt(input_noise, spec / "noise" / c) for c in corner_names}
    sources_ac = attempt(folder_source, [spec / "ac" / c for c in corner_names])
    sources_zin = attempt(folder_source, [spec / "zin" / c for c in corner_names])
    sources_noise = attempt(folder_source, [spec / "noise" / c for c in corner_names])

    eye_corners = startup_corners = offset_groups = None
    slowest = 0.0
    margins = {}
    if rows:
        margin_row = attempt(row_by_name, rows, "eye_margin")
        start_row = attempt(row_by_name, rows, "bias_startup")
        if margin_row:
            margins = plain_values(margin_row)
            narrow = pick_corner(margins, "min")[0]
            eye_corners = [TYPICAL] + ([narrow] if narrow != TYPICAL else [])
        if start_row:
            slow, slowest = pick_corner(plain_values(start_row), "max")
            startup_corners = [TYPICAL] + ([slow] if slow != TYPICAL else [])
        offset_groups = {}
        for row in rows:
            if row.bench != "offset":
                continue
            for value in row.values:
                label = " ".join([value.corner] + [f"{k}={v}" for k, v in value.at])
                if label in offset_groups:
                    offset_groups[label][2].append(value.value)
                else:
                    offset_groups[label] = (value, attempt(offset_samples, run, value), [value.value])
    eyes = {c: attempt(eye, spec / "link" / c) for c in eye_corners or []}
    starts = {c: attempt(startup, spec / "startup" / c) for c in startup_corners or []}
    sources_eye = attempt(folder_source, [spec / "link" / c for c in eye_corners or []]) \
        if eye_corners else None
    sources_start = attempt(folder_source, [spec / "startup" / c for c in startup_corners]) \
        if startup_corners else None
    sources_offset = attempt(folder_source, [folder for value, _, _ in (offset_groups or {}).values()
                                             for folder in run_folders(run, "offset", value)]) \
        if offset_groups else None

    # MODEL
    fits = {c: attempt(read_fit, spec / "model" / c, c) for c in corner_names}
    sources_model = attempt(folder_source, [spec / "model" / c for c in corner_names], True)
    sources_fit = attempt(folder_source, [spec / "model" / c for c in corner_names])
    error_corner = None
    if all(fits.values()):
        error_corner = pick_corner({c: fits[c][1]["bw_err_pct"] for c in corner_names}, "max")[0]
    model_corners = [TYPICAL] + ([error_corner] if error_corner not in (None, TYPICAL) else [])
    responses = {c: attempt(model_response, spec / "model" / c) for c in model_corners}
    thd = attempt(read_thd_amplitude, doc / "thd_amplitude.csv")
    thd_origin = attempt(first_line, doc / "thd_amplitude.csv")
    for name in ("model_records.md", "autia_core_layout.png", "autia_rx_layout.png"):
        if not (doc / name).is_file():
            problems.append(f"{doc / name}: no such file")

    limits = {}
    for name in ("transimpedance", "thd", "offset"):
        if rows:
            row = attempt(row_by_name, rows, name)
            limits[name] = attempt(limit_bounds, row.limit) if row else None
    if problems:
        raise DatasheetError("\n".join(dict.fromkeys(problems)))

    # TEXT
    typical = corners[corner_names.index(TYPICAL)]
    vdd = [corner["vdd"] for corner in corners]
    temp = [corner["temp"] for corner in corners]

    def raw(bench, name):
        return f"{run}/spec/{bench}/CORNER/{name}"

    def picked(corners_shown):
        """The corner picked beside tt, or 'tt also' where tt is the pick itself."""
        return corners_shown[-1] if len(corners_shown) > 1 else f"{TYPICAL} also"

    ports_table = [f"| port of {TOP} | kind | notes |", "|---|---|---|",
                   *[f"| {port} | {kind} | {notes} |" for port, kind, notes in PORTS]]
    conditions_table = [
        "| condition | min | typ | max | unit |",
        "|---|---|---|---|---|",
        f"| supply vdd | {min(vdd):g} | {typical['vdd']:g} | {max(vdd):g} | V |",
        f"| temperature | {min(temp):g} | {typical['temp']:g} | {max(temp):g} | C |",
        f"| photodiode capacitance | | {design.C_PD * 1e12:g} | | pF |",
        f"| photodiode series resistance | | {design.R_PD:g} | | Ohm |",
        f"| photocurrent, 0 and 1 | {design.I_ZERO * 1e6:g} | | {design.I_ONE * 1e6:g} | uA |",
        f"| bit rate, PRBS7 | | {1e-6 / design.BIT_PERIOD:g} | | Mb/s |",
        f"| photocurrent edges | | {design.EDGE * 1e12:g} | | ps |",
        f"| comparator load, each output | | {COMPARATOR_LOAD * 1e15:g} | | fF |",
    ]
    corners_table = ["| corner | conditions |", "|---|---|",
                     *[f"| {corner['name']} | {corner_text(corner)} |" for corner in corners]]

    parameters_table = ["| parameter | unit | " + " | ".join(corner_names) + " |",
                        "|---|---|" + "---|" * len(corner_names)]
    scales = (("zt", "Ohm", 1), ("f0", "MHz", 1e-6), ("q", "", 1), ("a3", "1/V^2", 1),
              ("vos", "mV", 1e3), ("rin", "Ohm", 1), ("in_psd", "pA/sqrt(Hz)", None),
              ("vcm", "V", 1), ("iref", "uA", 1e6), ("tau", "us", 1e6))
    for key, unit, scale in scales:
        cells = [number(np.sqrt(fits[c][0][key]) * 1e12 if scale is None else fits[c][0][key] * scale)
                 for c in corner_names]
        name = "input noise density" if key == "in_psd" else key
        parameters_table.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
    bandwidth_table = [
        "| corner | transistors (MHz) | model (MHz) | error (%) | transistors (dBOhm) "
        "| model (dBOhm) | worst fit error (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for c in corner_names:
        f = fits[c][1]
        bandwidth_table.append(f"| {c} | {number(f['transistor_bw_mhz'])} | {number(f['bw_mhz'])} "
                               f"| {number(f['bw_err_pct'])} | {number(f['transistor_zt_db'])} "
                               f"| {number(f['zt_db'])} | {number(f['fit_error_db'])} |")

    text = fill_template(TEMPLATE, {
        "invocation": f"python3 -m autia.datasheet {run} {doc} {config}",
        "template": shown(TEMPLATE),
        "run": run,
        "description": description,
        "block_diagram": block_diagram,
        "ports_table": "\n".join(ports_table),
        "conditions_table": "\n".join(conditions_table),
        "command": command,
        "verdict": verdict,
        "corners_table": "\n".join(corners_table),
        "blocks": ", ".join(BLOCKS[:-1]) + " and " + BLOCKS[-1],
        "specification_table": "\n".join(
            electrical_table([row for row in rows if not row.project], sources, corner_names)),
        "project_table": "\n".join(
            electrical_table([row for row in rows if row.project], sources, corner_names)),
        "levels_table": "\n".join(levels_lines),
        "modes_table": "\n".join(modes_lines),
        "ac_raw": raw("ac", "ac.raw"),
        "ac_source": sources_ac,
        "zin_raw": raw("zin", "zin.raw"),
        "zin_source": sources_zin,
        "noise_raw": raw("noise", "noise.raw"),
        "noise_source": sources_noise,
        "eye_corners": " and ".join(eye_corners),
        "narrowest_eye": picked(eye_corners),
        "link_raw": raw("link", "link.raw"),
        "eye_source": sources_eye,
        "offset_source": sources_offset,
        "starts": ", ".join(design.STARTS),
        "startup_corners": " and ".join(startup_corners),
        "slowest_start": picked(startup_corners),
        "startup_raw": raw("startup", "startup_*.raw"),
        "startup_source": sources_start,
        "fit_source": sources_fit,
        "parameters_table": "\n".join(parameters_table),
        "bandwidth_table": "\n".join(bandwidth_table),
        "model_corners": " and ".join(model_corners),
        "largest_error": picked(model_corners),
        "model_source": sources_model,
        "thd_corners": " and ".join(thd),
        "thd_origin": thd_origin.lstrip("# "),
    })

    # PLOTS
    from autia import plots

    drawn = {}
    drawn["transimpedance"] = plots.transimpedance(
        doc / "datasheet_transimpedance.png", ac, limits["transimpedance"][0])
    drawn["input_impedance"] = plots.input_impedance(doc / "datasheet_input_impedance.png", zin)
    drawn["input_noise"] = plots.input_noise(doc / "datasheet_input_noise.png", noise,
                                             design.NOISE_BAND)
    panels = [(f"{c}, margin {margins[c]:.3g} mV",
               eyes[c][0], eyes[c][1], margins[c] * 1e-3) for c in eye_corners]
    drawn["eye"] = plots.eye(doc / "datasheet_eye.png", panels, design.BIT_PERIOD)
    drawn["thd_amplitude"] = plots.thd_amplitude(doc / "datasheet_thd_amplitude.png", thd,
                                                 limits["thd"][1])
    drawn["offset"] = plots.offset(doc / "datasheet_offset.png",
                                   {label: (samples, sorted(band))
                                    for label, (_, samples, band) in offset_groups.items()},
                                   limits["offset"])
    # the window holds the slowest start, read in us
    drawn["startup"] = plots.startup(doc / "datasheet_startup.png", starts,
                                     (-1e-6, max(4e-6, 1.5e-6 * slowest)))
    drawn["model"] = plots.model(doc / "datasheet_model.png", responses)
    for path in drawn.values():
        if path.stat().st_size >= PNG_LIMIT:
            raise DatasheetError(f"{path}: {path.stat().st_size} bytes, at most {PNG_LIMIT}")

    for stale in doc.glob("datasheet_*.png"):
        if stale not in drawn.values():
            stale.unlink()
    (doc / "datasheet.md").write_text(text)
    return doc / "datasheet.md"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("error: usage: python3 -m autia.datasheet RUN_FOLDER DOC_FOLDER [CONFIG]",
              file=sys.stderr)
        return 2
    try:
        path = build(*argv)
    except DatasheetError as error:
        print(f"error: datasheet:\n{error}", file=sys.stderr)
        return 1
    print(f"{path}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
