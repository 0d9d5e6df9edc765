"""Critical-charge bench"""

# Strike: I(t) = Q / (tf - tr) * (exp(-t/tf) - exp(-t/tr)) from the strike time
RISE_S = 5e-12
FALL_S = 50e-12
STRIKE_AT_S = 20e-12

# Transient window and its largest step, through the pulse and after it
STOP_S = 1e-9
STEP_MAX_S = 2e-12

# Load on every output
LOAD_F = 4e-15

# Search: bisection from the bracket [0, QMAX_FC] with a fixed count of halvings
QMAX_FC = 500.0
HALVINGS = 13

# Larger charges that must upset too, as multiples of the critical charge
CHECK_FACTORS = (1.25, 1.5, 2.0, 4.0)

# Limits of the checks: the struck node moves by half of VDD, and the
# integrated charge lies within this share of the stated charge
MOVE_SHARE = 0.5
CHARGE_ERROR_MAX_PCT = 1.0

# The reference cell that qcrit_vs_kit divides by
ANCHOR = "sg13g2_xor2_1"


class UpsetError(RuntimeError):
    pass
