"""Critical-charge bench"""

# Strike: I(t) = Q / (tf - tr) * (exp(-t/tf) - exp(-t/tr)) from the strike time
RISE_S = 5e-12
FALL_S = 50e-12
STRIKE_AT_S = 20e-12

# Transient window counted from the strike. A run stops earlier once it is
# decided; the window is at least WINDOW_MARGIN times the latest decision
# measured (doc/spec.rst).
WINDOW_S = 0.7e-9
STOP_S = STRIKE_AT_S + WINDOW_S
WINDOW_MARGIN = 1.25

# Largest step: STEP_MAX_S until the pulse has decayed, five fall times after the
# strike (0.7% of its current left), and TAIL_STEP_S after it
STEP_MAX_S = 2e-12
PULSE_END_S = STRIKE_AT_S + 5 * FALL_S
TAIL_STEP_S = 20e-12

# Load on every output
LOAD_F = 4e-15

# Search: bisection of the bracket [0, QMAX_FC] by HALVINGS halvings, which sets
# the resolution; a later vector of a node bisects [0, its least charge so far]
# only down to that resolution
QMAX_FC = 500.0
HALVINGS = 13
RESOLUTION_FC = QMAX_FC / 2 ** HALVINGS

# Larger charges that must upset too, as multiples of the critical charge
CHECK_FACTORS = (1.25, 1.5, 2.0, 4.0)

# Limits of the checks: the struck node moves by half of VDD toward the other
# rail, the integrated charge lies within this share of the stated charge, and
# a run that reaches the window's end has every output back within SETTLE_SHARE
# of VDD of its operating point
MOVE_SHARE = 0.5
CHARGE_ERROR_MAX_PCT = 1.0
SETTLE_SHARE = 0.05

# The reference cell that qcrit_vs_kit divides by
ANCHOR = "sg13g2_xor2_1"


class UpsetError(RuntimeError):
    pass
