import re
from pathlib import Path

# BIAS
IBIAS_DESIGN = 10e-6  # bias core current at tt, A
BIAS_WINDOW = (0.75, 1.35)  # allowed steady bias over design
OP_TOLERANCE = 0.02  # .op bias against the transient's steady bias

# SMALL SIGNAL
F_REF = 10e6  # reference frequency, Hz
NOISE_BAND = (1e6, 400e6)  # noise integration band, Hz

# LINK
BIT_PERIOD = 4e-9  # 250 Mb/s
LINK_START = 20e-9  # first bit's start edge
LINK_PATTERNS = 3  # PRBS7 repetitions
EDGE = 100e-12  # photocurrent ramp
I_ZERO = 0.0  # photocurrent for a 0, A
I_ONE = 40e-6  # photocurrent for a 1, A
LATENCY_MAX = 2 * BIT_PERIOD  # longest delay searched
EYE_STEP = BIT_PERIOD / 100  # delay search step
# Every bit is sampled at every searched delay only if the record reaches this.
LINK_STOP = LINK_START + (LINK_PATTERNS * 127 - 1) * BIT_PERIOD + LATENCY_MAX

# DISTORTION
THD_FREQ = 10e6  # test tone, Hz
THD_SETTLE = 300e-9  # start of analysed window
THD_HARMONICS = 9  # highest harmonic counted

# LOOP
LOOP_STEP_T = 100e-9  # step time in loop transients

# START-UP
STARTS = ("fast", "slow", "dead")  # 1 us ramp, 100 us ramp, release from the dead state
STARTUP_SUPPLY = 0.9  # a start is timed from the supply's reaching this fraction of its value
STARTUP_TOL = 0.02  # settling band, relative
STARTUP_RECORD = 30e-6  # shortest record after a start's reference instant
DEAD_CURRENT = 0.01  # dead start: core current at release over design, at most

# PHOTODIODE
# The benches' own photodiode and comparator load, so that every deck, the fit and the
# datasheet use the same values.
PHOTODIODE = Path(__file__).resolve().parents[1] / "benches" / "photodiode.inc"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def subcircuit_defaults(path, name):
    """The numeric parameter defaults on the .subckt line of name in path."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            found = re.findall(r"(\w+)=([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)\b", line)
            return {key: float(value) * SCALE[unit] for key, value, unit in found}
    raise ValueError(f"{path}: no .subckt {name}")


_PHOTODIODE = subcircuit_defaults(PHOTODIODE, "photodiode")
C_PD = _PHOTODIODE["cpd"]  # photodiode capacitance, F
R_PD = _PHOTODIODE["rpd"]  # photodiode series resistance, Ohm
C_LOAD = subcircuit_defaults(PHOTODIODE, "comparator_load")["cload"]  # each output, F
I_REF = 20e-6  # reference sink, the eye's decision level, A

# MODEL FIT
FIT_SPAN = 1.5  # response fitted up to this multiple of the transistors' bandwidth
A3_LOG_RANGE = (-4.0, 4.0)  # searched log10 of the cubic term, 1/V^2
# THD runs for the cubic term, (dc, amplitude) in A: the locked input and one twice as large,
# both reaching down to 10 uA
THD_RUNS = ((60e-6, 50e-6), (110e-6, 100e-6))
