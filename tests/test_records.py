import pytest

from autia import crossings as report
from autia import population
from autia import swing
from autia.runs import RunError

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
CONFIG = """
[[corner]]
name = "cold"
process = "ss"
vdd = 3.0
temp = -40
res = "bcs"

[[corner]]
name = "hot"
process = "ff"
vdd = 3.6
temp = 105

[[spec]]
name = "gain"
figure = "ac.zt_db"
min = 60
about = "gain at 10 MHz"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -10
max = 10
corners = ["hot"]
about = "offset, |mean| + 3 sigma"
"""


def run_folder(root, corner, netlist, name, text):
    """A corner's run as a sign-off leaves it: one netlist and one file under spec/."""
    folder = root / corner
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "netlists" / netlist).write_text("")
    (folder / "spec" / name).write_text(text)


def run(root, corner, rows):
    run_folder(root, corner, "cell.schematic.spice", "table.md", HEAD + "".join(rows))


def test_verdicts_read_escaped_bar(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(HEAD + "| offset, \\|mean\\| + 3 sigma | at most 10 | 10.04 | mV | hot | 1 | 10.04 | missed |\n")
    assert report.verdicts(table) == {"offset, |mean| + 3 sigma": ("at most 10", "10.04", "mV", "missed")}


@pytest.mark.parametrize("text", ["", "no table\n", HEAD + "| a | b |\n"])
def test_verdicts_garbled_fail(tmp_path, text):
    table = tmp_path / "table.md"
    table.write_text(text)
    with pytest.raises(RunError):
        report.verdicts(table)


def test_markdown_results_and_missing_run(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text(CONFIG)
    run(tmp_path, "hot", ["| gain at 10 MHz | at least 60 | 61.2 | dBOhm | hot | 61.2 | 61.2 | met |\n",
                          "| offset, \\|mean\\| + 3 sigma | at most 10 | -10.2 | mV | hot | -10.2 | 3 | missed |\n"])
    text, failures = report.markdown(config, tmp_path, "signoff sim")
    # cold has no run, so its one row is a failure; hot misses its offset
    assert failures == 2
    assert "| cold | ss, bcs passives, 3 V, -40 C | gain |  |  |  | no figure |" in text
    assert "| hot | ff, typical passives, 3.6 V, 105 C | gain | 61.2 | at least 60 | dBOhm | met |" in text
    assert "| offset | -10.2 |" in text and "missed" in text


def test_markdown_refuses_shared_description(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text(CONFIG.replace('about = "gain at 10 MHz"', 'about = "offset, |mean| + 3 sigma"'))
    with pytest.raises(RunError):
        report.markdown(config, tmp_path, "signoff sim")


# OFFSET POPULATION

VALUES = "row,where,value,unit,netlist\n"


def test_population_spread_from_values(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES + 'offset,"hot vdd=3.6, 3sigma of 200 samples",-2.5,mV,extracted\n'
                      'offset,"hot vdd=3.6, 3sigma of 200 samples",8.5,mV,extracted\n')
    assert population.spread(values, ["hot"]) == (3.0, 5.5, 200)


@pytest.mark.parametrize("lines", [
    'offset,"hot, 3sigma of 200 samples",8.5,mV,extracted\n',
    'offset,hot,-2.5,mV,extracted\noffset,hot,8.5,mV,extracted\n',
    'offset,"cold, 3sigma of 200 samples",-2.5,mV,extracted\n'
    'offset,"cold, 3sigma of 200 samples",8.5,mV,extracted\n',
])
def test_population_spread_refuses(tmp_path, lines):
    values = tmp_path / "values.csv"
    values.write_text(VALUES + lines)
    with pytest.raises(RunError):
        population.spread(values, ["hot"])


# SWING SWEEP

SWING_CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "swing_margin"
figure = "swing.margin_mv"
min = 10
at = {swing = ["6u", "12u", "600u"]}
about = "margin"

[[spec]]
name = "swing_errors"
figure = "swing.bit_errors"
max = 0
at = {swing = ["6u", "12u", "600u"]}
about = "errors"
"""


def swing_run(root, lines):
    run_folder(root, "tt", "cell.extracted.spice", "values.csv", VALUES + "".join(lines))


def test_swing_sweep_counts_range_only_and_finds_smallest(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text(SWING_CONFIG)
    # 6 uA lies below the range and has errors; 600 uA has no figure, a failure
    swing_run(tmp_path, ["swing_margin,tt swing=6u,4.0,mV,extracted\n",
                         "swing_errors,tt swing=6u,3,,extracted\n",
                         "swing_margin,tt swing=12u,11.5,mV,extracted\n",
                         "swing_errors,tt swing=12u,0,,extracted\n"])
    text, failures = swing.markdown(config, tmp_path, "signoff sim")
    assert failures == 1
    assert "| tt | tt, typical passives, 3.3 V, 27 C | 6 | 4.0 | 3 | missed |" in text
    assert "| 600 | no figure | no figure | no figure |" in text
    # the largest swing has no figure, so no swing counts as clean from there up
    assert "the largest swing already has errors or no figure" in text


def test_swing_smallest_clean():
    found = {"6u": {"swing_errors": 1}, "12u": {"swing_errors": 0}, "600u": {"swing_errors": 0}}
    assert swing.smallest_clean(["6u", "12u", "600u"], found) == "12u"
    assert swing.amps("600u") == pytest.approx(600e-6)
