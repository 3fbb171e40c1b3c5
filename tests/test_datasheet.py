import json
import shutil

import numpy as np
import pytest

from autia import datasheet, design, prbs, runs
from autia.datasheet import Row
from autia.runs import RunError, Value
from conftest import CASES, two_pole, write_raw

TINY = CASES / "datasheet"
CONFIG = TINY / "signoff" / "tiny.toml"
CORNERS = ["tt", "ss_hot"]
FREQ = np.logspace(6, 10, 41)


def row(values, corners=("tt", "ss_hot"), samples=0, name="figure"):
    return Row(name=name, bench="ac", about="", unit="", limit="", status="", stretch=False,
               project=False, at=(), samples=samples, statistic="3sigma" if samples else "",
               corners=tuple(corners), values=tuple(values))


def plain(corner, value):
    return Value(corner, (), "", 0, value, "")


# MIN, TYP AND MAX OVER CORNERS

@pytest.mark.parametrize("order", [1, -1])
def test_spread_plain(order):
    values = [plain("tt", 63.5), plain("ss_hot", 66.25), plain("ff_cold", 60.5)][::order]
    result = datasheet.spread(row(values, ("tt", "ss_hot", "ff_cold")))
    assert (result.low, result.low_corner) == (60.5, "ff_cold")
    assert (result.high, result.high_corner) == (66.25, "ss_hot")
    assert result.typical == (63.5,)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_mismatch_band(order):
    values = [Value(corner, (), "3sigma", 50, value, "mV") for corner, value in
              [("tt", 3.25), ("tt", -3.5), ("ss_hot", 8.75), ("ss_hot", 1.5)]][::order]
    result = datasheet.spread(row(values, samples=50))
    assert (result.low, result.low_corner) == (-3.5, "tt")
    assert (result.high, result.high_corner) == (8.75, "ss_hot")
    assert result.typical == (-3.5, 3.25)


def test_spread_row_without_typical():
    result = datasheet.spread(row([plain("ss_hot", 2.0)], ("ss_hot",)))
    assert result.typical == ()
    assert result.low == result.high == 2.0


@pytest.mark.parametrize("values", [
    [plain("tt", 1.0)],  # a corner missing
    [plain("tt", 1.0), plain("ss_hot", 2.0), plain("ff_cold", 3.0)],  # a corner too many
    [plain("tt", 1.0), plain("tt", 1.5), plain("ss_hot", 2.0)],  # two values at one corner
])
def test_spread_wrong_corners_fail(values):
    with pytest.raises(RunError):
        datasheet.spread(row(values))


def test_spread_mismatch_needs_both_ends():
    values = [Value("tt", (), "3sigma", 50, 1.0, ""), Value("ss_hot", (), "3sigma", 50, 2.0, ""),
              Value("ss_hot", (), "3sigma", 50, 3.0, "")]
    with pytest.raises(RunError, match="1 values at tt"):
        datasheet.spread(row(values, samples=50))


# CORNER PICKS

@pytest.mark.parametrize("order", [1, -1])
def test_narrowest_eye(order):
    margins = dict(list({"tt": 30.5, "ff_cold": 16.25, "ss_hot": 36.75}.items())[::order])
    assert datasheet.pick_corner(margins, "min") == ("ff_cold", 16.25)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_start(order):
    times = dict(list({"tt": 0.5, "ss_cold": 0.75, "ff_hot": 0.25}.items())[::order])
    assert datasheet.pick_corner(times, "max") == ("ss_cold", 0.75)


def test_pick_ties_go_to_the_earlier_corner():
    assert datasheet.pick_corner({"tt": 0.0, "ss_hot": 0.0}, "max")[0] == "tt"


@pytest.mark.parametrize("values", [{}, {"tt": float("nan"), "ss_hot": 1.0}])
def test_pick_without_figures_fails(values):
    with pytest.raises(RunError):
        datasheet.pick_corner(values, "min")


# SOURCE OF A FIGURE

def test_source_extracted(tmp_path):
    path = tmp_path / "cells.spice"
    shutil.copy(TINY / "cells_extracted.spice", path)
    kinds = runs.cells_source(path)
    assert kinds == {"autia_core": "extracted", "autia_bias": "schematic"}
    assert datasheet.source_label(kinds) == "extracted autia_core; schematic autia_bias"
    assert datasheet.source_label(kinds, model=True) == \
        "model, fitted on extracted autia_core; schematic autia_bias"


def test_source_schematic(tmp_path):
    path = tmp_path / "cells.spice"
    shutil.copy(TINY / "cells_schematic.spice", path)
    kinds = runs.cells_source(path)
    assert kinds["autia_core"] == "schematic"
    assert datasheet.source_label(kinds) == "schematic autia_bias, autia_core"
    assert datasheet.source_label(kinds, model=True) == \
        "model, fitted on schematic autia_bias, autia_core"


def kinds_of(extracted):
    return {cell: "extracted" if cell in extracted else "schematic" for cell in datasheet.BLOCKS}


@pytest.mark.parametrize("extracted, label", [
    (datasheet.BLOCKS, "extracted receiver"),
    (("autia_core", "autia_post", "autia_sf"),
     "extracted autia_core, autia_post, autia_sf; schematic autia_bias, autia_ctrl, autia_dl"),
    (("autia_core",),
     "extracted autia_core; schematic autia_bias, autia_ctrl, autia_dl, autia_post, autia_sf"),
    (("autia_bias", "autia_ctrl", "autia_dl", "autia_post", "autia_sf"),
     "extracted autia_bias, autia_ctrl, autia_dl, autia_post, autia_sf; schematic autia_core"),
    ((), "schematic autia_bias, autia_core, autia_ctrl, autia_dl, autia_post, autia_sf"),
])
def test_source_label(extracted, label):
    assert datasheet.source_label(kinds_of(extracted)) == label
    model = datasheet.source_label(kinds_of(extracted), model=True)
    assert model == ("model, fitted on the extracted receiver" if label == "extracted receiver"
                     else f"model, fitted on {label}")


def test_source_label_receiver_needs_every_block():
    kinds = {cell: "extracted" for cell in datasheet.BLOCKS if cell != "autia_bias"}
    assert datasheet.source_label(kinds) == \
        "extracted autia_core, autia_ctrl, autia_dl, autia_post, autia_sf"
    assert datasheet.source_label(dict(kinds_of(datasheet.BLOCKS), autia_extra="schematic")) == \
        "extracted autia_bias, autia_core, autia_ctrl, autia_dl, autia_post, autia_sf; " \
        "schematic autia_extra"


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("* autia_core, extracted by Magic\n", ""),  # unsaid origin
    lambda text: text.replace("extracted by Magic", "extracted by nokit"),  # unknown origin
    lambda text: text.replace("* The cells of bench BENCH\n", ""),  # not a cells file
    lambda text: text.split("* autia_bias")[0].replace("autia_core", "autia_other"),  # no core
])
def test_source_garbled_fails(tmp_path, edit):
    path = tmp_path / "cells.spice"
    path.write_text(edit((TINY / "cells_extracted.spice").read_text()))
    with pytest.raises(RunError):
        runs.cells_source(path)


def test_source_missing_fails(tmp_path):
    with pytest.raises(RunError, match="cells.spice"):
        runs.cells_source(tmp_path / "cells.spice")


# README AND TEMPLATES

def test_readme_opening():
    description, diagram = datasheet.readme_opening(datasheet.ROOT / "README.md")
    assert description.startswith("autia is a photocurrent receiver IP")
    assert "\n\n" not in description and "```" not in description
    lines = diagram.splitlines()
    assert lines[0] == lines[-1] == "```" and len(lines) > 3
    assert "autia_core" in diagram and "autia_bias" in diagram


def test_readme_opening_of_the_case():
    description, diagram = datasheet.readme_opening(TINY / "README.md")
    assert description == ("tiny is a receiver of two cells for the datasheet's tests. It takes a "
                           "photocurrent on iin\nand gives outp and outn.")
    assert diagram == "```\n  iin --> autia_core --> autia_post --> outp, outn\n```"


@pytest.mark.parametrize("text, message", [
    ("tiny\n\n```\nx\n```\n", "title"),
    ("# tiny\n\n```\nx\n```\n", "no description"),
    ("# tiny\n\n## Results\n\ntiny is small.\n\n```\nx\n```\n", "no description"),
    ("# tiny\n\ntiny is small.\n", "no fenced block"),
    ("# tiny\n\ntiny is small.\n\n```\nx\n", "no fenced block"),
    ("# tiny\n\ntiny is small.\n\n## Results\n\n```\nx\n```\n", "no fenced block"),
])
def test_readme_opening_garbled_fails(tmp_path, text, message):
    path = tmp_path / "README.md"
    path.write_text(text)
    with pytest.raises(RunError, match=message):
        datasheet.readme_opening(path)


def test_readme_missing_fails(tmp_path):
    with pytest.raises(RunError, match="README.md"):
        datasheet.readme_opening(tmp_path / "README.md")


def test_template_filled(tmp_path):
    path = tmp_path / "template.md"
    path.write_text("# $name\n\n${value}x at $$2\n")
    assert datasheet.fill_template(path, {"name": "tiny", "value": 2.5}) == "# tiny\n\n2.5x at $2\n"


def test_template_unfilled_placeholder_fails(tmp_path):
    path = tmp_path / "template.md"
    path.write_text("$name gives ${value} dB\n")
    with pytest.raises(RunError, match=r"no value for \$value"):
        datasheet.fill_template(path, {"name": "tiny"})


def test_template_value_without_placeholder_fails(tmp_path):
    path = tmp_path / "template.md"
    path.write_text("$name\n")
    with pytest.raises(RunError, match="no placeholder for value"):
        datasheet.fill_template(path, {"name": "tiny", "value": 1})


@pytest.mark.parametrize("text", ["costs $ 5\n", "ends in $"])
def test_template_stray_dollar_fails(tmp_path, text):
    path = tmp_path / "template.md"
    path.write_text(text)
    with pytest.raises(RunError, match="no placeholder"):
        datasheet.fill_template(path, {})


def test_template_missing_fails(tmp_path):
    with pytest.raises(RunError, match="template.md"):
        datasheet.fill_template(tmp_path / "template.md", {})


# SIGN-OFF TABLES

def test_values():
    values = runs.read_values(TINY / "run" / "spec" / "values.csv", CORNERS)
    assert values["transimpedance"] == [Value("tt", (), "", 0, 63.5, "dBOhm"),
                                        Value("ss_hot", (), "", 0, 66.25, "dBOhm")]
    assert values["bandwidth_pad"][1] == Value("ss_hot", (("cpad", "0.75p"),), "", 0, 290.5, "MHz")
    assert values["bandwidth_pad"][1].folder == "ss_hot_cpad_0.75p"
    assert values["offset"][0] == Value("tt", (), "3sigma", 3, -3.5, "mV")


def test_where_with_condition_and_samples():
    where = runs.parse_where("ff_hot vdd=3.6, 3sigma of 50 samples", ["ff_hot"])
    assert where == ("ff_hot", (("vdd", "3.6"),), "3sigma", 50)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("row,where,value,unit,netlist", "row,where,value,unit"), "header"),
    (lambda text: text.replace("63.5,dBOhm,schematic", "63.5,dBOhm"), "fields"),
    (lambda text: text.replace("63.5,", "sixty,"), "not a number"),
    (lambda text: text.replace("66.25,", "nan,"), "not finite"),
    (lambda text: text.replace("transimpedance,ss_hot", "transimpedance,ff_cold"), "unread where"),
    (lambda text: text.replace("tt cpad=0.75p", "tt at cpad"), "unread where"),
    (lambda text: text.split("\n")[0] + "\n", "no values"),
])
def test_values_garbled_fail(tmp_path, edit, message):
    path = tmp_path / "values.csv"
    path.write_text(edit((TINY / "run" / "spec" / "values.csv").read_text()))
    with pytest.raises(RunError, match=message):
        runs.read_values(path, CORNERS)


def test_table():
    rows = runs.read_table(TINY / "run" / "spec" / "table.md")
    assert len(rows) == 15
    assert rows[0].limit == "at least 60" and rows[0].status == "met on the schematic"
    assert rows[3].about == "offset, |mean| + 3 sigma"
    assert rows[3].where == "ss_hot, 3sigma of 3 samples"


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("| Status |", "|"),  # not the sign-off's header
    lambda text: text.replace("| met on the schematic |\n", "|\n", 1),  # a cell short
    lambda text: text + "a line that is no row\n",
    lambda text: "\n".join(text.splitlines()[:2]) + "\n",  # no rows
])
def test_table_garbled_fails(tmp_path, edit):
    path = tmp_path / "table.md"
    path.write_text(edit((TINY / "run" / "spec" / "table.md").read_text()))
    with pytest.raises(RunError):
        runs.read_table(path)


def test_table_missing_fails(tmp_path):
    with pytest.raises(RunError, match="table.md"):
        runs.read_table(tmp_path / "table.md")


def joined(table_edit=lambda rows: rows, values_edit=lambda values: values):
    corners, config_rows, _ = datasheet.load_config(CONFIG)
    table = table_edit(runs.read_table(TINY / "run" / "spec" / "table.md"))
    values = values_edit(runs.read_values(TINY / "run" / "spec" / "values.csv", CORNERS))
    return datasheet.join_rows(config_rows, CORNERS, table, values)


def test_join():
    rows = joined()
    assert [row.name for row in rows][6:9] == ["bandwidth_pad", "output_common_mode_low",
                                               "output_common_mode_high"]
    assert [row.name for row in rows][9:] == list(datasheet.MODE_ROWS)
    assert [row.project for row in rows].count(True) == 9
    low, high = rows[7], rows[8]
    assert (low.limit, high.limit) == ("at least 1", "at most 2")
    assert rows[3].samples == 3 and rows[3].corners == ("tt", "ss_hot")
    assert rows[6].at == (("cpad", "0.75p"),)


def test_join_swapped_descriptions_fail():
    with pytest.raises(RunError, match="description"):
        joined(table_edit=lambda rows: [rows[1], rows[0]] + rows[2:])


def test_join_missing_table_row_fails():
    with pytest.raises(RunError, match="not of this configuration"):
        joined(table_edit=lambda rows: rows[:-1])


def test_join_row_without_values_fails():
    with pytest.raises(RunError, match="model_bandwidth: no values"):
        joined(values_edit=lambda values: {k: v for k, v in values.items() if k != "model_bandwidth"})


def test_join_unknown_row_fails():
    with pytest.raises(RunError, match="lacks"):
        joined(values_edit=lambda values: dict(values, extra=values["thd"]))


# LOGS, LIMITS AND RECORDS

def test_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("margin_mv = 30.9142\nbit_errors = 0\ndelay_ns = 4.24\n")
    assert datasheet.figure(path, "delay_ns") == 4.24
    with pytest.raises(RunError, match="no vos_mv"):
        datasheet.figure(path, "vos_mv")


@pytest.mark.parametrize("text", ["", "delay_ns = 4.24\nerror: link: no eye\n", "delay_ns = four\n"])
def test_figures_garbled_fail(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(RunError):
        datasheet.figure(path, "delay_ns")


@pytest.mark.parametrize("text, bounds", [
    ("at least -10, at most 10", (-10, 10)),
    ("at most -30", (None, -30)),
    ("at least 60", (60, None)),
])
def test_limit_bounds(text, bounds):
    assert datasheet.limit_bounds(text) == bounds


@pytest.mark.parametrize("text", ["", "below 10", "at most ten", "at least 1, or so"])
def test_limit_bounds_garbled_fail(text):
    with pytest.raises(RunError):
        datasheet.limit_bounds(text)


def test_thd_amplitude():
    sweeps = datasheet.read_thd_amplitude(TINY / "thd_amplitude.csv")
    assert list(sweeps) == ["tt", "ff_cold"]
    amplitude, thd = sweeps["ff_cold"]
    assert list(amplitude) == [10, 40, 100] and list(thd) == [-78.0, -66.0, -55.5]


@pytest.mark.parametrize("edit", [
    lambda lines: lines[1:],  # no generated line
    lambda lines: [lines[0], "corner,amplitude_ua_pp,thd_dbc"] + lines[2:],
    lambda lines: lines[:2] + ["tt,60,100"],
    lambda lines: lines[:2] + ["tt,60,100,-sixty"],
    lambda lines: lines[:2] + ["tt,60,0,-60"],
    lambda lines: lines[:2],
])
def test_thd_amplitude_garbled_fails(tmp_path, edit):
    path = tmp_path / "thd_amplitude.csv"
    path.write_text("\n".join(edit((TINY / "thd_amplitude.csv").read_text().splitlines())) + "\n")
    with pytest.raises(RunError):
        datasheet.read_thd_amplitude(path)


def test_thd_amplitude_missing_fails(tmp_path):
    with pytest.raises(RunError, match="thd_amplitude.csv"):
        datasheet.read_thd_amplitude(tmp_path / "thd_amplitude.csv")


def test_report_verdict(tmp_path):
    assert runs.read_report(TINY / "run" / "report.json") == "SIGNOFF OPEN"
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "tiny"}))
    with pytest.raises(RunError, match="no verdict"):
        runs.read_report(path)


# WAVEFORM MEASURES

def test_noise_density():
    freq = np.logspace(6, 9, 31)
    onoise = np.full(freq.size, 2e-8)
    zt = 2000 * np.ones(FREQ.size)
    zt[FREQ > 1e8] = 1000
    _, density = datasheet.noise_density(freq, onoise, FREQ, zt.astype(complex))
    assert density[0] == pytest.approx(1e-11)
    assert density[-1] == pytest.approx(2e-11)


def test_noise_density_outside_ac_fails():
    with pytest.raises(RunError):
        datasheet.noise_density(np.logspace(5, 9, 5), np.ones(5), FREQ, np.ones(FREQ.size))


def nrz(bits, level=0.05, delay=2.7e-9, step=0.1e-9):
    """Levels that switch a bit period before each sampling instant, and a sample on it."""
    time = np.arange(0, START + (len(bits) + 2) * PERIOD, step)
    index = np.clip(np.floor((time - START - delay + PERIOD / 2) / PERIOD).astype(int), 0,
                    len(bits) - 1)
    return time, np.where(np.asarray(bits)[index], level, -level)


START, PERIOD = design.LINK_START, design.BIT_PERIOD


def test_eye_fold_places_both_samples():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    time, v = nrz(bits)
    x, traces = datasheet.fold_eye(time, v, START, PERIOD, 2.7e-9, len(bits))
    assert len(traces) == 4
    assert x[-1] < 2 * PERIOD
    first, second = np.searchsorted(x, 0.5 * PERIOD), np.searchsorted(x, 1.5 * PERIOD)
    for k, trace in enumerate(traces):
        assert trace[first] == pytest.approx(0.05 if bits[2 * k] else -0.05)
        assert trace[second] == pytest.approx(0.05 if bits[2 * k + 1] else -0.05)


def test_eye_fold_record_too_short_fails():
    bits = [1, 0, 1, 0]
    time, v = nrz(bits)
    with pytest.raises(RunError, match="outside the record"):
        datasheet.fold_eye(time, v, START, PERIOD, 2.7e-9, len(bits) + 4)


# WHOLE GENERATOR

def tiny_run(tmp_path):
    """The tiny run folder of tests/cases/datasheet with its raw files, and a doc folder."""
    run = tmp_path / "run"
    shutil.copytree(TINY / "run", run)
    spec = run / "spec"
    extracted = (TINY / "cells_extracted.spice").read_text()

    def folder(*parts, bench=None):
        path = spec.joinpath(*parts)
        path.mkdir(parents=True, exist_ok=True)
        (path / "cells.spice").write_text(extracted.replace("BENCH", bench or parts[0]))
        return path

    for corner, f0 in (("tt", 400e6), ("ss_hot", 300e6)):
        response = two_pole(FREQ, f0, 0.7, 1500)
        ac = folder("ac", corner)
        write_raw(ac / "ac.raw", ("AC Analysis", {"frequency": FREQ, "vdiff": response}))
        (ac / "post.log").write_text(f"zt_db = 63.5\nthreshold_ua = {20.4 if corner == 'tt' else 19.2}\n"
                                     "iin_v = 0.81\n")
        folder("ac", f"{corner}_cpad_0.75p")
        write_raw(folder("zin", corner) / "zin.raw",
                  ("AC Analysis", {"frequency": FREQ, "zin": 40 + 1j * FREQ * 1e-8}))
        noise = folder("noise", corner)
        write_raw(noise / "ac.raw", ("AC Analysis", {"frequency": FREQ, "vdiff": response}))
        write_raw(noise / "noise.raw", ("Noise Spectral Density Curves",
                                        {"frequency": FREQ[:31], "onoise_spectrum": np.full(31, 2e-8)}))
        link = folder("link", corner)
        time, v = nrz(prbs.pattern(), step=1e-9)
        write_raw(link / "link.raw", ("Transient Analysis", {"time": time, "vdiff": v}))
        (link / "post.log").write_text("margin_mv = 30\nbit_errors = 0\ndelay_ns = 2.7\n")
        folder("thd", corner)
        for index in (1, 2, 3):
            (folder("offset", f"{corner}_sample_{index}") / "post.log").write_text(f"vos_mv = {index}\n")
        for bench in ("powerdown", "wakeup", "wakeup_adaptive", "adaptive_small", "adaptive_large"):
            folder(bench, corner)
        if corner == "tt":
            folder("power_adaptive", corner)
        start = folder("startup", corner)
        time = np.linspace(0, 130e-6, 131)
        for name in design.STARTS:
            vdd = np.minimum(time / 1e-6, 1) * 3.3 if name != "dead" else np.full(time.size, 3.3)
            write_raw(start / f"startup_{name}.raw", ("Transient Analysis",
                      {"time": time, "ibias": 1e-5 * (vdd / 3.3), "vdd": vdd}))
        model = folder("model", corner)
        parameters = {key: 1.0 for key in datasheet.FIT_KEYS}
        (model / "fit.json").write_text(json.dumps({"corner": corner, "parameters": parameters}))
        (model / "command.log").write_text("".join(f"{key} = 1\n" for key in datasheet.MODEL_FIGURES))
        (model / "ac").mkdir()
        (model / "model").mkdir()
        write_raw(model / "ac" / "ac.raw", ("AC Analysis", {"frequency": FREQ, "vdiff": response}))
        write_raw(model / "model" / "model_ac.raw",
                  ("AC Analysis", {"frequency": FREQ, "vdiff": response * 1.01}))
    doc = tmp_path / "doc"
    doc.mkdir()
    shutil.copy(TINY / "thd_amplitude.csv", doc)
    shutil.copy(TINY / "model_records.md", doc)
    (doc / "autia_core_layout.png").write_bytes(b"\x89PNG\r\n")
    (doc / "autia_rx_layout.png").write_bytes(b"\x89PNG\r\n")
    return run, doc


def test_generator(tmp_path):
    run, doc = tiny_run(tmp_path)
    assert datasheet.main([str(run), str(doc), str(CONFIG)]) == 0
    text = (doc / "datasheet.md").read_text()
    # the modes table: typical and worst of each mode row, the least adaptive margin
    assert "| power-down | low | any | vdd 0.19 typ, 0.19 max (tt) uA" in text
    assert "| 0.35 typ, 0.41 max (ss_hot) |" in text
    assert "margin 12.5 mV or more |" in text
    first = text.splitlines()[0]
    assert first.startswith("<!-- generated by `make datasheet`")
    assert "from doc/templates/datasheet.md and the sign-off run in" in first
    description, diagram = datasheet.readme_opening(TINY / "README.md")
    assert f"# autia datasheet\n\n{description}\n\n{diagram}\n" in text
    assert "not the block diagram" not in text
    assert "`SIGNOFF OPEN`" in text
    assert ("| transimpedance | transimpedance at 10 MHz |  | 63.5 (tt) | 63.5 | 66.25 (ss_hot) "
            "| at least 60 | dBOhm | extracted autia_core; schematic autia_bias "
            "| met on the schematic |") in text
    assert "| offset | offset, \\|mean\\| + 3 sigma |" in text
    assert "| -3.5 (tt) | -3.5 to 3.25 | 8.75 (ss_hot) |" in text
    assert "model, fitted on extracted autia_core; schematic autia_bias" in text
    assert "| tt | 20.4 | 0.81 |\n| ss_hot | 19.2 | 0.81 |" in text
    prose = " ".join(text.split())
    assert "at tt and ss_hot (ss_hot has the narrowest eye margin)" in prose
    assert "at tt and ss_hot (ss_hot starts slowest)" in prose
    assert "at tt (tt also has the largest bandwidth error)" in prose
    for name in ("transimpedance", "input_impedance", "input_noise", "eye", "thd_amplitude",
                 "offset", "startup", "model"):
        path = doc / f"datasheet_{name}.png"
        assert 0 < path.stat().st_size < datasheet.PNG_LIMIT
        assert f"]({path.name})" in text


@pytest.mark.parametrize("missing", [
    "run/spec/link/ss_hot/link.raw", "run/spec/startup/tt/startup_dead.raw",
    "run/spec/offset/ss_hot_sample_2/post.log", "run/spec/model/tt/fit.json",
    "run/spec/ac/tt_cpad_0.75p/cells.spice", "doc/thd_amplitude.csv", "run/report.json",
    "run/spec/ac/ss_hot/post.log",
])
def test_generator_missing_input_fails(tmp_path, capsys, missing):
    run, doc = tiny_run(tmp_path)
    (tmp_path / missing).unlink()
    assert datasheet.main([str(run), str(doc), str(CONFIG)]) == 1
    assert missing.split("/")[-1] in capsys.readouterr().err
    assert not (doc / "datasheet.md").exists()
    assert not list(doc.glob("datasheet_*.png"))


def test_generator_without_readme_fails(tmp_path, capsys):
    run, doc = tiny_run(tmp_path)
    project = tmp_path / "project"
    for name in ("signoff", "cells"):
        shutil.copytree(TINY / name, project / name)
    assert datasheet.main([str(run), str(doc), str(project / "signoff" / "tiny.toml")]) == 1
    assert "README.md" in capsys.readouterr().err
    assert not (doc / "datasheet.md").exists()
    assert not list(doc.glob("datasheet_*.png"))


def test_generator_template_unfilled_fails(tmp_path, capsys, monkeypatch):
    run, doc = tiny_run(tmp_path)
    path = tmp_path / "datasheet.md"
    path.write_text(datasheet.TEMPLATE.read_text() + "\n$power\n")
    monkeypatch.setattr(datasheet, "TEMPLATE", path)
    assert datasheet.main([str(run), str(doc), str(CONFIG)]) == 1
    assert "no value for $power" in capsys.readouterr().err
    assert not (doc / "datasheet.md").exists()
    assert not list(doc.glob("datasheet_*.png"))


def test_generator_missing_corner_fails(tmp_path, capsys):
    run, doc = tiny_run(tmp_path)
    shutil.rmtree(run / "spec" / "zin" / "ss_hot")
    assert datasheet.main([str(run), str(doc), str(CONFIG)]) == 1
    assert "zin/ss_hot" in capsys.readouterr().err


def test_generator_truncated_raw_fails(tmp_path, capsys):
    run, doc = tiny_run(tmp_path)
    path = run / "spec" / "ac" / "ss_hot" / "ac.raw"
    path.write_bytes(path.read_bytes()[:-100])
    assert datasheet.main([str(run), str(doc), str(CONFIG)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_generator_mixed_netlists_fail(tmp_path, capsys):
    run, doc = tiny_run(tmp_path)
    shutil.copy(TINY / "cells_schematic.spice", run / "spec" / "ac" / "ss_hot" / "cells.spice")
    assert datasheet.main([str(run), str(doc), str(CONFIG)]) == 1
    assert "different netlists" in capsys.readouterr().err


def test_generator_missing_run_fails(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "run"), str(tmp_path), str(CONFIG)]) == 1
    assert "no such run folder" in capsys.readouterr().err
