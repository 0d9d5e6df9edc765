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
from . import LOADS_PF, MIDDLE, SLEWS_NS, CharacteriseError, decks, groups, measure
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
    points: tuple = None     # grid points of an arc run, None for the whole grid
    seconds: float = 0.0
    core_seconds: float = 0.0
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
        text = decks.arc_deck(job.cell, job.arc, job.corner, job.netlist, job.points) if job.arc else \
            decks.leakage_deck(job.cell, job.corner, job.netlist)
        job.deck.write_text(text)
        shutil.copy(decks.spiceinit(), job.folder / ".spiceinit")
        started = time.monotonic()
        with open(job.folder / "ngspice.log", "w") as output:
            process = subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=job.folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=ngspice_env())
            with self._lock:
                self._running[id(job)] = process
            # Reap the run here to read its own processor time
            _, status, usage = os.wait4(process.pid, 0)
            code = process.returncode = os.waitstatus_to_exitcode(status)
            with self._lock:
                del self._running[id(job)]
        job.seconds = time.monotonic() - started
        job.core_seconds = usage.ru_utime + usage.ru_stime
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
            transients = sum(point["transients"] for point in job.result["points"].values())
            self.log(f"{job.label}: {transients} transients for {len(job.result['points'])} points in "
                     f"{job.seconds:.1f} s ({job.core_seconds:.1f} core-seconds)")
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
    records = measure.read_log(_log_text(job), "point", 8)
    expected = list(job.points or decks.grid_points())
    found = [(int(record[0]), int(record[1])) for record in records]
    if found != expected:
        raise MeasureError(f"grid points in the log {found[:3]}... differ from the deck's {len(expected)} points")
    columns = decks.wave_columns(cell, corner, arc)
    powers = decks.power_columns(cell, corner)
    pin_column = columns[0]
    input_current = columns[-1]
    points = {}
    for i, j, step, start, window, stop, runs, transients in records:
        i, j = int(i), int(j)
        try:
            waves = {}
            for _, direction in decks.EDGES:
                path = job.folder / f"wave_{i}_{j}_{direction}.txt"
                if not path.is_file():
                    raise MeasureError(f"no waveform {path.name}")
                try:
                    wave = measure.read_wrdata(path.read_text(), columns)
                except MeasureError as error:
                    raise MeasureError(f"{path.name}: {error}") from None
                end = wave["time"][-1]
                if end < stop - step:
                    raise MeasureError(f"{path.name} ends at {end:.6g} s, before the run's stop at {stop:.6g} s")
                waves[direction] = wave
            points[(i, j)] = _point(waves, arc, vdd, pin_column, input_current, powers, step, start, stop)
            points[(i, j)]["runs"] = int(runs)
            points[(i, j)]["transients"] = int(transients)
        except MeasureError as error:
            raise MeasureError(f"grid point {i},{j}: {error}") from None
    return {"points": points}


def _point(waves, arc, vdd, pin_column, input_current, powers, step, start, stop):
    """Figures of one grid point from the waveforms of its rising and its falling input edge,
    each a transient of its own from START to STOP."""
    point = {"step": step, "outputs": {}, "edges": []}
    slews = []
    for output, sense in arc.outputs:
        figures = {}
        for number, (_, direction) in enumerate(decks.EDGES):
            wave = waves[direction]
            times, out = wave["time"], wave[f"v({output.lower()})"]
            end = min(stop, times[-1])
            rising = (sense == "positive") == (number == 0)
            out_direction = "rise" if rising else "fall"
            figures[out_direction] = {
                "delay": measure.delay(times, wave[pin_column], out, vdd, direction, out_direction, start, end),
                "slew": measure.transition(times, out, vdd, out_direction, start, end),
                "edge": number,
            }
            slews.append(figures[out_direction]["slew"])
        point["outputs"][output] = figures
    for _, direction in decks.EDGES:
        wave = waves[direction]
        times = wave["time"]
        end = min(stop, times[-1])
        power = sum(level * -wave[column] for column, level in powers)
        swings = {output: float(np.interp(end, times, wave[f"v({output.lower()})"])
                                - np.interp(start, times, wave[f"v({output.lower()})"]))
                  for output, _ in arc.outputs}
        entering = -measure.integral(times, wave[input_current], start, end)
        moved = float(np.interp(end, times, wave[pin_column]) - np.interp(start, times, wave[pin_column]))
        point["edges"].append({
            "input": direction,
            "duration": end - start,
            "supply_energy": measure.integral(times, power, start, end),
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


def _arc_tables(cell, job, output, supplies, vdd):
    """Delay, slew and energy tables of one output of one arc run over the whole grid."""
    arc, points = job.arc, job.result["points"]
    state = dict(arc.side)
    # The transient's energy is taken from the supplies alone, and so is its leakage
    before = supplies[_state_index(cell, {**state, arc.pin: 0})]
    after = supplies[_state_index(cell, {**state, arc.pin: 1})]
    mean_leakage = (before + after) / 2
    tables = {}
    for direction in ("rise", "fall"):
        figures = {key: point["outputs"][output][direction] for key, point in points.items()}
        tables[f"cell_{direction}"] = _grid(figures, lambda edge: edge["delay"] * 1e9)
        tables[f"{direction}_transition"] = _grid(figures, lambda edge: edge["slew"] * 1e9)
        edge = points[(0, 0)]["outputs"][output][direction]["edge"]
        table = np.full((len(SLEWS_NS), len(LOADS_PF)), np.nan)
        for (i, j), point in points.items():
            table[i, j] = _edge_energy(point["edges"][edge], mean_leakage, LOADS_PF[j] * 1e-12,
                                       vdd, len(arc.outputs)) * 1e12
        tables[f"{direction}_power"] = table
    return tables


def _group_tables(cell, jobs, output, supplies, vdd, slowest):
    """Tables of several side states taken point by point from the slowest (or fastest) delay,
    each point's slew and energy from the same state as its delay."""
    each = {job.arc.name: _arc_tables(cell, job, output, supplies, vdd) for job in jobs}
    tables = {}
    for direction in ("rise", "fall"):
        delays, chosen = groups.pointwise({name: found[f"cell_{direction}"] for name, found in each.items()},
                                          slowest)
        tables[f"cell_{direction}"] = delays
        for kind in (f"{direction}_transition", f"{direction}_power"):
            tables[kind] = np.vectorize(lambda name, i, j: each[name][kind][i, j], otypes=[float])(
                chosen, *np.indices(chosen.shape))
    return tables


def _timing(pin, side, sense, tables):
    return {
        "related_pin": pin,
        "when": decks.when(side),
        "sdf_cond": decks.sdf_cond(side),
        "timing_sense": f"{sense}_unate",
        **{kind: tables[kind] for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
    }


def _power(pin, when, tables):
    return {"related_pin": pin, "when": when, "rise_power": tables["rise_power"], "fall_power": tables["fall_power"]}


def cell_data(cell, ports, area, leakage_job, arc_jobs, vdd, screen_jobs=(), chosen=None):
    """Liberty data of one cell, in library units (ns, pF, pW, pJ).

    A cell of more than GROUPED_ABOVE inputs passes its screen runs and CHOSEN,
    {(input, output, sense): (slow states, fast states)}; each key then gets one
    timing group of the slowest state at each point, whose condition covers every
    side state, one of the fastest, whose condition covers the states kept as
    fastest, and one energy group from the slowest.
    """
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

    # Timing and energy of each arc, or of each input, output and sense
    outputs = {pin: {"timing": [], "internal_power": []} for pin in cell["outputs"]}
    if chosen is None:
        for job in arc_jobs:
            for output, sense in job.arc.outputs:
                tables = _arc_tables(cell, job, output, supplies, vdd)
                outputs[output]["timing"].append(_timing(job.arc.pin, job.arc.side, sense, tables))
                outputs[output]["internal_power"].append(_power(job.arc.pin, decks.when(job.arc.side), tables))
    else:
        by_name = {job.arc.name: job for job in arc_jobs}
        every = groups.keys([job.arc for job in screen_jobs])
        for (pin, output, sense), arcs in every.items():
            slow, fast = chosen[(pin, output, sense)]
            sides = [arc.side for arc in arcs]
            slow_tables = _group_tables(cell, [by_name[state] for state in slow], output, supplies, vdd, True)
            fast_tables = _group_tables(cell, [by_name[state] for state in fast], output, supplies, vdd, False)
            # The slow group holds in every side state, the fast one in the states kept as fastest
            quick = [by_name[state].arc.side for state in fast]
            for tables, states in ((slow_tables, sides), (fast_tables, quick)):
                entry = _timing(pin, (), sense, tables)
                entry["when"] = groups.when_any(states, decks.when)
                entry["sdf_cond"] = groups.sdf_any(states, decks.sdf_cond)
                outputs[output]["timing"].append(entry)
            outputs[output]["internal_power"].append(_power(pin, groups.when_any(sides, decks.when), slow_tables))

    # Take pin capacitance at the middle slew, where the input ramp spans many time steps
    charges = {pin: {"rise": [], "fall": [], "rise_middle": [], "fall_middle": []} for pin in cell["inputs"]}
    worst_ratio = 0.0
    for job in list(arc_jobs) + list(screen_jobs):
        points = job.result["points"]
        worst_ratio = max(worst_ratio, max(point["step_ratio"] for point in points.values()))
        for (i, j), point in points.items():
            if i != MIDDLE:
                continue
            for figures in point["edges"]:
                charges[job.arc.pin][figures["input"]].append(figures["capacitance"] * 1e12)
                if j == MIDDLE:
                    charges[job.arc.pin][figures["input"] + "_middle"].append(figures["capacitance"] * 1e12)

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


def screened_delays(jobs, output, sense):
    """{state: {(point, output edge): delay}} of the screen runs that move OUTPUT with SENSE."""
    found = {}
    for job in jobs:
        if (output, sense) not in job.arc.outputs:
            continue
        found[job.arc.name] = {(point, direction): figures["outputs"][output][direction]["delay"]
                               for point, figures in job.result["points"].items() for direction in ("rise", "fall")}
    return found


def choose(screen_jobs, log=print):
    """Slow and fast states of each input, output and sense, from the screen runs."""
    chosen = {}
    for (pin, output, sense), arcs in groups.keys([job.arc for job in screen_jobs]).items():
        names = {arc.name for arc in arcs}
        slow, fast = groups.select(screened_delays([job for job in screen_jobs if job.arc.name in names],
                                                   output, sense))
        chosen[(pin, output, sense)] = (slow, fast)
        log(f"{pin} to {output} ({sense}): {len(arcs)} side states screened, slowest {', '.join(slow)}, "
            f"fastest {', '.join(fast)}")
    return chosen


def characterise(cell_names, corner, netlist_dir, areas, cells_dir=None, run_dir=RUN_DIR,
                 count=None, keep_waves=False, log=print):
    """Run every arc and the leakage of each cell at one corner; return Liberty data.

    A cell of more than GROUPED_ABOVE inputs has every side state screened first,
    and only the states chosen from the screen run over the whole grid.
    """
    run_dir = Path(run_dir)
    first, per_cell = [], {}
    for name in cell_names:
        cell = cells.load(name, cells_dir)
        netlist = Path(netlist_dir) / f"{name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"no netlist {netlist}")
        ports = decks.subckt_ports(netlist, name)
        folder = run_dir / corner.name / name
        leakage = Job(cell, corner, netlist, folder / "leakage")
        if groups.grouped(cell):
            screen = [Job(cell, corner, netlist, folder / "screen" / arc.name, arc, groups.screen_points())
                      for arc in decks.arcs(cell)]
            arcs = []
        else:
            screen = []
            arcs = [Job(cell, corner, netlist, folder / arc.name, arc) for arc in decks.arcs(cell)]
        per_cell[name] = {"cell": cell, "ports": ports, "leakage": leakage, "arcs": arcs, "screen": screen,
                          "netlist": netlist, "folder": folder, "chosen": None}
        first += screen + arcs + [leakage]
    runner = Runner(count, keep_waves, log)
    log(f"{corner.name}: {len(first)} runs on {runner.count} workers")
    started = time.monotonic()
    runner.run(first)

    # Run the chosen side states of each grouped cell over the whole grid
    second = []
    for name, entry in per_cell.items():
        if not entry["screen"]:
            continue
        log(f"{corner.name} {name}: screen of {len(entry['screen'])} side states at "
            f"{len(groups.screen_points())} points")
        entry["chosen"] = choose(entry["screen"], log)
        wanted = {state for slow, fast in entry["chosen"].values() for state in slow + fast}
        entry["arcs"] = [Job(entry["cell"], corner, entry["netlist"], entry["folder"] / job.arc.name, job.arc)
                         for job in entry["screen"] if job.arc.name in wanted]
        second += entry["arcs"]
    if second:
        log(f"{corner.name}: {len(second)} chosen side states over the whole grid")
        runner.run(second)
    elapsed = time.monotonic() - started

    jobs = [job for entry in per_cell.values() for job in entry["screen"] + entry["arcs"]]
    transients = sum(point["transients"] for job in jobs for point in job.result["points"].values())
    core_seconds = sum(job.core_seconds for job in jobs)
    points = sum(len(job.result["points"]) for job in jobs)
    log(f"{corner.name}: {transients} transients for {points} points in {elapsed:.1f} s on {runner.count} "
        f"workers, {core_seconds:.1f} core-seconds, {core_seconds / points:.3f} a point")
    library, figures = [], {}
    for name in cell_names:
        entry = per_cell[name]
        cell = entry["cell"]
        external = [port for port in entry["ports"] if port not in cell["supplies"]]
        data = cell_data(cell, external, areas[name], entry["leakage"], entry["arcs"], corner.vdd,
                         entry["screen"], entry["chosen"])
        log(f"{corner.name} {name}: largest time step is {data['step_ratio']:.2f} of the limit "
            f"that the measured output slews set")
        library.append(data)
        mine = entry["screen"] + entry["arcs"]
        figures[name] = {
            "transients": sum(point["transients"] for job in mine for point in job.result["points"].values()),
            "points": sum(len(job.result["points"]) for job in mine),
            "table_points": sum(len(timing["cell_rise"].flat) for pin in data["pins"]
                                for timing in pin.get("timing", [])),
            "core_seconds": sum(job.core_seconds for job in mine),
            "screened": len(entry["screen"]),
            "chosen": len(entry["arcs"]) if entry["screen"] else None,
        }
    return library, {"seconds": elapsed, "transients": transients, "core_seconds": core_seconds,
                     "points": points, "workers": runner.count, "cells": figures}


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
