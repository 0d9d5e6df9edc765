"""Timing groups of cells with many inputs"""
import numpy as np

from . import LOADS_PF, MIDDLE, SLEWS_NS, CharacteriseError

# Cells of more inputs than this get one group for each input, output and sense
GROUPED_ABOVE = 3

# A side state within this share of the slowest (or fastest) screened delay is run over the whole grid
SCREEN_SHARE = 0.05


def grouped(cell):
    return len(cell["inputs"]) > GROUPED_ABOVE


def screen_points(slews=SLEWS_NS, loads=LOADS_PF):
    """The four corners of the grid and its middle, in the order the screen runs them."""
    last_slew, last_load = len(slews) - 1, len(loads) - 1
    return ((0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), (MIDDLE, MIDDLE))


def keys(arcs):
    """Arcs of each (input, output, sense), in the order the arcs come."""
    found = {}
    for arc in arcs:
        for output, sense in arc.outputs:
            found.setdefault((arc.pin, output, sense), []).append(arc)
    return found


def select(screened, share=SCREEN_SHARE):
    """Side states to run over the whole grid, from {state: {(point, edge): delay}}.

    A state is kept for the slow group when its delay lies within SHARE of the
    slowest at any screened point and edge, and for the fast group within SHARE
    of the fastest. Returns the two lists in the order of SCREENED.
    """
    if not screened:
        raise CharacteriseError("no side state was screened")
    names = list(screened)
    wanted = set(screened[names[0]])
    if not wanted:
        raise CharacteriseError(f"side state {names[0]} has no screened delay")
    for name in names:
        if set(screened[name]) != wanted:
            missing = sorted(wanted - set(screened[name])) or sorted(set(screened[name]) - wanted)
            raise CharacteriseError(f"side state {name} was not screened like the others at {missing[:2]}")
    slow, fast = set(), set()
    for where in wanted:
        delays = {name: float(screened[name][where]) for name in names}
        if not all(np.isfinite(value) for value in delays.values()):
            raise CharacteriseError(f"a screened delay at {where} is not finite: {delays}")
        top, bottom = max(delays.values()), min(delays.values())
        slow |= {name for name, value in delays.items() if value >= top - share * abs(top)}
        fast |= {name for name, value in delays.items() if value <= bottom + share * abs(bottom)}
    return [name for name in names if name in slow], [name for name in names if name in fast]


def pointwise(tables, slowest=True):
    """The slowest (or fastest) of several tables at each point, and the state that gave it.

    TABLES maps each state to a table of one shape; a tie goes to the state given first.
    """
    if not tables:
        raise CharacteriseError("no table to take the slowest or fastest from")
    names = list(tables)
    shapes = {np.shape(tables[name]) for name in names}
    if len(shapes) != 1 or len(next(iter(shapes))) != 2:
        raise CharacteriseError(f"tables of {names} differ in shape or are not tables: {sorted(shapes)}")
    stack = np.array([np.asarray(tables[name], dtype=float) for name in names])
    if not np.all(np.isfinite(stack)):
        raise CharacteriseError(f"a table of {names} holds a value that is not finite")
    index = np.argmax(stack, axis=0) if slowest else np.argmin(stack, axis=0)
    values = np.take_along_axis(stack, index[None], axis=0)[0]
    return values, np.array(names, dtype=object)[index]


def when_any(sides, when):
    """Liberty condition that holds in any of several side states."""
    terms = [when(side) for side in sides]
    if any(term is None for term in terms):
        return None
    return terms[0] if len(terms) == 1 else " + ".join(terms)


def sdf_any(sides, sdf_cond):
    terms = [sdf_cond(side) for side in sides]
    if any(term is None for term in terms):
        return None
    return terms[0] if len(terms) == 1 else "(" + " || ".join(terms) + ")"
