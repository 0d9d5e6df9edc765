"""Nodes, diffusions and strike points of an extracted cell netlist"""
import re
from dataclasses import dataclass
from pathlib import Path

from .. import cells
from . import UpsetError

SUPPLIES = ("VDD", "VSS")

# A net that resistance extraction split is NET and its pieces NET__*
PIECE_MARK = "__"


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str        # "n" or "p"
    w: float
    ad: float
    as_: float


@dataclass(frozen=True)
class Node:
    """One net of the cell that the bench strikes."""
    name: str
    piece: str       # the piece with the largest drain and source area
    kinds: str       # diffusions on the net: "n", "p" or "np"
    area: float      # drain and source area on that piece, m2
    n_piece: str = ""   # the piece with the most NMOS diffusion, "" where it has none
    p_piece: str = ""   # the piece with the most PMOS diffusion, "" where it has none

    def struck_piece(self, kind):
        """The drain that collects a strike whose current NMOS ("n", toward ground) or PMOS
        ("p", toward VDD) diffusion carries: the piece with the most of that diffusion, or
        the largest piece where the net has none of it."""
        found = {"n": self.n_piece, "p": self.p_piece}[kind]
        return found or self.piece

    @property
    def pieces(self):
        return tuple(sorted({piece for piece in (self.piece, self.n_piece, self.p_piece) if piece}))


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    pieces: dict     # piece name -> net name, for every piece seen


def base_net(piece):
    return piece.split(PIECE_MARK, 1)[0]


def number(text):
    """A SPICE number, read as the cells' schematics are."""
    try:
        return cells.spice_number(text)
    except (cells.CellError, ValueError):
        raise UpsetError(f"bad number {text!r}") from None


def _lines(text):
    joined = re.sub(r"\n\+", " ", text)
    for raw in joined.splitlines():
        line = raw.strip()
        if line and not line.startswith("*"):
            yield line


def _kind(model):
    lower = model.lower()
    if "nmos" in lower:
        return "n"
    if "pmos" in lower:
        return "p"
    return None


def read(path, name):
    """The subcircuit NAME of a SPICE or CDL file, with its MOS devices and net pieces."""
    path = Path(path)
    if not path.is_file():
        raise UpsetError(f"no netlist {path}")
    ports, devices, pieces, inside, ended = None, [], {}, False, False
    for line in _lines(path.read_text()):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) < 2:
                raise UpsetError(f"{path}: bad .subckt line {line!r}")
            inside = fields[1] == name
            if inside:
                ports = [field for field in fields[2:] if "=" not in field]
            continue
        if head == ".ends":
            if inside:
                ended = True
            inside = False
            continue
        if not inside:
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        if head[0] in "xm" and nodes and _kind(nodes[-1]):
            if len(nodes) != 5:
                raise UpsetError(f"{path}: device {fields[0]} has {len(nodes) - 1} terminals, not 4")
            drain, gate, source, bulk, model = nodes
            try:
                w = number(params["w"])
                ad = number(params["ad"]) if "ad" in params else 0.0
                as_ = number(params["as"]) if "as" in params else 0.0
            except KeyError:
                raise UpsetError(f"{path}: device {fields[0]} has no w") from None
            devices.append(Device(fields[0], drain, gate, source, bulk, _kind(model), w, ad, as_))
            terminals = (drain, gate, source, bulk)
        elif head[0] in "rc":
            if len(nodes) < 3:
                raise UpsetError(f"{path}: element {fields[0]} has too few fields")
            terminals = nodes[:2]
        elif head[0] in "xm":
            raise UpsetError(f"{path}: instance {fields[0]} is not a MOS device of the kit")
        else:
            raise UpsetError(f"{path}: element {fields[0]} is not read by the upset bench")
        for piece in terminals:
            pieces[piece] = base_net(piece)
    if ports is None:
        raise UpsetError(f"{path}: no subcircuit {name}")
    if not ended:
        raise UpsetError(f"{path}: subcircuit {name} has no .ends")
    if not devices:
        raise UpsetError(f"{path}: subcircuit {name} has no MOS device")
    for port in ports:
        pieces.setdefault(port, port)
    return Cell(name, ports, devices, pieces)


def check_inputs(cell, inputs):
    """Refuse a cell whose input port touches a source or drain."""
    for pin in inputs:
        if pin not in cell.ports:
            raise UpsetError(f"{cell.name}: input {pin} is not a port")
    for device in cell.devices:
        for terminal, piece in (("drain", device.drain), ("source", device.source)):
            net = base_net(piece)
            if net in inputs:
                raise UpsetError(f"{cell.name}: input port {net} touches the {terminal} of {device.name}; "
                                 f"the bench drives inputs from ideal sources and would overstate the "
                                 f"critical charge behind it")


def _most(area):
    """The key with the largest value, ties to the first name."""
    if not area:
        return ""
    return sorted(area, key=lambda piece: (-area[piece], piece))[0]


def nodes(cell, inputs, supplies=SUPPLIES):
    """Every net that is neither a supply nor an input, with its largest piece and the piece
    with the most diffusion of each type."""
    skip = set(inputs) | set(supplies)
    area, by_kind, kinds = {}, {"n": {}, "p": {}}, {}
    for device in cell.devices:
        for piece, share in ((device.drain, device.ad or device.w), (device.source, device.as_ or device.w)):
            net = base_net(piece)
            if net in skip:
                continue
            area[piece] = area.get(piece, 0.0) + share
            by_kind[device.kind][piece] = by_kind[device.kind].get(piece, 0.0) + share
            kinds.setdefault(net, set()).add(device.kind)
    found = []
    for net in sorted({base_net(piece) for piece in cell.pieces} - skip):
        mine = {piece: value for piece, value in area.items() if base_net(piece) == net}
        if not mine:
            found.append(Node(net, "", "", 0.0))
            continue
        piece = _most(mine)
        pieces = {kind: _most({key: value for key, value in by_kind[kind].items() if base_net(key) == net})
                  for kind in ("n", "p")}
        found.append(Node(net, piece, "".join(sorted(kinds[net])), area[piece], pieces["n"], pieces["p"]))
    return found


def struck_subckt(path, cell, extra, name):
    """The cell's subcircuit as NAME, with the pieces in EXTRA appended as ports."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    out, inside = [], False
    for raw in text.splitlines():
        fields = raw.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell.name:
            inside = True
            out.append(" ".join([".subckt", name, *cell.ports, *extra]))
            continue
        if fields and fields[0].lower() == ".ends" and inside:
            out.append(raw)
            inside = False
            continue
        if inside:
            out.append(raw)
    return "\n".join(out) + "\n"
