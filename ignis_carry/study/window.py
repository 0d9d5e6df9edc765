"""The upset bench on a cell's schematic at a sizing point, for the window's decision times"""
import argparse
import sys
from pathlib import Path

from .. import cells, kit
from ..characterise import CharacteriseError
from ..characterise.run import workers
from ..upset import UpsetError
from ..upset.bench import OUT_DIR, measure, write_record
from ..upset.search import figures, write_csv, write_runs
from . import StudyError
from .run import Study, write_point


# The point that stands for a drawn cell's own schematic, as the sizing study names it
DRAWN = "drawn"


def point_netlist(name, point_name, folder, study):
    """The cell's schematic scaled to the sizing point POINT_NAME, or a drawn cell's own
    schematic for the point "drawn", as a SPICE netlist."""
    cell = cells.load(name)
    if point_name == DRAWN:
        if name not in cells.DRAWN:
            raise StudyError(f"{name} is not drawn, so it has no point {DRAWN}")
        text = (cells.CELLS_DIR / name / f"{name}.cdl").read_text()
    else:
        for point, groups in study.points(cell):
            if point.name == point_name:
                break
        else:
            raise StudyError(f"{name} has no sizing point {point_name}")
        text = study.point_text(cell, point, groups)
    return write_point(folder, name, text)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_carry.study.window", description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--point", required=True,
                        help=f"the sizing point, as the sizing study names it, or {DRAWN} for a drawn cell's "
                             "own schematic")
    parser.add_argument("--out-dir", type=Path, default=OUT_DIR / "schematic")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        study = Study(args.out_dir / "work", jobs=args.jobs or workers(), log=print)
        netlist = point_netlist(args.cell, args.point, args.out_dir / "work" / args.point, study)
        for corner in study.corners:
            summary = measure(args.cell, netlist, study.headers[corner.name],
                              args.out_dir / "work" / corner.name, corner.name, corner.vdd,
                              jobs=study.jobs)
            write_csv(summary, args.out_dir / f"{args.cell}_{corner.name}.csv")
            write_runs(summary, args.out_dir / f"{args.cell}_{corner.name}_runs.csv")
            write_record(summary, args.out_dir / f"{args.cell}_{corner.name}.json")
            for figure, value in figures(summary):
                print(f"{corner.name} {figure} = {value}")
    except (StudyError, UpsetError, CharacteriseError, cells.CellError, kit.KitError, OSError) as error:
        print(f"upset window run failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
