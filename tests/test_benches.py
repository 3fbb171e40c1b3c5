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
])
def test_replica_matches_bias_resistor(bench, replica, cell_resistor):
    assert geometry(bench, replica) == geometry("cells/autia_bias.sp", cell_resistor)
