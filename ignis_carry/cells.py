"""Cell descriptions and schematics"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"

# Cells drawn so far, in build order
DRAWN = ["ig_xor2_1", "ig_maj3_1", "ig_fa_1"]

# Cells with a schematic, drawn or not
SCHEMATICS = DRAWN + ["ig_cmp42_1"]


class CellError(ValueError):
    pass


def cell_dir(name):
    return CELLS_DIR / name


def load(name, cells_dir=None):
    base = Path(cells_dir) if cells_dir else CELLS_DIR
    path = base / name / f"{name}.toml"
    if not path.is_file():
        raise CellError(f"no cell description {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    for key in ("name", "inputs", "outputs", "function"):
        if key not in data:
            raise CellError(f"{path}: missing key {key}")
    if data["name"] != name:
        raise CellError(f"{path}: name {data['name']} differs from folder {name}")
    for output in data["outputs"]:
        if output not in data["function"]:
            raise CellError(f"{path}: output {output} has no function")
    return data


def evaluate(expression, values):
    """Evaluate a function string with & | ^ ! ~ on 0/1 values."""
    text = expression.replace("!", " 1 ^ ").replace("~", " 1 ^ ")
    if not re.fullmatch(r"[A-Za-z0-9_&|^() ]+", text):
        raise CellError(f"bad function {expression!r}")
    names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text))
    missing = names - set(values)
    if missing:
        raise CellError(f"function {expression!r} needs {sorted(missing)}")
    return int(eval(text, {"__builtins__": {}}, dict(values))) & 1


def truth_table(cell):
    """Rows of (inputs dict, outputs dict) over every input vector."""
    inputs = cell["inputs"]
    rows = []
    for index in range(2 ** len(inputs)):
        values = {pin: (index >> (len(inputs) - 1 - bit)) & 1 for bit, pin in enumerate(inputs)}
        outputs = {pin: evaluate(cell["function"][pin], values) for pin in cell["outputs"]}
        rows.append((values, outputs))
    return rows


def read_cdl(path):
    """Ports and devices of the one subcircuit in a CDL file."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no schematic {path}")
    ports, devices, name = None, [], None
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        upper = line.upper()
        if upper.startswith(".SUBCKT"):
            fields = line.split()
            name, ports = fields[1], fields[2:]
        elif upper.startswith(".ENDS"):
            break
        elif upper.startswith("M") and ports is not None:
            fields = line.split()
            params = dict(field.split("=", 1) for field in fields[6:])
            for key in ("m", "w", "l", "ng"):
                if key not in params:
                    raise CellError(f"{path}: device {fields[0]} lacks {key}")
            devices.append({
                "name": fields[0], "drain": fields[1], "gate": fields[2],
                "source": fields[3], "bulk": fields[4], "model": fields[5],
                "w": spice_number(params["w"]), "l": spice_number(params["l"]),
                "m": int(params["m"]), "ng": int(params["ng"]),
            })
    if ports is None:
        raise CellError(f"{path}: no .SUBCKT")
    return {"name": name, "ports": ports, "devices": devices}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise CellError(f"bad number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def inputs_on_gates_only(netlist, inputs):
    """Raise when an input port touches a source, drain or bulk."""
    for device in netlist["devices"]:
        for terminal in ("drain", "source", "bulk"):
            if device[terminal] in inputs:
                raise CellError(f"{netlist['name']}: input {device[terminal]} is the "
                                f"{terminal} of {device['name']}; inputs may drive gates only")
    gates = {device["gate"] for device in netlist["devices"]}
    for pin in inputs:
        if pin not in gates:
            raise CellError(f"{netlist['name']}: input {pin} drives no gate")


def main():
    """Print the drawn cells as a line for make to include."""
    if not DRAWN:
        sys.exit("cells: the drawn cell list is empty")
    try:
        for name in DRAWN:
            load(name)
            read_cdl(cell_dir(name) / f"{name}.cdl")
    except CellError as error:
        sys.exit(f"cells: {error}")
    print(f"CELLS := {' '.join(DRAWN)}")


if __name__ == "__main__":
    main()
