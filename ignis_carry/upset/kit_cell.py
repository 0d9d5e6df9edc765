"""One kit cell's layout from the kit's GDS, for the reference extraction"""
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from .. import kit
from . import UpsetError


def write(name, out, kit_name=kit.KIT):
    """Copy the cell NAME and its tree from the kit's standard-cell GDS into OUT."""
    paths = kit.kit_paths(kit_name)
    if not paths.gds.is_file():
        raise UpsetError(f"no kit GDS {paths.gds}")
    source = kdb.Layout()
    source.read(str(paths.gds))
    if not source.has_cell(name):
        raise UpsetError(f"{paths.gds} has no cell {name}")
    target = kdb.Layout()
    target.dbu = source.dbu
    top = target.create_cell(name)
    top.copy_tree(source.cell(name))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    target.write(str(out))
    return top.bbox()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_carry.upset.kit_cell", description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--kit", default=kit.KIT)
    args = parser.parse_args(argv)
    try:
        box = write(args.cell, args.out, args.kit)
    except (UpsetError, kit.KitError) as error:
        print(f"kit cell failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}, {args.cell} bounding box {box}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
