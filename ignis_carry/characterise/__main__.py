"""Characterisation command"""
import argparse
import json
import shlex
import sys
from pathlib import Path

from .. import liberty
from ..cells import CellError
from . import LOADS_PF, SLEWS_NS, CharacteriseError, decks, grid_table, run


def areas_of(names, lef_dir, overrides):
    given = {}
    for text in overrides:
        name, _, value = text.partition("=")
        try:
            given[name] = float(value)
        except ValueError:
            raise CharacteriseError(f"--area {text!r} is not CELL=UM2") from None
        if given[name] <= 0:
            raise CharacteriseError(f"--area {text!r} is not positive")
    areas = {}
    for name in names:
        if name in given:
            areas[name] = given[name]
            print(f"{name}: area {areas[name]:g} um2 from --area")
        elif lef_dir:
            areas[name] = run.lef_area(Path(lef_dir) / f"{name}.lef")
            print(f"{name}: area {areas[name]:g} um2 from {Path(lef_dir) / f'{name}.lef'}")
        else:
            raise CharacteriseError(f"{name}: no area (give --lef-dir or --area {name}=UM2)")
    return areas


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(
        prog="python -m ignis_carry.characterise",
        description="Characterise cells at one corner with ngspice and write the corner's Liberty library.")
    parser.add_argument("--corner", help="corner name from the limits file")
    parser.add_argument("--netlist-dir", type=Path, help="folder of CELL.spice netlists")
    parser.add_argument("--lef-dir", type=Path, help="folder of CELL.lef, for the area")
    parser.add_argument("--area", action="append", default=[], metavar="CELL=UM2", help="area until the LEF exists")
    parser.add_argument("--out", type=Path, help="Liberty file to write")
    parser.add_argument("--cells-dir", type=Path, help="folder of cell descriptions (default cells/)")
    parser.add_argument("--limits", type=Path, default=decks.LIMITS, help="limits file with the corners")
    parser.add_argument("--run-dir", type=Path, default=run.RUN_DIR, help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, help="worker count (default: the cores available)")
    parser.add_argument("--keep-waves", action="store_true", help="keep every waveform file")
    parser.add_argument("--record", type=Path, help="JSON file for each cell's transients and core-seconds")
    parser.add_argument("--print-grid", action="store_true", help="print the index grid and stop")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    print(grid_table())
    if args.print_grid:
        return 0
    missing = [flag for flag, value in (("--corner", args.corner), ("--netlist-dir", args.netlist_dir),
                                        ("--out", args.out)) if not value]
    if missing or not args.cells:
        parser.error(f"needs {', '.join(missing + ([] if args.cells else ['cell names']))}")

    try:
        corner = decks.find_corner(args.corner, args.limits)
        areas = areas_of(args.cells, args.lef_dir, args.area)
        library, figures = run.characterise(args.cells, corner, args.netlist_dir, areas, args.cells_dir,
                                            args.run_dir, args.jobs, args.keep_waves)
        command = shlex.join(["python", "-m", "ignis_carry.characterise"] + argv)
        liberty.write_library(args.out, corner, library, SLEWS_NS, LOADS_PF, command)
        if args.record:
            args.record.parent.mkdir(parents=True, exist_ok=True)
            args.record.write_text(json.dumps({"corner": corner.name, "command": command, **figures}, indent=2) + "\n")
    except (CharacteriseError, CellError, liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}" + (f" and {args.record}" if args.record else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
