"""Function and input-capacitance runs of a schematic at one sizing point"""
import re
import shutil
from pathlib import Path

from .. import cells, kit
from ..characterise import SLEWS_NS, MIDDLE
from ..upset import LOAD_F
from ..upset.bench import run_ngspice
from ..upset.search import FAILED
from ..upset.deck import vector_label, vectors
from . import StudyError

# Input edges of the capacitance run: the characteriser's middle slew at 10/90
RAMP_S = SLEWS_NS[MIDDLE] * 1e-9 / 0.8
EDGE_AT_S = 0.2e-9
HOLD_S = 2e-9

# Outputs must rest within this share of VDD from their rail
REST_SHARE = 0.1


def _circuit(title, cell, ports, header, netlist, vdd, sources):
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f"Vsupply_VDD VDD 0 {vdd:g}", "Vsupply_VSS VSS 0 0"]
    lines += sources
    lines.append(" ".join(["Xdut", *ports, cell["name"]]))
    lines += [f"Cload_{pin} {pin} 0 {LOAD_F:g}" for pin in cell["outputs"]]
    return lines


def _ports(cell, netlist):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell['name'])}\s+([^\n]+)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise StudyError(f"{netlist}: no subcircuit {cell['name']}")
    ports = match.group(1).split()
    known = set(cell["inputs"]) | set(cell["outputs"]) | set(cell.get("supplies", ["VDD", "VSS"]))
    if set(ports) != known:
        raise StudyError(f"{netlist}: ports {ports} differ from the cell description's {sorted(known)}")
    return ports


def ngspice(deck, folder, name):
    """Run DECK in FOLDER as the upset bench runs its decks, refusing a log with a failed run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit_paths().spiceinit, folder / ".spiceinit")
    path = folder / f"{name}.cir"
    path.write_text(deck)
    text = run_ngspice(path, folder / f"{name}.log", kit.KIT)
    failed = FAILED.search(text)
    if failed:
        raise StudyError(f"ngspice failed on {path}: {failed.group(0).strip()}")
    return text


def function_deck(cell, ports, header, netlist, vdd):
    inputs = cell["inputs"]
    lines = _circuit(f"study function: {cell['name']}", cell, ports, header, netlist, vdd,
                     [f"Vin_{pin} {pin} 0 0" for pin in inputs])
    lines += [".control", "set noaskquit"]
    for index, values in enumerate(vectors(inputs)):
        lines += [f"alter vin_{pin.lower()} dc = {value * vdd:g}" for pin, value in zip(inputs, values)]
        lines.append("op")
        names = []
        for number, pin in enumerate(cell["outputs"]):
            lines.append(f"let o{number} = v({pin})")
            names.append(f"$&o{number}")
        lines += [f"echo \"OUT {index} {' '.join(names)}\"", "destroy all"]
    lines += ["echo \"OUT done\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _tagged(text, tag, count, width, path):
    """Numbers of each TAG line by index, with the run's end line and every index present."""
    if f"{tag} done" not in text:
        raise StudyError(f"{path}: the run has no end line")
    found = {}
    for line in text.splitlines():
        if line.startswith(f"{tag} ") and line != f"{tag} done":
            fields = line.split()
            try:
                index, values = int(fields[1]), [float(value) for value in fields[2:]]
            except (ValueError, IndexError):
                raise StudyError(f"{path}: garbled line {line!r}") from None
            if len(values) != width:
                raise StudyError(f"{path}: garbled line {line!r}")
            found[index] = values
    if sorted(found) != list(range(count)):
        raise StudyError(f"{path}: vectors missing from the run")
    return found


def read_levels(text, count, outputs, path="log"):
    """Output voltages of each vector from OUT lines."""
    return _tagged(text, "OUT", count, outputs, path)


def judge_function(cell, levels, vdd):
    """Every vector whose output differs from the cell's function or rests off the rails."""
    wrong = []
    for index, (values, expected) in enumerate(cells.truth_table(cell)):
        label = vector_label(cell["inputs"], [values[pin] for pin in cell["inputs"]])
        for pin, level in zip(cell["outputs"], levels[index]):
            want = expected[pin] * vdd
            if abs(level - want) > REST_SHARE * vdd:
                wrong.append(f"{pin} = {level:.3f} V under {label}, expected {want:g} V")
    return wrong


def check_function(cell, netlist, header, vdd, folder):
    """Raise unless the netlist holds the cell's function on every input vector."""
    ports = _ports(cell, netlist)
    text = ngspice(function_deck(cell, ports, header, netlist, vdd), folder, "function")
    levels = read_levels(text, 2 ** len(cell["inputs"]), len(cell["outputs"]), Path(folder) / "function.log")
    wrong = judge_function(cell, levels, vdd)
    if wrong:
        raise StudyError(f"{cell['name']} fails its function in {folder}: " + "; ".join(wrong))
    return len(levels)


def capacitance_deck(cell, ports, header, netlist, vdd, pin):
    """Rising then falling edge on PIN in every state of the other inputs."""
    side = [other for other in cell["inputs"] if other != pin]
    fall_at = EDGE_AT_S + RAMP_S + HOLD_S
    stop = fall_at + RAMP_S + HOLD_S
    sources = [f"Vin_{other} {other} 0 0" for other in side]
    sources.append(f"Vin_{pin} {pin} 0 pulse(0 {vdd:g} {EDGE_AT_S:g} {RAMP_S:g} {RAMP_S:g} "
                   f"{fall_at - EDGE_AT_S - RAMP_S:g} 1)")
    lines = _circuit(f"study input capacitance: {cell['name']} pin {pin}", cell, ports, header, netlist, vdd,
                     sources)
    lines += [".control", "set noaskquit"]
    for index, values in enumerate(vectors(side)):
        lines += [f"alter vin_{other.lower()} dc = {value * vdd:g}" for other, value in zip(side, values)]
        lines += [f"tran {RAMP_S / 20:g} {stop:g}",
                  f"meas tran qr INTEG i(vin_{pin.lower()}) from={EDGE_AT_S:g} to={fall_at:g}",
                  f"meas tran qf INTEG i(vin_{pin.lower()}) from={fall_at:g} to={stop:g}",
                  f"echo \"CAP {index} $&qr $&qf\"", "destroy all"]
    lines += ["echo \"CAP done\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(vectors(side))


def read_capacitance(text, count, vdd, path="log"):
    """Mean over the side states of the rising and falling charge over VDD, in fF.

    The source's current flows into its positive node, so the charge that
    enters the pin on a rising edge is -qr."""
    found = []
    for rise, fall in _tagged(text, "CAP", count, 2, path).values():
        if -rise <= 0 or fall <= 0:
            raise StudyError(f"{path}: pin charge has the wrong sign ({rise:g}, {fall:g} C)")
        found.append((-rise / vdd + fall / vdd) / 2 * 1e15)
    return sum(found) / len(found)


def input_capacitance(cell, netlist, header, vdd, folder):
    """Each input's capacitance in fF."""
    ports = _ports(cell, netlist)
    result = {}
    for pin in cell["inputs"]:
        deck, count = capacitance_deck(cell, ports, header, netlist, vdd, pin)
        text = ngspice(deck, folder, f"cap_{pin}")
        result[pin] = read_capacitance(text, count, vdd, Path(folder) / f"cap_{pin}.log")
    return result
