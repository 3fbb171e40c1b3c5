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

# MODES
VDDL_TYPICAL = 1.2  # the MCU's core supply at tt, V
# Each mode bench's data, as an include of its own: PRBS7 repetitions, first bit's start edge,
# the photocurrent of a 0 and of a 1, and the level held before the first bit (None: the first
# bit's). The adaptive swings hold their mean first, so that the loop's operating point is its
# answer for DC-balanced data; the light-back bench holds darkness.
MODE_PATTERNS = {
    "wakeup": dict(repeats=10, start=20e-9, low=0.0, high=40e-6, hold=None),
    "wakeup_adaptive": dict(repeats=6, start=20e-9, low=0.0, high=40e-6, hold=None),
    "adaptive_small": dict(repeats=2, start=200e-9, low=0.0, high=24e-6, hold=12e-6),
    "adaptive_large": dict(repeats=2, start=200e-9, low=0.0, high=400e-6, hold=200e-6),
    "light_back": dict(repeats=3, start=300e-9, low=0.0, high=40e-6, hold=0.0),
    # the swing sweep outside CI: a 0 / 1 V pattern that the bench's source scales by its swing,
    # so that one include serves every swing; the mean is held first, as in the adaptive benches
    "swing": dict(repeats=2, start=200e-9, low=0.0, high=1.0, hold=0.5, unit=True),
}
# en's high windows (on, off) in the wake-up benches; the last ends the record
WAKE_WINDOWS = {
    "wakeup": ((0.1e-6, 1.4e-6), (1.8e-6, 3.1e-6), (3.5e-6, 4.8e-6)),
    "wakeup_adaptive": ((0.1e-6, 3.0e-6),),
}
WAKE_MARGIN = 10e-3  # margin of every bit from the wake-up on, V
WAKE_TAIL = 34 * BIT_PERIOD  # a window's settled tail, which gives its sampling delay, s
BIT_RIGHT = 1e-6  # a bit is right once its sample is this far on its side, V
CURRENT_SIGN_LIMIT = 0.1e-6  # a supply current below minus this is a sign error, A
POWERDOWN_FALL = 0.52e-6  # en's fall in the power-down bench's entry case, s
POWERDOWN_READ = (2.0e-6, 2.5e-6)  # window after en falls in which its current is read, s
VDDL_ABSENT_READ = (6e-6, 12e-6)  # window of the vddl-absent cases, s
VDDL_RISE_SPAN = (0.5e-6, 12e-6)  # span of vddl's rise after vdd, s
VDDL_RISE_WINDOW = 0.5e-6  # the rise's current is the worst mean over any such window, s
VDDL_DROP = 1.05e-6  # vddl has fallen in the drop case, s
DARK_WINDOW = (50e-9, 290e-9)  # darkness read before the light comes back, s
ACQUIRE_STEP_T = 100e-9  # DC light step after darkness in the acquisition bench, s
ACQUIRE_LIGHT = 20e-6  # its photocurrent, A
# The loop's sink runs in weak inversion at its floor, so its gain grows with its current and a step
# from darkness starts slower than a first order; the fit takes the tail, from where the distance
# to the final value is this share of the step, where the loop is linear about its point.
ACQUIRE_FIT_BELOW = 0.3
# the model's adaptive level where no fit sets it: the loop's design values
LOOP_TAU = 3e-6  # s
LOOP_FLOOR = 8e-6  # A
LOOP_CEILING = 230e-6  # A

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

# MODE CONTROL
# the times of benches/ctrl_alone.sp: its input phases, its ramps and the end of its record
CTRL_PHASES = ((1.9e-6, 0, 0), (3.9e-6, 1, 0), (5.9e-6, 1, 1), (7.9e-6, 0, 1), (9.9e-6, 1, 1),
               (11.9e-6, 0, 0), (15.9e-6, 0, 0))  # (checked at, en, auto)
CTRL_FIXED_ON = (3.0e-6, 3.9e-6)  # en high, auto low
CTRL_ADAPTIVE_ON = (5.0e-6, 5.9e-6)  # both high
CTRL_OFF = ((1.0e-6, 1.9e-6), (11.0e-6, 11.9e-6))  # both low
CTRL_EN_RISE = 2.0e-6  # en's first rising edge
CTRL_EN_FALL = 6.0e-6  # en's first falling edge
CTRL_SETTLE = 0.5e-6  # the ramps' cases are judged from here
CTRL_RAMP_START = 1.0e-6  # vddl rises and the write inputs ramp from here
CTRL_DROP_START = 2.0e-6  # vddl drops from here
CTRL_END = 15.9e-6  # last check
CTRL_HIGH = 0.9  # a high level, at least this fraction of vdd
CTRL_LOW = 0.1  # a low level, at most this fraction of vdd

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

# ADAPTIVE DECISION LEVEL
# benches/dl_alone.sp's steps and means; the deck writes the same values
DL_STEP_T = 1e-6  # adapt's rise, the current step and the light's return, s
DL_SMALL = 12e-6  # mean of 0 to 24 uA, where the loop is slowest, A
DL_LARGE = 200e-6  # mean of 0 to 400 uA, A
DL_LINK = 20e-6  # mean of the specification's 0 to 40 uA link, A
DL_STEP = 1e-6  # small step on DL_SMALL for the time constant, A
DL_SETTLE = 0.05  # wake-up and return of light: settled within this fraction of the mean
DL_EDGE = 250e6  # the specification's bandwidth, where the loading of the outputs is read, Hz
DL_HOLD = 0.99  # the loop still holds 200 uA while the sink gives at least this fraction
DL_PRESET_READ = 100e-9  # the preset's sink is read this long after the window closes, s
