"""Characterisation runs"""
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells, kit
from . import LOADS_PF, MIDDLE, SLEWS_NS, CharacteriseError, decks, measure
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
RUN_DIR = ROOT / "build" / "char"


@dataclass
class Job:
    cell: dict
    corner: decks.Corner
    netlist: Path
    folder: Path
    arc: decks.Arc = None    # None for the leakage run
    seconds: float = 0.0
    result: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.arc.name if self.arc else "leakage"

    @property
    def label(self):
        return f"{self.corner.name} {self.cell['name']} {self.name}"

    @property
    def deck(self):
        return self.folder / "deck.cir"


def workers():
    """Worker count: the cores this process may run on."""
    if hasattr(os, "sched_getaffinity"):
        return max(1, len(os.sched_getaffinity(0)))
    return max(1, os.cpu_count() or 1)


def ngspice_env():
    env = dict(os.environ)
    # ngspice sets its own OpenMP thread count (two by default), which
    # OMP_NUM_THREADS does not override, so cap it with OMP_THREAD_LIMIT too.
    env["OMP_NUM_THREADS"] = "1"
    env["OMP_THREAD_LIMIT"] = "1"
    # Let the kit's .spiceinit find its OSDI models whatever PDK says
    env["PDK"] = kit.KIT
    return env


class Runner:
    """Pool of ngspice runs, each in its own folder, stopped at the first failure."""

    def __init__(self, count=None, keep_waves=False, log=print):
        self.count = count or workers()
        self.keep_waves = keep_waves
        self.log = log
        self._running = {}
        self._lock = threading.Lock()
        self._stopped = threading.Event()

    def run(self, jobs):
        with ThreadPoolExecutor(max_workers=self.count) as pool:
            futures = [pool.submit(self._run_one, job) for job in jobs]
            done, pending = wait(futures, return_when=FIRST_EXCEPTION)
            failed = [future for future in done if future.exception()]
            if failed:
                self._stopped.set()
                for future in pending:
                    future.cancel()
                with self._lock:
                    for process in self._running.values():
                        process.terminate()
                wait(pending)
                raise failed[0].exception()
        return jobs

    def _run_one(self, job):
        if self._stopped.is_set():
            return job
        if job.folder.exists():
            shutil.rmtree(job.folder)
        job.folder.mkdir(parents=True)
        text = decks.arc_deck(job.cell, job.arc, job.corner, job.netlist) if job.arc else \
            decks.leakage_deck(job.cell, job.corner, job.netlist)
        job.deck.write_text(text)
        shutil.copy(decks.spiceinit(), job.folder / ".spiceinit")
        started = time.monotonic()
        with open(job.folder / "ngspice.log", "w") as output:
            process = subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=job.folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=ngspice_env())
            with self._lock:
                self._running[id(job)] = process
            code = process.wait()
            with self._lock:
                del self._running[id(job)]
        job.seconds = time.monotonic() - started
        if self._stopped.is_set():
            return job
        if code != 0:
            raise CharacteriseError(f"ngspice exited with {code} on {job.deck} (log {job.folder / 'ngspice.log'})")
        try:
            job.result = read_arc(job) if job.arc else read_leakage(job)
        except MeasureError as error:
            raise CharacteriseError(f"{job.deck}: {error}") from None
        if job.arc and not self.keep_waves:
            for wave in job.folder.glob("wave_*.txt"):
                wave.unlink()
        if job.arc:
            runs = sum(point["runs"] for point in job.result["points"].values())
            self.log(f"{job.label}: {runs} transients for {len(job.result['points'])} points in {job.seconds:.1f} s")
        else:
            self.log(f"{job.label}: {len(job.result['leakage'])} operating points in {job.seconds:.1f} s")
        return job


# Reading one run

def _log_text(job):
    path = job.folder / "ngspice.log"
    if not path.is_file():
        raise MeasureError(f"no log {path}")
    return path.read_text(errors="replace")


def read_leakage(job):
    """Power in every input state: from the supplies alone, and from the supplies and inputs."""
    records = measure.read_log(_log_text(job), "leakage", 3)
    states = decks.input_states(job.cell)
    if [int(record[0]) for record in records] != list(range(len(states))):
        raise MeasureError(f"leakage records {[record[0] for record in records]} "
                           f"do not cover the {len(states)} states")
    supplies = [record[1] for record in records]
    total = [record[1] + record[2] for record in records]
    for state, power in zip(states, supplies):
        if not power > 0:
            raise MeasureError(f"supply power {power:.4g} W in state {state} is not positive")
    return {"supplies": supplies, "leakage": total}


def read_arc(job):
    """Raw figures of every grid point of one arc run, in SI units."""
    cell, corner, arc = job.cell, job.corner, job.arc
    vdd = corner.vdd
    records = measure.read_log(_log_text(job), "point", 7)
    expected = [(i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]
    found = [(int(record[0]), int(record[1])) for record in records]
    if found != expected:
        raise MeasureError(f"grid points in the log {found[:3]}... differ from the grid's {len(expected)} points")
    columns = decks.wave_columns(cell, corner, arc)
    powers = decks.power_columns(cell, corner)
    pin_column = columns[0]
    input_current = columns[-1]
    points = {}
    for i, j, step, start, window, stop, runs in records:
        i, j = int(i), int(j)
        path = job.folder / f"wave_{i}_{j}.txt"
        if not path.is_file():
            raise MeasureError(f"no waveform {path.name} for grid point {i},{j}")
        try:
            wave = measure.read_wrdata(path.read_text(), columns)
            end = wave["time"][-1]
            if end < stop - step:
                raise MeasureError(f"waveform ends at {end:.6g} s, before the run's stop at {stop:.6g} s")
            points[(i, j)] = _point(wave, arc, vdd, pin_column, input_current, powers,
                                    step, start, window, min(stop, end))
            points[(i, j)]["runs"] = int(runs)
        except MeasureError as error:
            raise MeasureError(f"grid point {i},{j} ({path.name}): {error}") from None
    return {"points": points}


def _point(wave, arc, vdd, pin_column, input_current, powers, step, start, window, stop):
    times = wave["time"]
    power = sum(level * -wave[column] for column, level in powers)
    edges = [("rise", start, start + window), ("fall", start + window, stop)]
    point = {"step": step, "outputs": {}, "edges": []}
    slews = []
    for output, sense in arc.outputs:
        out = wave[f"v({output.lower()})"]
        figures = {}
        for number, (direction, begin, end) in enumerate(edges):
            rising = (sense == "positive") == (number == 0)
            out_direction = "rise" if rising else "fall"
            figures[out_direction] = {
                "delay": measure.delay(times, wave[pin_column], out, vdd, direction, out_direction, begin, end),
                "slew": measure.transition(times, out, vdd, out_direction, begin, end),
                "edge": number,
            }
            slews.append(figures[out_direction]["slew"])
        point["outputs"][output] = figures
    for direction, begin, end in edges:
        swings = {output: float(np.interp(end, times, wave[f"v({output.lower()})"])
                                - np.interp(begin, times, wave[f"v({output.lower()})"]))
                  for output, _ in arc.outputs}
        entering = -measure.integral(times, wave[input_current], begin, end)
        moved = float(np.interp(end, times, wave[pin_column]) - np.interp(begin, times, wave[pin_column]))
        point["edges"].append({
            "input": direction,
            "duration": end - begin,
            "supply_energy": measure.integral(times, power, begin, end),
            "swings": swings,
            "capacitance": measure.pin_capacitance(entering, moved),
        })
    point["step_ratio"] = step / measure.step_limit(slews)
    return point


# Library data

def _state_index(cell, values):
    inputs = cell["inputs"]
    return sum(values[pin] << (len(inputs) - 1 - bit) for bit, pin in enumerate(inputs))


def _grid(points, key):
    table = np.full((len(SLEWS_NS), len(LOADS_PF)), np.nan)
    for (i, j), figures in points.items():
        table[i, j] = key(figures)
    if np.isnan(table).any():
        raise CharacteriseError("a grid point has no value")
    return table


def _edge_energy(figures, leakage, load, vdd, outputs):
    """Internal energy of one input edge, shared equally among the outputs it moves."""
    total = measure.internal_energy(figures["supply_energy"], leakage, figures["duration"], load, vdd,
                                    sum(max(swing, 0.0) for swing in figures["swings"].values()))
    return total / outputs


def cell_data(cell, ports, area, leakage_job, arc_jobs, vdd):
    """Liberty data of one cell, in library units (ns, pF, pW, pJ)."""
    name = cell["name"]
    leakage = leakage_job.result["leakage"]
    supplies = leakage_job.result["supplies"]
    states = decks.input_states(cell)
    data = {
        "name": name,
        "area": area,
        "leakage": [(decks.state_when(cell["inputs"], state), power * 1e12) for state, power in zip(states, leakage)],
        "pins": [],
    }
    data["cell_leakage_power"] = float(np.mean([power for _, power in data["leakage"]]))

    # Timing and energy of each arc
    outputs = {pin: {"timing": [], "internal_power": []} for pin in cell["outputs"]}
    charges = {pin: {"rise": [], "fall": [], "rise_middle": [], "fall_middle": []} for pin in cell["inputs"]}
    worst_ratio = 0.0
    for job in arc_jobs:
        arc, points = job.arc, job.result["points"]
        worst_ratio = max(worst_ratio, max(point["step_ratio"] for point in points.values()))
        state = dict(arc.side)
        # The transient's energy is taken from the supplies alone, and so is its leakage
        before = supplies[_state_index(cell, {**state, arc.pin: 0})]
        after = supplies[_state_index(cell, {**state, arc.pin: 1})]
        mean_leakage = (before + after) / 2

        for output, sense in arc.outputs:
            tables = {}
            for direction in ("rise", "fall"):
                figures = {key: point["outputs"][output][direction] for key, point in points.items()}
                tables[f"cell_{direction}"] = _grid(figures, lambda edge: edge["delay"] * 1e9)
                tables[f"{direction}_transition"] = _grid(figures, lambda edge: edge["slew"] * 1e9)
            outputs[output]["timing"].append({
                "related_pin": arc.pin,
                "when": decks.when(arc.side),
                "sdf_cond": decks.sdf_cond(arc.side),
                "timing_sense": f"{sense}_unate",
                **tables,
            })
            power_tables = {}
            for direction in ("rise", "fall"):
                edge = points[(0, 0)]["outputs"][output][direction]["edge"]
                table = np.full((len(SLEWS_NS), len(LOADS_PF)), np.nan)
                for (i, j), point in points.items():
                    table[i, j] = _edge_energy(point["edges"][edge], mean_leakage, LOADS_PF[j] * 1e-12,
                                               vdd, len(arc.outputs)) * 1e12
                power_tables[f"{direction}_power"] = table
            outputs[output]["internal_power"].append({
                "related_pin": arc.pin,
                "when": decks.when(arc.side),
                **power_tables,
            })

        # Take pin capacitance at the middle slew, where the input ramp spans many time steps
        for (i, j), point in points.items():
            if i != MIDDLE:
                continue
            for figures in point["edges"]:
                charges[arc.pin][figures["input"]].append(figures["capacitance"] * 1e12)
                if j == MIDDLE:
                    charges[arc.pin][figures["input"] + "_middle"].append(figures["capacitance"] * 1e12)

    # Pins in netlist order
    for port in ports:
        if port in cell["inputs"]:
            found = charges[port]
            if not found["rise_middle"] or not found["fall_middle"]:
                raise CharacteriseError(f"{name}: input {port} moves no output, so it has no capacitance")
            rise, fall = float(np.mean(found["rise_middle"])), float(np.mean(found["fall_middle"]))
            data["pins"].append({
                "name": port,
                "direction": "input",
                "capacitance": (rise + fall) / 2,
                "rise_capacitance": rise,
                "fall_capacitance": fall,
                "rise_capacitance_range": measure.span(found["rise"]),
                "fall_capacitance_range": measure.span(found["fall"]),
                "max_transition": SLEWS_NS[-1],
            })
        elif port in cell["outputs"]:
            data["pins"].append({
                "name": port,
                "direction": "output",
                "function": cell["function"][port],
                "max_capacitance": LOADS_PF[-1],
                "min_capacitance": LOADS_PF[0],
                **outputs[port],
            })
    data["step_ratio"] = worst_ratio
    return data


def characterise(cell_names, corner, netlist_dir, areas, cells_dir=None, run_dir=RUN_DIR,
                 count=None, keep_waves=False, log=print):
    """Run every arc and the leakage of each cell at one corner; return Liberty data."""
    run_dir = Path(run_dir)
    jobs, per_cell = [], {}
    for name in cell_names:
        cell = cells.load(name, cells_dir)
        netlist = Path(netlist_dir) / f"{name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"no netlist {netlist}")
        ports = decks.subckt_ports(netlist, name)
        folder = run_dir / corner.name / name
        leakage = Job(cell, corner, netlist, folder / "leakage")
        arcs = [Job(cell, corner, netlist, folder / arc.name, arc) for arc in decks.arcs(cell)]
        per_cell[name] = (cell, ports, leakage, arcs)
        jobs += arcs + [leakage]
    runner = Runner(count, keep_waves, log)
    log(f"{corner.name}: {len(jobs)} runs on {runner.count} workers")
    started = time.monotonic()
    runner.run(jobs)
    elapsed = time.monotonic() - started
    transients = sum(point["runs"] for job in jobs if job.arc for point in job.result["points"].values())
    busy = sum(job.seconds for job in jobs if job.arc)
    log(f"{corner.name}: {transients} transients in {elapsed:.1f} s on {runner.count} workers, "
        f"{busy / transients:.3f} s a transient")
    library = []
    for name in cell_names:
        cell, ports, leakage, arcs = per_cell[name]
        external = [port for port in ports if port not in cell["supplies"]]
        data = cell_data(cell, external, areas[name], leakage, arcs, corner.vdd)
        log(f"{corner.name} {name}: largest time step is {data['step_ratio']:.2f} of the limit "
            f"that the measured output slews set")
        library.append(data)
    return library, {"seconds": elapsed, "transients": transients, "busy": busy, "workers": runner.count}


def lef_area(path):
    """Area in um2 from a LEF macro's SIZE."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no LEF {path}")
    match = re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text())
    if not match:
        raise CharacteriseError(f"{path}: no SIZE")
    area = float(match.group(1)) * float(match.group(2))
    if area <= 0:
        raise CharacteriseError(f"{path}: SIZE gives no area")
    return area
