"""Critical charge of every node of one cell at one corner, as a signoff bench"""
import argparse
import os
import sys
from pathlib import Path

from .. import kit
from ..characterise import CharacteriseError
from ..characterise.decks import find_corner
from . import ANCHOR, UpsetError
from .bench import ANCHOR_NETLIST, OUT_DIR, anchor, corner_header, measure, write_record
from .search import figures, write_csv, write_runs


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python -m ignis_carry.upset",
        description="Strike every internal and output node of a cell in every input vector, "
                    "and print its critical-charge figures. Under signoff, the netlist, header, "
                    "corner and run folder come from SIGNOFF_NETLIST, SIGNOFF_HEADER, "
                    "SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_DIR.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models and temperature; by default written from the corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--out-dir", default=str(OUT_DIR), help="where CELL_CORNER.csv goes")
    parser.add_argument("--anchor-netlist", default=str(ANCHOR_NETLIST))
    parser.add_argument("--no-anchor", action="store_true", help="skip qcrit_vs_kit (kit cells, tests)")
    parser.add_argument("--kit", default=kit.KIT)
    parser.add_argument("--jobs", type=int, default=None)
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        kit.kit_paths(args.kit)
        if not args.netlist:
            raise UpsetError("no netlist: give --netlist or run under signoff")
        if not args.corner:
            raise UpsetError("no corner: give --corner or run under signoff")
        corner = find_corner(args.corner)
        vdd = args.vdd
        if vdd is None:
            vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else corner.vdd
        workdir = Path(args.workdir or Path("build") / "upset" / "runs" / f"{args.cell}_{corner.name}")
        header = args.header
        if not header:
            workdir.mkdir(parents=True, exist_ok=True)
            header = workdir / "corner.spice"
            header.write_text(corner_header(corner, args.kit))
        summary = measure(args.cell, args.netlist, header, workdir / args.cell, corner.name, vdd,
                          args.kit, args.jobs)
        write_csv(summary, Path(args.out_dir) / f"{args.cell}_{corner.name}.csv")
        write_record(summary, Path(args.out_dir) / f"{args.cell}_{corner.name}.json")
        write_runs(summary, Path(args.out_dir) / f"{args.cell}_{corner.name}_runs.csv")
        reference = None
        if not args.no_anchor and args.cell != ANCHOR:
            kept = anchor(args.anchor_netlist, header, workdir / "anchor", corner.name, vdd,
                          args.out_dir, args.kit, args.jobs)
            worst = kept.worst()
            if worst is None:
                print(f"anchor {ANCHOR}: no charge up to the bracket's top upsets it, so qcrit_vs_kit "
                      f"is not printed")
            else:
                reference = worst.qcrit
                print(f"anchor {ANCHOR}: worst node {worst.node} under {worst.vector}, {worst.qcrit:.4g} fC")
    except (UpsetError, CharacteriseError, kit.KitError, OSError) as error:
        print(f"upset bench failed: {error}", file=sys.stderr)
        return 1
    worst = summary.worst()
    if worst is None:
        print(f"worst node: none, no charge up to the bracket's top upsets {args.cell}")
    else:
        print(f"worst node: {worst.node} under {worst.vector}, {worst.qcrit:.4g} fC")
    for node, item in summary.node_worst().items():
        if item is None:
            print(f"node {node}: no upset")
        else:
            print(f"node {node}: {item.qcrit:.4g} fC under {item.vector}")
    for name, value in figures(summary, reference):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
