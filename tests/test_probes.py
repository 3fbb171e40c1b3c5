import re

import pytest

from conftest import ROOT

SIZE = re.compile(r"\b(w|l|ng|b)=([0-9.]+)u?")


def instances(path, prefix):
    """{name: (nets, sizes)} of the instances whose names start with prefix."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            sizes = {key: float(value) for key, value in SIZE.findall(line)}
            found[words[0]] = (words[1:-1], sizes)
    return found


def chain(path, prefix):
    """The (w, l, b) of each segment of a resistor chain, in netlist order."""
    segments = instances(path, prefix)
    assert segments, f"{path}: no {prefix} segments"
    return [(s["w"], s["l"], s.get("b", 0)) for _, s in segments.values()]


# The sink probes stand for whole groups of mirror units: one device of the group's total width
# and finger count on a copy of the group's resistor chain, so its source sits where theirs does.
@pytest.mark.parametrize("replica, units, replica_chain, unit_chain", [
    ("XMcg", "XM3s", "XRcg", "XRss"),
    ("XMref", "XM4", "XRref", "XR4"),
])
def test_sink_probe_matches_core(replica, units, replica_chain, unit_chain):
    group = instances("cells/autia_core.sp", units)
    sizes = {(s["w"], s["l"], s.get("ng", 1)) for _, s in group.values()}
    assert len(sizes) == 1, f"{units} units differ: {sizes}"
    w, l, ng = sizes.pop()
    [(_, probe)] = instances("benches/sink_probe.inc", replica).values()
    assert (probe["w"], probe["l"], probe["ng"]) == (w * len(group), l, ng * len(group))
    assert chain("benches/sink_probe.inc", replica_chain) == chain("cells/autia_core.sp", unit_chain)
