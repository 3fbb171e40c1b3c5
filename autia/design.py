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
