"""Sizing study of the central cells on their schematics"""
import argparse
import sys
from pathlib import Path

from .. import cells, kit
from ..characterise import CharacteriseError
from ..characterise.run import workers
from ..upset import UpsetError
from . import StudyError
from .report import write_plot, write_report
from .run import CENTRAL, ROOT, run


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ignis_carry.study",
        description="Run the upset bench on each central cell's schematic at every sizing point and both "
                    "corners, and write the sizing report.")
    parser.add_argument("cells", nargs="*", default=list(CENTRAL))
    parser.add_argument("--out-dir", type=Path, default=ROOT / "build" / "study")
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "reports" / "sizing_study.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "build" / "study" / "qcrit_area.png")
    parser.add_argument("--report-only", action="store_true", help="write the report from the last run")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        if not args.report_only:
            run(args.cells, args.out_dir, jobs=args.jobs or workers(), log=lambda line: print(line, flush=True))
        write_report(args.out_dir, args.report)
        write_plot(args.out_dir, args.plot)
    except (StudyError, UpsetError, CharacteriseError, cells.CellError, kit.KitError, OSError) as error:
        print(f"sizing study failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.report} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
