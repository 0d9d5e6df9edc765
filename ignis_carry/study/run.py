"""Sizing study runs: every point of every central cell at both corners"""
import csv
import json
import re
import time
from pathlib import Path

from .. import cells, kit
from ..characterise.decks import load_corners, schematic_netlist
from ..upset import ANCHOR, CHARGE_ERROR_MAX_PCT
from ..upset.bench import ANCHOR_NETLIST, anchor, commit, corner_header, measure
from ..upset.search import write_csv
from . import POINTS, TARGET, StudyError
from . import decks
from .choose import Row, choose, margins, predict
from .scale import (Point, devices, estimated_sites, gate_columns, make_point, row_diffusion, scale_cdl,
                    total_width)

ROOT = Path(__file__).resolve().parents[2]
CENTRAL = ("ig_xor2_1", "ig_maj3_1", "ig_fa_1", "ig_cmp42_1")
ROW_FIELDS = ("cell", "point", "fingers", "nmos_um", "pmos_um", "total_um", "columns", "sites", "area_um2",
              "pin", "cin_ff")


def sizing(cell):
    """The cell's sizing description: fingers as written, the point family, its groups."""
    data = cell.get("sizing")
    if not data or "fingers" not in data or "points" not in data:
        raise StudyError(f"{cell['name']}: no [sizing] with fingers and points in its description")
    if data["points"] not in POINTS:
        raise StudyError(f"{cell['name']}: unknown point family {data['points']!r}")
    return data


def study_schematic(cell):
    """The schematic that the study scales: [sizing] schematic beside the cell, or the cell's own."""
    name = cell["name"]
    path = cells.CELLS_DIR / name / sizing(cell).get("schematic", f"{name}.cdl")
    if not path.is_file():
        raise StudyError(f"{name}: no study schematic {path}")
    return path


def kit_schematic(name, out):
    """A kit cell's subcircuit from the kit's CDL, as a SPICE netlist."""
    text = kit.kit_paths().stdcell_cdl.read_text()
    match = re.search(rf"^\.SUBCKT {re.escape(name)} .*?^\.ENDS", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise StudyError(f"no {name} in the kit's CDL")
    cdl = Path(out).with_suffix(".cdl")
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(match.group(0) + "\n")
    Path(out).write_text(schematic_netlist(cdl))
    return Path(out)


def write_point(folder, name, text):
    """A point's schematic text as FOLDER/NAME.cdl, and the SPICE netlist written from it."""
    folder.mkdir(parents=True, exist_ok=True)
    cdl = folder / f"{name}.cdl"
    cdl.write_text(text)
    netlist = folder / f"{name}.spice"
    netlist.write_text(schematic_netlist(cdl))
    return cdl, netlist


def finger_widths(found):
    """The one finger width of each type in a schematic, or None where they differ."""
    widths = {}
    for _, kind, _, ng, width in found:
        widths.setdefault(kind, set()).add(round(width / ng, 4))
    return {kind: (values.pop() if len(values) == 1 else None) for kind, values in widths.items()}


class Study:
    def __init__(self, out_dir, corners=None, jobs=None, log=print):
        self.out = Path(out_dir)
        self.corners = corners or load_corners()
        self.jobs = jobs
        self.log = log
        self.limits = row_diffusion()
        geometry = kit.row_geometry()
        self.site, self.row_height = geometry["site_width"], geometry["row_height"]
        self.headers = {}
        for corner in self.corners:
            path = self.out / "corners" / f"{corner.name}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(corner_header(corner))
            self.headers[corner.name] = path

    def names(self):
        return [corner.name for corner in self.corners]

    def points(self, cell):
        data = sizing(cell)
        found = [(make_point(fingers, nmos, self.limits), {}) for fingers, nmos in POINTS[data["points"]]]
        for extra in data.get("extra", []):
            base = make_point(extra["base"][0], extra["base"][1], self.limits)
            groups = {device: extra["fingers"] for device in extra["devices"]}
            found.append((Point(f"{base.name}_{extra['name']}", base.fingers, base.nmos, base.pmos), groups))
        return found

    def bench(self, name, netlist, folder, corner):
        """Worst node of one netlist at one corner, with its failed checks."""
        summary = measure(name, netlist, self.headers[corner.name], folder, corner.name, corner.vdd,
                          jobs=self.jobs, log=self.log)
        worst = summary.worst()
        charge = summary.charge_error_pct
        failed = (summary.unmoved + summary.nonmonotonic + summary.unsettled
                  + (charge is None or charge > CHARGE_ERROR_MAX_PCT))
        if worst is None:
            return None, "no upset", failed, summary
        return worst.qcrit, f"{worst.node} under {worst.vector}", failed, summary

    def point_text(self, cell, point, groups):
        """The cell's study schematic scaled to POINT, with GROUPS' own finger counts."""
        schematic = study_schematic(cell)
        return scale_cdl(schematic.read_text(), point, sizing(cell)["fingers"], self.limits, groups,
                         schematic.name)

    def run_point(self, cell, label, text, fingers, widths):
        name = cell["name"]
        folder = self.out / name / label
        cdl, netlist = write_point(folder, name, text)
        found = devices(text, cdl)
        columns = gate_columns(found)
        sites = estimated_sites(columns, self.site)
        row = Row(name, label, fingers, widths.get("nmos"), widths.get("pmos"), total_width(found), columns,
                  sites, round(sites * self.site * self.row_height, 3))
        typical = self.corners[0]
        caps = decks.input_capacitance(cell, netlist, self.headers[typical.name], typical.vdd, folder / "cap")
        row.pin, row.cin_ff = max(caps.items(), key=lambda item: (item[1], item[0]))
        for corner in self.corners:
            decks.check_function(cell, netlist, self.headers[corner.name], corner.vdd,
                                 folder / f"function_{corner.name}")
            qcrit, where, failed, summary = self.bench(name, netlist, folder / corner.name, corner)
            row.qcrit[corner.name], row.node[corner.name], row.checks[corner.name] = qcrit, where, failed
            row.transients[corner.name], row.seconds[corner.name] = summary.transients, summary.seconds
            write_csv(summary, folder / f"{corner.name}.csv")
        self.log(f"{name} {label}: {sites} sites, {row.total_um:g} um of devices, "
                 + ", ".join(f"{corner} {row.qcrit[corner]} fC" for corner in self.names()))
        return row

    def run_cell(self, name):
        started = time.monotonic()
        cell = cells.load(name)
        data = sizing(cell)
        rows = []
        if name in cells.DRAWN:
            drawn = (cells.CELLS_DIR / name / f"{name}.cdl").read_text()
            rows.append(self.run_point(cell, "drawn", drawn, data["fingers"], finger_widths(devices(drawn))))
        for point, groups in self.points(cell):
            rows.append(self.run_point(cell, point.name, self.point_text(cell, point, groups), point.fingers,
                                       {"nmos": point.nmos, "pmos": point.pmos}))
        return rows, round(time.monotonic() - started, 1)

    def extracted(self, name):
        """Worst node of the extracted drawn cell at each corner."""
        netlist = ROOT / "build" / "extracted" / f"{name}.spice"
        if not netlist.is_file():
            raise StudyError(f"no extracted netlist {netlist}: run make extract")
        found = {}
        for corner in self.corners:
            qcrit, where, failed, _ = self.bench(name, netlist, self.out / name / "extracted" / corner.name,
                                                 corner)
            if failed or qcrit is None:
                raise StudyError(f"{name}: the extracted run has failed checks or no upset at {corner.name}")
            found[corner.name] = (qcrit, where)
        return found

    def anchors(self):
        found, schematic = {}, {}
        netlist = kit_schematic(ANCHOR, self.out / "kit" / f"{ANCHOR}.spice")
        for corner in self.corners:
            summary = anchor(ANCHOR_NETLIST, self.headers[corner.name], self.out / "kit" / "anchor" / corner.name,
                             corner.name, corner.vdd, out_dir=self.out / "kit", jobs=self.jobs, log=self.log)
            worst = summary.worst()
            if worst is None:
                raise StudyError(f"{ANCHOR}: no upset at {corner.name}")
            found[corner.name] = worst.qcrit
            qcrit, where, failed, _ = self.bench(ANCHOR, netlist, self.out / "kit" / "schematic" / corner.name,
                                                 corner)
            schematic[corner.name] = (qcrit, where)
        return found, schematic


def write_rows(rows, corners, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        header = list(ROW_FIELDS)
        for corner in corners:
            header += [f"qcrit_fc_{corner}", f"node_{corner}", f"checks_{corner}", f"vs_kit_{corner}",
                       f"transients_{corner}", f"seconds_{corner}"]
        writer.writerow(header)
        for row in rows:
            values = [row.cell, row.point, row.fingers, row.nmos, row.pmos, row.total_um, row.columns, row.sites,
                      row.area_um2, row.pin, f"{row.cin_ff:.4g}"]
            for corner in corners:
                values += [row.qcrit[corner], row.node[corner], row.checks[corner], f"{row.vs_kit[corner]:.4f}",
                           row.transients[corner], row.seconds[corner]]
            writer.writerow(values)


def run(names, out_dir, jobs=None, log=print):
    """Every point of every cell, the margins, the predicted ratios and the choices."""
    started = time.monotonic()
    study = Study(out_dir, jobs=jobs, log=log)
    corners = study.names()
    anchor_qcrit, kit_schematic_qcrit = study.anchors()
    rows, seconds, pairs, extracted = [], {}, {}, {}
    for name in names:
        found, seconds[name] = study.run_cell(name)
        rows += found
        if name in cells.DRAWN:
            extracted[name] = study.extracted(name)
            drawn = next(row for row in found if row.point == "drawn")
            pairs[name] = {corner: (drawn.qcrit[corner], extracted[name][corner][0]) for corner in corners}
    # The kit's cell is drawn as densely as the redrawn cells will be, so its
    # extraction ratio counts toward the margin too
    pairs[ANCHOR] = {corner: (kit_schematic_qcrit[corner][0], anchor_qcrit[corner]) for corner in corners}
    margin = margins(pairs, corners)
    predict(rows, margin, anchor_qcrit, corners)
    chosen = {name: choose([row for row in rows if row.cell == name], corners) for name in names}
    write_rows(rows, corners, Path(out_dir) / "points.csv")
    record = {
        "commit": commit(), "cores": jobs or None, "seconds": round(time.monotonic() - started, 1),
        "cell_seconds": seconds, "corners": corners, "target": TARGET, "limits": study.limits,
        "anchor_fc": anchor_qcrit, "kit_schematic": kit_schematic_qcrit, "margin": margin,
        "pairs": pairs, "extracted": extracted,
        "chosen": {name: (row.point if row else None) for name, row in chosen.items()},
    }
    (Path(out_dir) / "study.json").write_text(json.dumps(record, indent=1) + "\n")
    return rows, record
