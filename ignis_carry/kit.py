"""Kit facts and layer map"""
import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as kdb

KIT = "ihp-sg13g2"
KNOWN_KITS = (KIT,)
REFERENCE_CELL = "sg13g2_inv_1"

# Short layer names used by the project, against the kit's layer properties
LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.label": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal2.pin": "Metal2.pin",
    "Metal2.label": "Metal2.text",
    "NWell": "NWell.drawing",
    "pSD": "pSD.drawing",
    "nSD": "nSD.drawing",
    "prBoundary": "prBoundary.boundary",
}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class KitPaths:
    name: str
    root: Path
    stdcell_lef: Path
    tech_lef: Path
    gds: Path
    layer_properties: Path
    rule_table: Path
    drc_dir: Path
    stdcell_cdl: Path
    stdcell_spice: Path
    spiceinit: Path


def kit_paths(name=KIT, pdk_root=None):
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit {name!r}, known: {', '.join(KNOWN_KITS)}")
    base = pdk_root or os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"no kit folder {root}")
    stdcell = root / "libs.ref" / "sg13g2_stdcell"
    klayout_tech = root / "libs.tech" / "klayout" / "tech"
    return KitPaths(
        name=name,
        root=root,
        stdcell_lef=stdcell / "lef" / "sg13g2_stdcell.lef",
        tech_lef=stdcell / "lef" / "sg13g2_tech.lef",
        gds=stdcell / "gds" / "sg13g2_stdcell.gds",
        layer_properties=klayout_tech / "sg13g2.lyp",
        rule_table=klayout_tech / "drc" / "rule_decks" / "sg13g2_tech_default.json",
        drc_dir=klayout_tech / "drc",
        stdcell_cdl=stdcell / "cdl" / "sg13g2_stdcell.cdl",
        stdcell_spice=stdcell / "spice" / "sg13g2_stdcell.spice",
        spiceinit=root / "libs.tech" / "ngspice" / ".spiceinit",
    )


# Read the layer map

def read_layer_map(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no layer properties file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"{path}: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*(@\d+)?\s*", source)
        if not match:
            raise KitError(f"{path}: layer {name} has source {source!r}")
        layers[name] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise KitError(f"{path}: no layers")
    return layers


def layer_numbers(kit=KIT):
    """GDS layer and datatype of each project layer name."""
    full = read_layer_map(kit_paths(kit).layer_properties)
    missing = [kit_name for kit_name in LAYER_NAMES.values() if kit_name not in full]
    if missing:
        raise KitError(f"layer map lacks {', '.join(missing)}")
    return {short: full[kit_name] for short, kit_name in LAYER_NAMES.items()}


# Read the DRC rule table

def rule_table(kit=KIT):
    path = kit_paths(kit).rule_table
    if not path.is_file():
        raise KitError(f"no rule table {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"{path}: no drc_rules table")
    return rules


# Read LEF

@dataclass
class Macro:
    name: str
    size: tuple = None
    site: str = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


@dataclass
class Lef:
    sites: dict
    macros: dict


def _statements(text, path):
    """Split LEF text into statements, each a list of tokens with its line number."""
    statements, tokens, start = [], [], None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0]
        words = re.findall(r'"[^"]*"|;|[^\s;]+', line)
        if not tokens and words and ";" not in words and _opens_or_ends(words):
            statements.append((number, words))
            continue
        for word in words:
            if start is None:
                start = number
            if word == ";":
                statements.append((start, tokens))
                tokens, start = [], None
            else:
                tokens.append(word)
    if tokens:
        raise KitError(f"{path}:{start}: statement {' '.join(tokens[:4])} not ended")
    return statements


def _opens_or_ends(words):
    # Block openers and END lines carry no semicolon
    if words[0] == "END" and len(words) <= 2:
        return True
    if words[0] in ("MACRO", "SITE", "PIN") and len(words) == 2:
        return True
    return words in (["PORT"], ["OBS"], ["PROPERTYDEFINITIONS"])


def _number(token, path, line):
    try:
        return float(token)
    except ValueError:
        raise KitError(f"{path}:{line}: expected a number, found {token!r}") from None


def read_lef(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no LEF file {path}")
    sites, macros = {}, {}
    stack = []
    macro = pin = None
    layer = None
    for line, tokens in _statements(path.read_text(errors="replace"), path):
        keyword = tokens[0]
        block = stack[-1][0] if stack else None
        if keyword == "END":
            if not stack:
                if tokens == ["END", "LIBRARY"]:
                    continue
                raise KitError(f"{path}:{line}: END without a block")
            opened, name = stack.pop()
            if name is not None and tokens[1:] != [name]:
                raise KitError(f"{path}:{line}: END {' '.join(tokens[1:])} closes {opened} {name}")
            if name is None and len(tokens) > 1:
                raise KitError(f"{path}:{line}: END {' '.join(tokens[1:])} closes {opened}")
            if opened == "MACRO":
                macros[macro.name] = macro
                macro = None
            elif opened == "PIN":
                pin = None
            continue
        if keyword in ("SITE", "MACRO") and block is None:
            stack.append((keyword, tokens[1]))
            if keyword == "MACRO":
                macro = Macro(tokens[1])
            else:
                sites[tokens[1]] = None
            continue
        if keyword == "PROPERTYDEFINITIONS" and block is None:
            stack.append((keyword, "PROPERTYDEFINITIONS"))
            continue
        if keyword == "PIN" and block == "MACRO":
            pin = tokens[1]
            macro.pins[pin] = []
            stack.append(("PIN", pin))
            continue
        if keyword == "PORT" and block == "PIN":
            stack.append(("PORT", None))
            continue
        if keyword == "OBS" and block == "MACRO":
            stack.append(("OBS", None))
            continue
        if keyword == "SIZE" and block in ("SITE", "MACRO"):
            if len(tokens) != 4 or tokens[2] != "BY":
                raise KitError(f"{path}:{line}: bad SIZE {' '.join(tokens)}")
            size = (_number(tokens[1], path, line), _number(tokens[3], path, line))
            if block == "SITE":
                sites[stack[-1][1]] = size
            else:
                macro.size = size
            continue
        if keyword == "SITE" and block == "MACRO":
            macro.site = tokens[1]
            continue
        if keyword == "LAYER" and block in ("PORT", "OBS"):
            layer = tokens[1]
            continue
        if keyword == "RECT" and block in ("PORT", "OBS"):
            values = [token for token in tokens[1:] if token != "MASK"]
            if len(values) != 4 or layer is None:
                raise KitError(f"{path}:{line}: bad RECT {' '.join(tokens)}")
            box = tuple(_number(value, path, line) for value in values)
            if block == "PORT":
                macro.pins[pin].append((layer, box))
            else:
                macro.obstructions.append((layer, box))
            continue
    if stack:
        raise KitError(f"{path}: {stack[-1][0]} {stack[-1][1] or ''} not closed at end of file")
    if not macros and not sites:
        raise KitError(f"{path}: no SITE or MACRO found")
    for name, size in sites.items():
        if size is None:
            raise KitError(f"{path}: site {name} has no SIZE")
    for macro in macros.values():
        if macro.size is None:
            raise KitError(f"{path}: macro {macro.name} has no SIZE")
    return Lef(sites=sites, macros=macros)


def routing_pitches(kit=KIT):
    """Preferred direction and track pitch of each routing layer in the kit's technology LEF."""
    path = kit_paths(kit).tech_lef
    if not path.is_file():
        raise KitError(f"no technology LEF {path}")
    text = path.read_text(errors="replace")
    pitches = {}
    for match in re.finditer(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        body = match.group(2)
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.M)
        pitch = re.search(r"^\s*PITCH\s+([0-9.]+)\s*;", body, re.M)
        if not direction or not pitch:
            raise KitError(f"{path}: routing layer {match.group(1)} lacks DIRECTION or PITCH")
        pitches[match.group(1)] = (direction.group(1), float(pitch.group(1)))
    if "Metal1" not in pitches:
        raise KitError(f"{path}: no routing layer Metal1")
    return pitches


# Read GDS

def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no GDS file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"{path}: {error}") from None
    if layout.cells() == 0:
        raise KitError(f"{path}: no cells")
    return layout


class CellShapes:
    """Merged regions of one kit cell by project layer name, in database units."""

    def __init__(self, layout, cell, layers):
        self.name = cell.name
        self.dbu = layout.dbu
        self.regions = {}
        for short, (number, datatype) in layers.items():
            index = layout.find_layer(number, datatype)
            region = kdb.Region()
            if index is not None:
                region = kdb.Region(cell.begin_shapes_rec(index))
                region.merge()
            self.regions[short] = region
        boundary = self.regions["prBoundary"].bbox()
        if boundary.empty():
            raise KitError(f"cell {cell.name} has no boundary on prBoundary")
        if boundary.left != 0 or boundary.bottom != 0:
            raise KitError(f"cell {cell.name} boundary does not start at the origin")
        self.width = boundary.width()
        self.height = boundary.height()

    def boxes(self, layer):
        return [polygon.bbox() for polygon in self.regions[layer].each()]


# Measure the row facts

@dataclass
class Fact:
    key: str
    title: str
    value: str
    differing: dict = field(default_factory=dict)


def _um(value, dbu):
    return round(value * dbu, 4)


def _text(value, dbu):
    return f"{_um(value, dbu):g}"


def _rails_from_lef(macro):
    """Full-width Metal1 rectangles of the VSS and VDD pins."""
    rails = {}
    width = macro.size[0]
    for net in ("VSS", "VDD"):
        rects = [box for layer, box in macro.pins.get(net, []) if layer == "Metal1"
                 and box[0] < 1e-6 and box[2] > width - 1e-6]
        if len(rects) != 1:
            return None
        rails[net] = rects[0]
    return rails


def _side_box(region_box, width):
    """Box as (left overhang, bottom, right overhang, top) against a cell of the given width."""
    return (-region_box.left, region_box.bottom, region_box.right - width, region_box.top)


def _strip_contacts(shapes, strip):
    centres = sorted({(box.left + box.right) // 2 for box in shapes.boxes("Cont")
                      if strip.contains(box.center()) and box.width() == box.height()})
    sizes = {box.width() for box in shapes.boxes("Cont") if strip.contains(box.center())}
    return centres, sizes


def reference_facts(shapes, macro, site_name, site_size):
    """Row geometry of the reference cell, in database units."""
    dbu = shapes.dbu
    scale = round(1 / dbu)
    facts = {"site": site_name,
             "site_width": round(site_size[0] * scale),
             "site_height": round(site_size[1] * scale)}
    if macro.site != site_name:
        raise KitError(f"{macro.name} sits on {macro.site}, not {site_name}")
    facts["row_height"] = round(macro.size[1] * scale)
    if facts["row_height"] != shapes.height:
        raise KitError(f"{macro.name}: LEF height {macro.size[1]} differs from GDS boundary {_um(shapes.height, dbu)}")

    # Take the rails from the LEF pins
    rails = _rails_from_lef(macro)
    if rails is None:
        raise KitError(f"{macro.name}: no single full-width Metal1 rail in VSS and VDD")
    vss, vdd = ([round(value * scale) for value in rails[net]] for net in ("VSS", "VDD"))
    if vss[3] - vss[1] != vdd[3] - vdd[1]:
        raise KitError(f"{macro.name}: VSS and VDD rails differ in width")
    facts["rail_width"] = vss[3] - vss[1]
    facts["rail_centres"] = ((vss[1] + vss[3]) // 2, (vdd[1] + vdd[3]) // 2)

    # Read the well and implant edges
    nwell = shapes.boxes("NWell")
    if len(nwell) != 1:
        raise KitError(f"{macro.name}: expected one NWell shape, found {len(nwell)}")
    facts["nwell"] = _side_box(nwell[0], shapes.width)

    psd = sorted(shapes.boxes("pSD"), key=lambda box: box.bottom)
    if len(psd) != 2:
        raise KitError(f"{macro.name}: expected two pSD shapes, found {len(psd)}")
    facts["psd_tap"] = _side_box(psd[0], shapes.width)
    facts["psd_pmos"] = _side_box(psd[1], shapes.width)

    # Find the tap strips under the rails
    strips = []
    for centre in facts["rail_centres"]:
        found = [box for box in shapes.boxes("Activ") if box.contains(kdb.Point(shapes.width // 2, centre))]
        if len(found) != 1:
            raise KitError(f"{macro.name}: no Activ strip under the rail at {_um(centre, dbu)}")
        strips.append(found[0])
    facts["tap_strips"] = tuple((box.left, box.bottom, box.right - shapes.width, box.top) for box in strips)

    # Read the contact pitch along each strip
    contact_rows = []
    for strip in strips:
        centres, sizes = _strip_contacts(shapes, strip)
        if len(centres) < 2 or len(sizes) != 1:
            raise KitError(f"{macro.name}: cannot read the contact pitch along the tap strip")
        steps = {b - a for a, b in zip(centres, centres[1:])}
        if len(steps) != 1:
            raise KitError(f"{macro.name}: tap contacts are not evenly spaced")
        contact_rows.append((sizes.pop(), steps.pop(), centres[0]))
    if contact_rows[0] != contact_rows[1]:
        raise KitError(f"{macro.name}: the two tap strips differ in contacts")
    facts["tap_contact_size"], facts["tap_contact_pitch"], facts["tap_contact_first"] = contact_rows[0]
    return facts


def row_differences(shapes, macro, reference, site_name):
    """Each fact on which one cell differs from the reference, with the reason."""
    dbu = shapes.dbu
    scale = round(1 / dbu)
    um = lambda value: _text(value, dbu)
    found = {}

    if macro.site != site_name:
        found["site"] = f"site {macro.site}"
    elif shapes.width % reference["site_width"]:
        found["site"] = f"width {um(shapes.width)} is not a whole number of sites"
    if shapes.height != reference["row_height"] or round(macro.size[1] * scale) != reference["row_height"]:
        found["row_height"] = f"height {um(shapes.height)}"

    # Compare the rails in LEF and GDS
    rails = _rails_from_lef(macro)
    if rails is None:
        found["rails"] = "no single full-width Metal1 rail in VSS and VDD"
    else:
        for net, centre in zip(("VSS", "VDD"), reference["rail_centres"]):
            left, bottom, right, top = (round(value * scale) for value in rails[net])
            if top - bottom != reference["rail_width"] or (bottom + top) // 2 != centre:
                found["rails"] = f"{net} rail {um(bottom)} to {um(top)}"
            elif left != 0 or right != shapes.width:
                found["rails"] = f"{net} rail reaches {um(-left)}/{um(right - shapes.width)} past the left/right side"
        metal = shapes.regions["Metal1"]
        for centre in reference["rail_centres"]:
            half = reference["rail_width"] // 2
            rail = kdb.Region(kdb.Box(0, centre - half, shapes.width, centre + half))
            if not (rail - metal).is_empty():
                found["rails"] = f"GDS Metal1 does not cover the rail at {um(centre)}"

    def compare_box(key, layer, box_list):
        got = [_side_box(box, shapes.width) for box in box_list]
        if got != [reference[key]]:
            text = "; ".join(f"{um(bottom)} to {um(top)}, overhang {um(left)}/{um(right)}"
                             for left, bottom, right, top in got) or "none"
            found[key] = f"{layer} {text}"

    # Compare the well and implant edges
    compare_box("nwell", "NWell", shapes.boxes("NWell"))
    psd = sorted(shapes.boxes("pSD"), key=lambda box: box.bottom)
    vss_centre = reference["rail_centres"][0]
    compare_box("psd_tap", "pSD", [box for box in psd if box.bottom <= vss_centre <= box.top])
    compare_box("psd_pmos", "pSD", [box for box in psd if not box.bottom <= vss_centre <= box.top])

    # Compare the tap strips and their contacts
    strips = []
    for centre, expected in zip(reference["rail_centres"], reference["tap_strips"]):
        left, bottom, right, top = expected
        wanted = kdb.Region(kdb.Box(left, bottom, shapes.width + right, top))
        if not (wanted - shapes.regions["Activ"]).is_empty():
            found["tap_strips"] = f"no Activ strip {um(bottom)} to {um(top)} across the cell"
        strips.append(kdb.Box(left, bottom, shapes.width + right, top))

    expected_centres = list(range(reference["tap_contact_first"], shapes.width, reference["tap_contact_pitch"]))
    strip_reasons = []
    for strip in strips:
        centres, sizes = _strip_contacts(shapes, strip)
        if sizes and sizes != {reference["tap_contact_size"]}:
            strip_reasons.append(f"tap contact sizes {sorted(um(size) for size in sizes)}")
        elif centres != expected_centres:
            missing = sorted(set(expected_centres) - set(centres))
            extra = sorted(set(centres) - set(expected_centres))
            parts = []
            if missing:
                parts.append("missing at x = " + ", ".join(str(um(x)) for x in missing))
            if extra:
                parts.append("off pitch at x = " + ", ".join(str(um(x)) for x in extra))
            strip_reasons.append(f"strip at {um((strip.bottom + strip.top) // 2)}: " + "; ".join(parts))
    if strip_reasons:
        found["tap_contacts"] = "; ".join(strip_reasons)
    return found


FACT_TITLES = {
    "site": "Site",
    "row_height": "Row height",
    "rails": "Metal1 rails",
    "nwell": "NWell",
    "psd_pmos": "pSD over the PMOS",
    "psd_tap": "pSD over the substrate tap",
    "tap_strips": "Tap Activ strips",
    "tap_contacts": "Tap contacts",
}


@dataclass
class KitFacts:
    kit: str
    reference: str
    dbu: float
    values: dict
    facts: list
    cell_count: int
    layers: dict
    boundary: list


def _describe(values, dbu):
    um = lambda value: _text(value, dbu)
    nwell = values["nwell"]
    psd_pmos, psd_tap = values["psd_pmos"], values["psd_tap"]
    vss_strip, vdd_strip = values["tap_strips"]
    return {
        "site": f"{values['site']}, {um(values['site_width'])} x {um(values['site_height'])} um",
        "row_height": f"{um(values['row_height'])} um",
        "rails": f"{um(values['rail_width'])} um wide, centred on y = {um(values['rail_centres'][0])} (VSS) "
                 f"and y = {um(values['rail_centres'][1])} um (VDD), across the whole cell",
        "nwell": f"y = {um(nwell[1])} to {um(nwell[3])} um, {um(nwell[0])} um past the left side "
                 f"and {um(nwell[2])} um past the right side",
        "psd_pmos": f"y = {um(psd_pmos[1])} to {um(psd_pmos[3])} um, {um(psd_pmos[0])} um past the left side "
                    f"and {um(psd_pmos[2])} um past the right side",
        "psd_tap": f"y = {um(psd_tap[1])} to {um(psd_tap[3])} um, {um(psd_tap[0])} um past the left side "
                   f"and {um(psd_tap[2])} um past the right side",
        "tap_strips": f"y = {um(vss_strip[1])} to {um(vss_strip[3])} um (VSS) and "
                      f"{um(vdd_strip[1])} to {um(vdd_strip[3])} um (VDD), from side to side",
        "tap_contacts": f"{um(values['tap_contact_size'])} um squares at a {um(values['tap_contact_pitch'])} um pitch, "
                        f"the first centred {um(values['tap_contact_first'])} um from the left side",
    }


def boundary_distances(layout, cells, layers):
    """Per layer, the least distance of any kit cell's shapes from its left and right side.

    A shape that spans the cell from side to side is a row shape, and its overhang past
    each side is reported apart, because it abuts its neighbour's on purpose.
    """
    rows = []
    for short in LAYER_NAMES:
        if short in ("prBoundary", "Metal1.label", "Metal2.label"):
            continue
        least_left = least_right = None
        row_overhang = None
        for cell in cells:
            shapes = CellShapes(layout, cell, layers)
            for box in shapes.boxes(short):
                left, right = box.left, shapes.width - box.right
                if left <= 0 and right <= 0:
                    overhang = max(-left, -right)
                    if row_overhang is None or overhang > row_overhang[0]:
                        row_overhang = (overhang, cell.name)
                    continue
                if least_left is None or left < least_left[0]:
                    least_left = (left, cell.name)
                if least_right is None or right < least_right[0]:
                    least_right = (right, cell.name)
        if least_left is None and row_overhang is None:
            continue
        um = lambda item: None if item is None else (_um(item[0], layout.dbu), item[1])
        rows.append({"layer": short, "left": um(least_left), "right": um(least_right),
                     "row_overhang": um(row_overhang)})
    return rows


def _reference(lef, layout, layers, reference):
    if reference not in lef.macros:
        raise KitError(f"reference cell {reference} not in the LEF")
    macro = lef.macros[reference]
    if macro.site not in lef.sites:
        raise KitError(f"site {macro.site} of {reference} not defined in the LEF")
    cell = layout.cell(reference)
    if cell is None:
        raise KitError(f"reference cell {reference} not in the GDS")
    return macro, reference_facts(CellShapes(layout, cell, layers), macro, macro.site, lef.sites[macro.site])


def row_geometry(kit=KIT, reference=REFERENCE_CELL):
    """Row facts of the reference cell alone, in um."""
    paths = kit_paths(kit)
    layout = read_gds(paths.gds)
    _, values = _reference(read_lef(paths.stdcell_lef), layout, layer_numbers(kit), reference)
    convert = lambda value: value if isinstance(value, str) else (
        tuple(convert(item) for item in value) if isinstance(value, tuple) else _um(value, layout.dbu))
    return {key: convert(value) for key, value in values.items()}


def read_facts(kit=KIT, lef_path=None, gds_path=None, reference=REFERENCE_CELL):
    paths = kit_paths(kit)
    lef = read_lef(lef_path or paths.stdcell_lef)
    layout = read_gds(gds_path or paths.gds)
    layers = layer_numbers(kit)
    macro, values = _reference(lef, layout, layers, reference)

    descriptions = _describe(values, layout.dbu)
    facts = [Fact(key, FACT_TITLES[key], descriptions[key]) for key in FACT_TITLES]
    by_key = {fact.key: fact for fact in facts}
    cells = []
    for name in sorted(lef.macros):
        kit_cell = layout.cell(name)
        if kit_cell is None:
            raise KitError(f"LEF macro {name} has no GDS cell")
        cells.append(kit_cell)
        differing = row_differences(CellShapes(layout, kit_cell, layers), lef.macros[name], values, macro.site)
        for key, reason in differing.items():
            by_key[key].differing[name] = reason
    return KitFacts(kit=kit, reference=reference, dbu=layout.dbu, values=values, facts=facts,
                    cell_count=len(cells), layers=layers,
                    boundary=boundary_distances(layout, cells, layers))


def main():
    facts = read_facts()
    print(f"kit {facts.kit}: {facts.cell_count} cells, facts from {facts.reference}")
    for fact in facts.facts:
        print(f"  {fact.title}: {fact.value}")
        for name, reason in fact.differing.items():
            print(f"    differs: {name}: {reason}")
    print("layers:")
    for short, (number, datatype) in facts.layers.items():
        print(f"  {short}: {number}/{datatype}")
    print("least distance from the cell sides:")
    for row in facts.boundary:
        print(f"  {row['layer']}: left {row['left']}, right {row['right']}, row shapes overhang {row['row_overhang']}")


if __name__ == "__main__":
    main()
