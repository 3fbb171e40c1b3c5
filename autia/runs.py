import csv
import json
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CORE = "autia_core"


class RunError(Exception):
    pass


class Value(NamedTuple):
    corner: str
    at: tuple  # ((name, value), ...) as the sign-off prints it
    statistic: str  # '' for a plain figure
    samples: int
    value: float
    unit: str

    @property
    def folder(self):
        return self.corner + "".join(f"_{name}_{value}" for name, value in self.at)


class TableRow(NamedTuple):
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str


# FILES

def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror or error}") from None


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise RunError(f"{path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: {error}") from None


# SIGN-OFF TABLES

WHERE = re.compile(r"^(?P<corner>\w+)(?P<at>(?: [\w.]+=\S+)*)"
                   r"(?:, (?P<statistic>[\w/]+) of (?P<samples>\d+) samples)?$")


def parse_where(text, corners):
    """Corner, 'at' conditions, statistic and sample count of a values.csv 'where'."""
    match = WHERE.match(text)
    if not match or match.group("corner") not in corners:
        raise RunError(f"unread where {text!r}")
    at = tuple(tuple(word.split("=", 1)) for word in match.group("at").split())
    samples = int(match.group("samples") or 0)
    return match.group("corner"), at, match.group("statistic") or "", samples


def read_values(path, corners):
    """{row: [Value, ...]} from the sign-off's spec/values.csv."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != VALUES_COLUMNS:
        raise RunError(f"{path}: header is not {','.join(VALUES_COLUMNS)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_COLUMNS):
            raise RunError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_COLUMNS)}")
        name, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: value {text!r} is not a number") from None
        if not np.isfinite(value):
            raise RunError(f"{path}:{number}: value {text!r} is not finite")
        try:
            corner, at, statistic, samples = parse_where(where, corners)
        except RunError as error:
            raise RunError(f"{path}:{number}: {error}") from None
        values.setdefault(name, []).append(Value(corner, at, statistic, samples, value, unit))
    if not values:
        raise RunError(f"{path}: no values")
    return values


def read_table(path):
    """[TableRow, ...] from the sign-off's spec/table.md, in its order."""
    path = Path(path)
    lines = read_lines(path)

    def cells(line):
        # a description may hold an escaped bar
        if not (line.startswith("|") and line.endswith("|")):
            return None
        return [cell.strip().replace("\x00", "|")
                for cell in line.replace("\\|", "\x00")[1:-1].split("|")]

    if len(lines) < 3 or cells(lines[0]) != TABLE_HEADER or set(lines[1]) != set("|-"):
        raise RunError(f"{path}: not a sign-off table")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        found = cells(line)
        if found is None or len(found) != len(TABLE_HEADER):
            raise RunError(f"{path}:{number}: unread line {line[:60]!r}")
        rows.append(TableRow(*found))
    if not rows:
        raise RunError(f"{path}: no rows")
    return rows


def verdicts(path):
    """{row description: (limit, worst, unit, status)} from a run's spec/table.md."""
    return {row.about: (row.limit, row.worst, row.unit, row.status) for row in read_table(path)}


# NETLISTS

CELL_COMMENT = re.compile(r"^\* (\w+)(, extracted by Magic)?$")


def cells_source(path):
    """{cell: 'extracted' or 'schematic'} from the cells.spice that a bench's run simulated."""
    path = Path(path)
    lines = read_lines(path)
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise RunError(f"{path}: does not start with '* The cells of bench'")
    kinds = {}
    label = None
    for line in lines[1:]:
        if line.startswith("*"):
            match = CELL_COMMENT.match(line)
            label = (match.group(1), "extracted" if match.group(2) else "schematic") if match else None
        elif line.lower().startswith(".subckt"):
            cell = line.split()[1]
            if label is None or label[0] != cell:
                raise RunError(f"{path}: .subckt {cell} has no line saying where it comes from")
            kinds[cell] = label[1]
            label = None
    if CORE not in kinds:
        raise RunError(f"{path}: no {CORE}")
    return kinds


def netlists(folder):
    """'autia_core extracted; autia_bias, ... schematic' from the netlists a run simulated."""
    kinds = {}
    for path in sorted(Path(folder).glob("*.spice")):
        cell, _, rest = path.name.partition(".")
        kinds.setdefault("schematic" if rest == "schematic.spice" else "extracted", []).append(cell)
    if not kinds:
        raise RunError(f"{folder}: no netlists")
    return "; ".join(f"{', '.join(cells)} {kind}" for kind, cells in sorted(kinds.items()))


NOT_SIGNOFF = re.compile(r"^Not a sign-off\. (.+); runs in ")


def log_netlists(log):
    """What a `signoff sim` run simulated, as its last line says it."""
    for line in read_lines(log):
        match = NOT_SIGNOFF.match(line)
        if match:
            return match.group(1)
    raise RunError(f"{log}: no line saying what was simulated")


# RUN FOLDERS

def run_folders(run, bench, value):
    """The run folders behind one value: one, or one a mismatch sample."""
    base = Path(run) / "spec" / bench
    if value.samples:
        return [base / f"{value.folder}_sample_{index}" for index in range(1, value.samples + 1)]
    return [base / value.folder]


def read_report(path):
    """The verdict line of a sign-off run, from its report.json."""
    path = Path(path)
    report = read_json(path)
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if verdict not in ("PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"):
        raise RunError(f"{path}: no verdict")
    return f"SIGNOFF {verdict}"


def corner_text(corner):
    passives = corner.get("res", "typical")
    return f"{corner['process']}, {passives} passives, {corner['vdd']:g} V, {corner['temp']:g} C"
