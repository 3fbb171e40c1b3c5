import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from autia import design, prbs
from conftest import ROOT

UNITS = {"n": 1e-9, "u": 1e-6, "": 1.0}


def pwl_of(text, source="Ipd pd 0"):
    """(time, value) pairs of the include's source."""
    body = " ".join(
        line.lstrip("+") for line in text.splitlines() if line.startswith((source, "+"))
    )
    match = re.fullmatch(r"\s*" + source + r" PWL\((.*)\)\s*", body)
    assert match, body[:80]
    values = [float(number) * UNITS[unit]
              for number, unit in re.findall(r"([-+0-9.eE]+)([nu]?)", match.group(1))]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("generator, order", [(prbs.prbs7, 7), (prbs.prbs15, 15)])
def test_period_and_balance(generator, order):
    bits = generator()
    period = 2 ** order - 1
    assert len(bits) == period
    assert sum(bits) == 2 ** (order - 1)
    assert bits[:order] == [1] * order
    # x^n + x^(n-1) + 1 recurrence, cyclic over one period
    assert all(bits[(n + order) % period] == bits[n] ^ bits[(n + 1) % period]
               for n in range(period))
    extended = bits + bits[:order - 1]
    windows = {tuple(extended[n:n + order]) for n in range(period)}
    assert len(windows) == period and (0,) * order not in windows


@pytest.mark.parametrize("generator, bad", [(prbs.prbs7, (0, 0x80)), (prbs.prbs15, (0, 0x8000))])
def test_bad_seed(generator, bad):
    for seed in bad:
        with pytest.raises(ValueError, match="seed"):
            generator(seed)


def test_pattern_repeats():
    assert prbs.pattern() == prbs.prbs7() * design.LINK_PATTERNS
    assert len(prbs.pattern()) == 381


def test_include_levels():
    text = prbs.include()
    first = text.splitlines()[0]
    assert first.startswith("*") and "python3 -m autia.prbs" in first and "not edit" in first
    assert sum(line.startswith("Ipd") for line in text.splitlines()) == 1
    time, current = pwl_of(text)
    assert time[0] == 0 and np.all(np.diff(time) > 0)
    bits = np.array(prbs.pattern())
    centres = design.LINK_START + (np.arange(bits.size) + 0.5) * design.BIT_PERIOD
    expected = np.where(bits, design.I_ONE, design.I_ZERO)
    assert np.allclose(np.interp(centres, time, current), expected, rtol=0, atol=1e-12)
    # first level held from 0, last held to the end
    assert current[0] == pytest.approx(expected[0]) and current[-1] == pytest.approx(expected[-1])


def test_include_edges():
    time, current = pwl_of(prbs.include())
    bits = np.array(prbs.pattern())
    changes = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    boundaries = design.LINK_START + changes * design.BIT_PERIOD
    assert time.size == 1 + 2 * changes.size
    middle = np.interp(boundaries + design.EDGE / 2, time, current)
    assert np.allclose(middle, (design.I_ONE + design.I_ZERO) / 2, rtol=0, atol=1e-12)
    before = np.interp(boundaries - 1e-12, time, current)
    assert np.allclose(before, np.where(bits[changes - 1], design.I_ONE, design.I_ZERO))


def test_command_output():
    result = subprocess.run([sys.executable, "-m", "autia.prbs"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    assert result.stdout == prbs.include()


def test_include_in_ngspice(tmp_path):
    # a missing ngspice fails here rather than skip
    assert shutil.which("ngspice"), "ngspice not on PATH"
    (tmp_path / "prbs7.inc").write_text(prbs.include())
    (tmp_path / "check.sp").write_text(
        "prbs7 include check\n"
        ".include prbs7.inc\n"
        "Rload pd 0 1k\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 0.1n 1.6u\n"
        "wrdata levels.txt v(pd)\n"
        ".endc\n"
        ".end\n"
    )
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True,
                   check=True, timeout=60)
    table = np.loadtxt(tmp_path / "levels.txt")
    bits = np.array(prbs.pattern())
    centres = design.LINK_START + (np.arange(bits.size) + 0.5) * design.BIT_PERIOD
    # current leaves pd through the source
    current = -np.interp(centres, table[:, 0], table[:, 1]) / 1e3
    assert np.allclose(current, np.where(bits, design.I_ONE, design.I_ZERO), atol=1e-9)


def test_unit_pattern_for_the_swing_sweep():
    # the swing sweep's data: 0 and 1 V on node data, the mean held before the first bit
    text = prbs.include(name="swing")
    assert "Ipd" not in text
    time, level = pwl_of(text, "Vdata data 0")
    settings = design.MODE_PATTERNS["swing"]
    bits = np.array(prbs.mode_pattern("swing"))
    centres = settings["start"] + (np.arange(bits.size) + 0.5) * design.BIT_PERIOD
    assert np.allclose(np.interp(centres, time, level), bits.astype(float), rtol=0, atol=1e-12)
    assert level[0] == pytest.approx(0.5)
