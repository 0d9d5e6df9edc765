"""MAC tree generator tests."""
import os
import random
import re
import shutil
from pathlib import Path

import pytest

from ignis_carry import cells, kit
from ignis_carry.cells import CellError
from ignis_carry.mac import tree
from ignis_carry.mac.model import to_signed, wrap

ROOT = Path(__file__).resolve().parent.parent
WITH_FULL_ADDER = ["ig_xor2_1", "ig_maj3_1", "ig_fa_1"]

CENTRAL_COUNTS = {
    "ig_maj3_1": 7,
    "ig_xor2_1": 63,
    "sg13g2_a21o_1": 52,
    "sg13g2_a22oi_1": 137,
    "sg13g2_and2_1": 93,
    "sg13g2_dfrbp_1": 56,
    "sg13g2_inv_1": 70,
    "sg13g2_nand2_1": 6,
    "sg13g2_nor2_1": 5,
    "sg13g2_nor2b_1": 33,
    "sg13g2_tiehi": 15,
    "sg13g2_xnor2_1": 82,
    "sg13g2_xor2_1": 178,
}

FULL_ADDER_COUNTS = {
    "ig_fa_1": 65,
    "ig_maj3_1": 7,
    "ig_xor2_1": 63,
    "sg13g2_a21o_1": 52,
    "sg13g2_a22oi_1": 72,
    "sg13g2_and2_1": 93,
    "sg13g2_dfrbp_1": 56,
    "sg13g2_inv_1": 5,
    "sg13g2_nand2_1": 6,
    "sg13g2_nor2_1": 5,
    "sg13g2_nor2b_1": 33,
    "sg13g2_tiehi": 15,
    "sg13g2_xnor2_1": 82,
    "sg13g2_xor2_1": 48,
}

KIT_ONLY_COUNTS = {
    "sg13g2_a21o_1": 52,
    "sg13g2_a22oi_1": 144,
    "sg13g2_and2_1": 93,
    "sg13g2_dfrbp_1": 56,
    "sg13g2_inv_1": 77,
    "sg13g2_nand2_1": 6,
    "sg13g2_nor2_1": 5,
    "sg13g2_nor2b_1": 33,
    "sg13g2_tiehi": 15,
    "sg13g2_xnor2_1": 82,
    "sg13g2_xor2_1": 241,
}


def kit_functions():
    path = Path(os.environ["PDK_ROOT"]) / kit.KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    functions, cell, pin = {}, None, None
    for line in path.read_text().splitlines():
        if match := re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line):
            cell = match.group(1)
            functions[cell] = {}
        elif match := re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line):
            pin = match.group(1)
        elif (match := re.match(r'\s*function\s*:\s*"(.*)"', line)) and cell:
            functions[cell][pin] = match.group(1)
    return functions


def liberty_code(function):
    if not re.fullmatch(r"[A-Za-z0-9_!*+^() ]+", function):
        raise ValueError(f"unexpected function {function!r}")
    text = function.replace("!", " not ").replace("*", " and ").replace("+", " or ").replace("^", " != ")
    return compile(f"int(bool({text}))", function, "eval")


def truth_tables(cell, kit_cells):
    """Each output of a cell as a table from the input bits to the output bit."""
    inputs, outputs = tree.cell_pins(cell)
    tables = {}
    for pin in outputs:
        if cell in tree.IG_CELLS:
            value = lambda given, pin=pin: cells.evaluate(tree.IG_CELLS[cell][1][pin], given)
        else:
            code = liberty_code(kit_cells[cell][pin])
            value = lambda given, code=code: eval(code, {"__builtins__": {"int": int, "bool": bool}},
                                                  {name: bool(bit) for name, bit in given.items()})
        tables[pin] = {}
        for index in range(2 ** len(inputs)):
            bits = tuple(index >> place & 1 for place in range(len(inputs)))
            tables[pin][bits] = value(dict(zip(inputs, bits)))
    return tables


def simulator(netlist):
    """Return a function from (a_q, b_q, acc, clr) to the accumulator flops' D inputs."""
    kit_cells = kit_functions()
    logic = [item for item in netlist.instances if item[0] != "sg13g2_dfrbp_1"]
    flops = {name: pins["D"] for cell, name, pins in netlist.instances if name.startswith("acc_reg_")}
    tables = {cell: truth_tables(cell, kit_cells) for cell, _, _ in logic}

    # order the gates so that every input is driven before it is read
    driven = {"clr"} | {f"{vector}[{bit}]" for vector, width in (("a_q", 12), ("b_q", 12), ("acc", 32))
                        for bit in range(width)}
    order, pending = [], logic
    while pending:
        waiting = []
        for cell, name, pins in pending:
            inputs, outputs = tree.cell_pins(cell)
            if all(pins[pin] in driven for pin in inputs):
                order.append(([pins[pin] for pin in inputs],
                              [(pins[pin], tables[cell][pin]) for pin in outputs]))
                driven.update(pins[pin] for pin in outputs)
            else:
                waiting.append((cell, name, pins))
        if len(waiting) == len(pending):
            raise AssertionError("combinational loop or undriven net")
        pending = waiting

    def run(a_q, b_q, acc, clr):
        values = {"clr": clr}
        values.update({f"a_q[{bit}]": a_q >> bit & 1 for bit in range(12)})
        values.update({f"b_q[{bit}]": b_q >> bit & 1 for bit in range(12)})
        values.update({f"acc[{bit}]": acc >> bit & 1 for bit in range(32)})
        for input_nets, output_tables in order:
            bits = tuple(values[net] for net in input_nets)
            for net, table in output_tables:
                values[net] = table[bits]
        return sum(values[flops[f"acc_reg_{bit}"]] << bit for bit in range(32))

    return run


def operand_cases(count):
    rng = random.Random(11)
    extremes = [-2048, -2047, -1, 0, 1, 2047]
    cases = [(a, b, acc) for a in extremes for b in extremes for acc in (0, -1, 2**31 - 1, -2**31)]
    cases += [(rng.randint(-2048, 2047), rng.randint(-2048, 2047), rng.randint(-2**31, 2**31 - 1))
              for _ in range(count)]
    return cases


@pytest.mark.parametrize("drawn, counts", [(["ig_xor2_1", "ig_maj3_1"], CENTRAL_COUNTS),
                                           (WITH_FULL_ADDER, FULL_ADDER_COUNTS), ([], KIT_ONLY_COUNTS)])
def test_cell_counts(drawn, counts):
    netlist = tree.build(drawn)
    found = dict(netlist.counts())
    print(f"{sum(found.values())} cells for drawn list {drawn}")
    assert found == counts


@pytest.mark.parametrize("drawn", [None, [], WITH_FULL_ADDER])
def test_drawn_cells_used_and_undrawn_absent(drawn):
    expected = set(cells.DRAWN if drawn is None else drawn)
    counts = tree.build(drawn).counts()
    print(", ".join(f"{cell} {counts[cell]}" for cell in sorted(counts) if cell.startswith("ig_")) or "no ig_ cell")
    for cell in expected:
        assert counts[cell] >= 1, f"drawn cell {cell} is never placed"
    undrawn = {cell for cell in counts if cell.startswith("ig_")} - expected
    assert not undrawn, f"undrawn cells placed: {sorted(undrawn)}"


@pytest.mark.parametrize("drawn", [None, [], WITH_FULL_ADDER])
def test_netlist_multiplies_and_accumulates(drawn):
    run = simulator(tree.build(drawn))
    cases = operand_cases(400)
    print(f"evaluating {len(cases)} operand sets")
    for a, b, acc in cases:
        got = run(a & 0xFFF, b & 0xFFF, acc & 0xFFFFFFFF, 0)
        assert to_signed(got, 32) == wrap(acc + a * b), (a, b, acc)
    assert run(0x800, 0x800, 0x12345678, 1) == 0


def test_every_placeable_cell(tmp_path):
    # describe every cell the generator can place, from its own table
    for name, (inputs, functions) in tree.IG_CELLS.items():
        folder = tmp_path / name
        folder.mkdir()
        lines = [f'name = "{name}"', f"inputs = {list(inputs)}".replace("'", '"'),
                 f"outputs = {list(functions)}".replace("'", '"'), "[function]"]
        lines += [f'{pin} = "{function}"' for pin, function in functions.items()]
        (folder / f"{name}.toml").write_text("\n".join(lines) + "\n")

    drawn = list(tree.IG_CELLS)
    netlist = tree.build(drawn, cells_dir=tmp_path)
    assert {cell for cell in netlist.counts() if cell.startswith("ig_")} == set(drawn)
    run = simulator(netlist)
    for a, b, acc in operand_cases(100):
        assert to_signed(run(a & 0xFFF, b & 0xFFF, acc & 0xFFFFFFFF, 0), 32) == wrap(acc + a * b)


def test_central_descriptions_match_the_generator():
    assert tree.check_drawn(cells.DRAWN) == cells.DRAWN


def test_unplaceable_cell_refused():
    with pytest.raises(tree.TreeError, match="no place"):
        tree.build(["ig_xor2_1", "ig_xor3_1"])


def test_repeated_cell_refused():
    with pytest.raises(tree.TreeError, match="repeats"):
        tree.build(["ig_xor2_1", "ig_xor2_1"])


def test_missing_description_refused(tmp_path):
    with pytest.raises(CellError):
        tree.build(["ig_xor2_1"], cells_dir=tmp_path)


def test_wrong_function_refused(tmp_path):
    shutil.copytree(ROOT / "cells" / "ig_xor2_1", tmp_path / "ig_xor2_1")
    path = tmp_path / "ig_xor2_1" / "ig_xor2_1.toml"
    path.write_text(path.read_text().replace('X = "A ^ B"', 'X = "A & B"'))
    with pytest.raises(tree.TreeError, match="differs"):
        tree.build(["ig_xor2_1"], cells_dir=tmp_path)


def test_wrong_pins_refused(tmp_path):
    shutil.copytree(ROOT / "cells" / "ig_maj3_1", tmp_path / "ig_maj3_1")
    path = tmp_path / "ig_maj3_1" / "ig_maj3_1.toml"
    text = path.read_text().replace('inputs = ["A", "B", "C"]', 'inputs = ["A", "B", "CI"]')
    path.write_text(text.replace("(A & B) | (A & C) | (B & C)", "(A & B) | (A & CI) | (B & CI)"))
    with pytest.raises(tree.TreeError, match="inputs"):
        tree.build(["ig_maj3_1"], cells_dir=tmp_path)


def test_five_rows_refused():
    builder = tree.Builder([])
    with pytest.raises(tree.TreeError, match="at most 4"):
        tree.compress(builder, [{0: "acc[0]"}] * 5, "cmp_x")


def test_unconnected_input_refused():
    netlist = tree.Netlist()
    with pytest.raises(tree.TreeError, match="not connected"):
        netlist.place("sg13g2_nand2_1", "gate", {"A": "clr", "B": None})
    with pytest.raises(tree.TreeError, match="needs inputs"):
        netlist.place("sg13g2_nand2_1", "gate", {"A": "clr"})


def test_committed_rtl_is_current(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    status = tree.main(["--out", "block/mac/mac12.v", "--check"])
    print(capsys.readouterr().out)
    assert status == 0


def test_header_names_the_command(tmp_path):
    out = tmp_path / "mac12.v"
    assert tree.main(["--drawn", "--out", str(out)]) == 0
    first = out.read_text().splitlines()[0]
    assert first == f"// Generated by python -m ignis_carry.mac.tree --drawn --out {out}"
    assert tree.main(["--drawn", "--out", str(out), "--check"]) == 0
    assert tree.main(["--out", str(out), "--check"]) == 1


def test_simulator_sees_a_wrong_gate():
    netlist = tree.build([])
    index = next(i for i, item in enumerate(netlist.instances) if item[1] == "add_20_s")
    cell, name, pins = netlist.instances[index]
    netlist.instances[index] = ("sg13g2_xnor2_1", name, {"A": pins["A"], "B": pins["B"], "Y": pins["X"]})
    run = simulator(netlist)
    misses = sum(to_signed(run(a & 0xFFF, b & 0xFFF, acc & 0xFFFFFFFF, 0), 32) != wrap(acc + a * b)
                 for a, b, acc in operand_cases(50))
    assert misses > 0
