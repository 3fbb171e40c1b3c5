import itertools
import re

import pytest

from conftest import ROOT

GEOMETRY = re.compile(r"\bw=(\S+)\s+l=(\S+)\s+b=(\S+)")


def geometry(path, instance):
    for line in (ROOT / path).read_text().splitlines():
        if line.split()[:1] == [instance]:
            match = GEOMETRY.search(line)
            assert match, f"{path}: {instance} has no w, l and b"
            return match.groups()
    pytest.fail(f"{path}: no instance {instance}")


# The benches read bias currents as a voltage over a replica rsil, so each replica must be
# drawn exactly as the resistor it stands for.
@pytest.mark.parametrize("bench, replica, cell_resistor", [
    ("benches/bias_probe.inc", "XRrep", "XCORE_RESISTOR"),
    ("benches/startup.sp", "XRrst", "XKICK_RESISTOR"),
    ("benches/bias_alone.sp", "XRrst", "XKICK_RESISTOR"),
])
def test_replica_matches_bias_resistor(bench, replica, cell_resistor):
    assert chain(bench, replica) == chain("cells/autia_bias.sp", cell_resistor)


def chain(path, prefix):
    """w, l and b of the segments PREFIX (or PREFIX1), PREFIX2, ... in order."""
    pattern = re.compile(re.escape(prefix) + r"(\d*)")
    numbers = []
    for line in (ROOT / path).read_text().splitlines():
        match = pattern.fullmatch(line.split()[0]) if line.split() else None
        if match:
            numbers.append((int(match[1] or 1), match[0]))
    numbers.sort()
    assert numbers, f"{path}: no instance {prefix}"
    assert [k for k, _ in numbers] == list(range(1, len(numbers) + 1)), \
        f"{path}: {prefix} segments {[name for _, name in numbers]}"
    return [geometry(path, name) for _, name in numbers]


# TOP-LEVEL NETS

BENCHES = ROOT / "benches"

# terminals before the value or model, by element letter; X takes all but its subcircuit name
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "e": 4, "g": 4,
             "f": 2, "h": 2, "m": 4, "j": 3, "s": 4, "w": 2, "k": 0}
GROUND = {"0", "gnd"}


def deck_lines(path, title=True):
    """Element and dot lines of a deck and of the includes beside it, continuations joined."""
    lines = []
    for number, text in enumerate(path.read_text().splitlines()):
        if title and number == 0:
            continue
        text = re.split(r"\s[;$]", text)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            assert lines, f"{path}: continuation with nothing before it"
            lines[-1] = lines[-1] + " " + text[1:]
            continue
        lines.append(text)
    joined = []
    for text in lines:
        words = text.split()
        if words[0].lower() in (".include", ".inc"):
            # only the includes beside the deck: the cells are judged by their ports
            included = (path.parent / words[1].strip("'\"")).resolve()
            if included.parent == path.parent.resolve():
                joined += deck_lines(included, title=False)
            continue
        joined.append(text)
    return joined


def connections(path):
    """Net name to the set of top-level elements that touch it."""
    nets = {}
    skip = None
    for text in deck_lines(path):
        words = text.lower().split()
        if skip:
            if words[0] == skip:
                skip = None
            continue
        if words[0] in (".control", ".subckt"):
            skip = ".endc" if words[0] == ".control" else ".ends"
            continue
        if words[0].startswith("."):
            continue
        name, letter = words[0], words[0][0]
        if letter == "x":
            ports = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
            assert len(ports) >= 2, f"{path.name}: '{text}' has no subcircuit"
            terminals = ports[:-1]
        else:
            assert letter in TERMINALS, f"{path.name}: element '{name}' of unknown kind"
            count = TERMINALS[letter]
            assert len(words) > count, f"{path.name}: '{text}' has too few terminals"
            terminals = [word.split("(")[0] for word in words[1:count + 1]]
            assert all(terminals), f"{path.name}: '{text}' has an empty terminal"
        for net in terminals:
            nets.setdefault(net, set()).add(name)
    assert skip is None, f"{path.name}: {skip} missing"
    return nets


def dangling(path):
    return sorted(net for net, elements in connections(path).items()
                  if net not in GROUND and len(elements) < 2)


@pytest.mark.parametrize("deck", sorted(path.name for path in BENCHES.glob("*.sp")))
def test_bench_nets_connected(deck):
    assert dangling(BENCHES / deck) == []


def test_bench_includes_read():
    nets = connections(BENCHES / "link.sp")
    assert nets["pd"] == {"ipd", "xpd"}
    assert nets["rep"] == {"xrrep", "vrep"}
    assert not any(name.startswith("xbias") for elements in nets.values() for name in elements)


def test_dangling_net_found(cases):
    assert dangling(cases / "dangling.sp") == ["vss"]
