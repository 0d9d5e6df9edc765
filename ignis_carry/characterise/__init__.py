"""Cell characterisation"""

# Thresholds, as shares of the supply
SLEW_LOW = 0.1
SLEW_HIGH = 0.9
DELAY_LEVEL = 0.5

# Index grid
# The slews are the kit's 20/80 index times 4/3, which is the same straight ramp
# measured at 10/90, so the library covers the kit's range.
SLEWS_NS = (0.0248, 0.1288, 0.232, 0.4392, 0.8544, 1.684, 3.3432)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
MIDDLE = 3

# Last line of every deck's run, so that a run cut short cannot pass
DONE_LINE = "characterise done"

# Time step limits
STEP_SHARE = 8
STEP_MAX_S = 20e-12


class CharacteriseError(RuntimeError):
    pass


def grid_table():
    lines = ["Index  Input slew (ns, 10/90)  Output load (pF)"]
    for index, (slew, load) in enumerate(zip(SLEWS_NS, LOADS_PF)):
        lines.append(f"{index + 1:>5}  {slew:>23}  {load:>16}")
    lines.append(f"Middle point (Verilog specify delays): index {MIDDLE + 1} on both axes")
    return "\n".join(lines)
