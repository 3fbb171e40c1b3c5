import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# plain pytest runs from any folder
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

KINDS = {"time": "time", "frequency": "frequency"}


def raw_text(plotname, vectors, binary=True):
    """One plot in ngspice's raw format; vectors maps name to array, scale first."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])
    lines = [
        "Title: autia test case",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{KINDS.get(name, 'voltage')}")
    kind = complex if is_complex else float
    table = np.column_stack([column.astype(kind) for column in columns])
    if binary:
        lines.append("Binary:")
        head = ("\n".join(lines) + "\n").encode("ascii")
        if is_complex:
            table = np.stack([table.real, table.imag], axis=-1)
        return head + table.astype("<f8").tobytes()
    lines.append("Values:")
    for point, row in enumerate(table):
        for index, value in enumerate(row):
            text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    return ("\n".join(lines) + "\n").encode("ascii")


def write_raw(path, *plots, binary=True):
    """Write (plotname, vectors) plots into one raw file, as ngspice appendwrite does."""
    Path(path).write_bytes(b"".join(raw_text(name, vectors, binary) for name, vectors in plots))
    return Path(path)


@pytest.fixture
def cases():
    return CASES


# SYNTHETIC SIGNALS


def two_pole(freq, f0, q, gain=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * w0**2 / (s**2 + s * w0 / q + w0**2)


def two_pole_loss_db(f0, q, f):
    """Closed forms on x = (f / f0)^2: |H|^-2 = (1 - x)^2 + x / q^2."""
    ratio = (f / f0) ** 2
    return 10 * np.log10((1 - ratio) ** 2 + ratio / q**2)


def two_pole_f3db(f0, q, f_ref):
    # larger root of (1 - x)^2 + x / q^2 = 2 |H(f_ref)|^-2
    reference = 10 ** (two_pole_loss_db(f0, q, f_ref) / 10)
    slope = 2 - 1 / q**2
    ratio = (slope + np.sqrt(slope**2 - 4 * (1 - 2 * reference))) / 2
    return f0 * np.sqrt(ratio)


def two_pole_peaking_db(f0, q, f_ref):
    # peak at x = 1 - 1 / (2 q^2), for q above 1 / sqrt(2)
    peak = 1 / q**2 - 1 / (4 * q**4)
    return two_pole_loss_db(f0, q, f_ref) - 10 * np.log10(peak)


def rl_parallel_c(freq, resistance, inductance, capacitance):
    omega = 2 * np.pi * freq
    series = resistance + 1j * omega * inductance
    return series / (1 + 1j * omega * capacitance * series)


def second_order_step(time, t_step, zeta, fn, initial, final):
    t = np.maximum(time - t_step, 0)
    wn = 2 * np.pi * fn
    if zeta < 1:
        wd = wn * np.sqrt(1 - zeta**2)
        shape = 1 - np.exp(-zeta * wn * t) * (
            np.cos(wd * t) + zeta / np.sqrt(1 - zeta**2) * np.sin(wd * t))
    else:
        p1 = wn * (zeta - np.sqrt(zeta**2 - 1))
        p2 = wn * (zeta + np.sqrt(zeta**2 - 1))
        shape = 1 - (p2 * np.exp(-p1 * t) - p1 * np.exp(-p2 * t)) / (p2 - p1)
    return initial + (final - initial) * shape


def tone(time, harmonics, f0=10e6, offset=0.4):
    wave = offset + 0.2 * np.exp(-time / 50e-9)
    for order, (amplitude, phase) in harmonics.items():
        wave = wave + amplitude * np.sin(2 * np.pi * order * f0 * time + phase)
    return wave


# EYE

PERIOD = 4e-9
START = 20e-9
DELAY = 0.7e-9  # transition centre after the bit boundary
WIDTH = 0.8e-9  # transition width
LEVEL = 0.05


def synthetic_eye(levels, step=20e-12):
    """Raised-cosine transitions between per-bit levels, first level held before."""
    levels = np.asarray(levels, dtype=float)
    time = np.arange(0, START + (levels.size + 2) * PERIOD, step)
    boundary = np.clip(np.round((time - START - DELAY) / PERIOD).astype(int), 0, levels.size)
    before = levels[np.clip(boundary - 1, 0, levels.size - 1)]
    after = levels[np.clip(boundary, 0, levels.size - 1)]
    u = (time - START - DELAY - boundary * PERIOD) / WIDTH
    ramp = np.where(u <= -0.5, 0.0, np.where(u >= 0.5, 1.0, (1 - np.cos(np.pi * (u + 0.5))) / 2))
    return time, before + (after - before) * ramp
