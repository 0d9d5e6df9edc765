"""Pre-layout sizing study"""

# Cell width estimate at the contacted gate pitch that the denser layout route targets
COLUMN_PITCH_UM = 0.55
EDGE_UM = 0.48

# Specification target on the worst node, as a multiple of the kit's sg13g2_xor2_1
TARGET = 1.5

# Sizing points as (fingers of each device, NMOS finger width in um); the PMOS
# finger keeps the ratio of the kit row's diffusions. The kit's widths are one
# finger of the row's 0.74 um NMOS, or two of 0.37 um where a series stack is
# split into two single-finger branches.
POINTS = {
    "split": ((2, 0.37), (2, 0.56), (2, 0.65), (2, 0.74), (4, 0.46), (4, 0.56)),
    "whole": ((1, 0.74), (2, 0.56), (2, 0.65), (2, 0.74), (3, 0.62), (3, 0.74)),
}


class StudyError(RuntimeError):
    pass
