"""Liberty figures of two characterisation runs side by side"""
import argparse
import sys

import numpy as np

from .. import liberty

# Same answers: within 1% of the reference, or within 0.5 ps for a delay or slew
SHARE = 0.01
TIME_NS = 0.0005
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Groups told apart by these attributes besides their arguments
KEYS = ("related_pin", "when", "timing_sense", "timing_type")


def _label(group):
    parts = [group.kind] + [str(arg) for arg in group.args]
    parts += [f"{key}={group.attributes[key]}" for key in KEYS if key in group.attributes]
    return " ".join(parts)


def figures(group, path=()):
    """Every number of a Liberty group below its cells: {(path..., name): array}."""
    found = {}
    if group.kind == "cell" or path:
        here = path + (_label(group),)
        for name, value in group.attributes.items():
            try:
                found[here + (name,)] = np.array([float(value)])
            except ValueError:
                continue
        for name, entries in group.complex.items():
            if name == "values":
                found[here + (name,)] = liberty._floats(entries[0])
    else:
        here = path
    seen = set()
    for child in group.groups:
        key = _label(child)
        if key in seen:
            raise liberty.LibertyError(f"two groups {key} under {'/'.join(here) or 'the library'}")
        seen.add(key)
        found.update(figures(child, here))
    return found


def differences(reference, rebuilt):
    """Entries of REBUILT outside the tolerance of REFERENCE, and the figures compared."""
    missing = sorted(set(reference) ^ set(rebuilt))
    if missing:
        raise liberty.LibertyError(f"figures in one run only: {', '.join('/'.join(key) for key in missing[:4])}")
    outside, compared = [], 0
    for key in sorted(reference):
        before, after = reference[key], rebuilt[key]
        if before.shape != after.shape:
            raise liberty.LibertyError(f"{'/'.join(key)}: {before.size} values against {after.size}")
        timing = len(key) >= 2 and key[-2].split()[0] in TIME_TABLES
        allowed = np.maximum(SHARE * np.abs(before), TIME_NS if timing else 0.0)
        compared += before.size
        for index in np.nonzero(np.abs(after - before) > allowed)[0]:
            outside.append((key, int(index), float(before[index]), float(after[index])))
    return outside, compared


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_carry.characterise.compare", description=__doc__)
    parser.add_argument("reference")
    parser.add_argument("rebuilt")
    args = parser.parse_args(argv)
    try:
        outside, compared = differences(figures(liberty.read(args.reference)), figures(liberty.read(args.rebuilt)))
    except liberty.LibertyError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for key, index, before, after in outside:
        print(f"{'/'.join(key)}[{index}]: {before:.6g} against {after:.6g}")
    print(f"{len(outside)} of {compared} figures outside 1% or 0.5 ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
