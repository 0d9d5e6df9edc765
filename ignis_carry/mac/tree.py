"""MAC tree generator."""
import argparse
import sys
from collections import Counter
from pathlib import Path

from ignis_carry import cells

MODULE = "mac12"
OPERAND_BITS = 12
ACC_BITS = 32
BOOTH_DIGITS = OPERAND_BITS // 2
RIPPLE_BITS = 8
COMMAND = "python -m ignis_carry.mac.tree"

# Sign corrections of the six Booth rows (-2^12 * 4^i each), summed modulo 2^32
SIGN_CONSTANT = -sum(1 << (OPERAND_BITS + 2 * digit) for digit in range(BOOTH_DIGITS)) % (1 << ACC_BITS)

MAJORITY = "(A & B) | (A & C) | (B & C)"

# Library cells the generator can place: inputs, then the function of each output
IG_CELLS = {
    "ig_xor2_1": (("A", "B"), {"X": "A ^ B"}),
    "ig_xnor2_1": (("A", "B"), {"Y": "!(A ^ B)"}),
    "ig_maj3_1": (("A", "B", "C"), {"X": MAJORITY}),
    "ig_ha_1": (("A", "B"), {"S": "A ^ B", "CO": "A & B"}),
    "ig_fa_1": (("A", "B", "CI"), {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"}),
    "ig_cmp42_1": (("X1", "X2", "X3", "X4", "CIN"), {
        "SUM": "X1 ^ X2 ^ X3 ^ X4 ^ CIN",
        "CARRY": "((X1 ^ X2 ^ X3) & X4) | ((X1 ^ X2 ^ X3) & CIN) | (X4 & CIN)",
        "COUT": "(X1 & X2) | (X1 & X3) | (X2 & X3)",
    }),
    "ig_pg_1": (("GH", "PH", "GL", "PL"), {"G": "GH | (PH & GL)", "P": "PH & PL"}),
}

KIT_CELLS = {
    "sg13g2_dfrbp_1": (("CLK", "D", "RESET_B"), ("Q", "Q_N")),
    "sg13g2_inv_1": (("A",), ("Y",)),
    "sg13g2_nand2_1": (("A", "B"), ("Y",)),
    "sg13g2_nor2_1": (("A", "B"), ("Y",)),
    "sg13g2_nor2b_1": (("A", "B_N"), ("Y",)),
    "sg13g2_and2_1": (("A", "B"), ("X",)),
    "sg13g2_xor2_1": (("A", "B"), ("X",)),
    "sg13g2_xnor2_1": (("A", "B"), ("Y",)),
    "sg13g2_a21o_1": (("A1", "A2", "B1"), ("X",)),
    "sg13g2_a22oi_1": (("A1", "A2", "B1", "B2"), ("Y",)),
    "sg13g2_tiehi": ((), ("L_HI",)),
    "sg13g2_tielo": ((), ("L_LO",)),
}


class TreeError(ValueError):
    pass


def cell_pins(cell):
    if cell in IG_CELLS:
        inputs, functions = IG_CELLS[cell]
        return inputs, tuple(functions)
    if cell in KIT_CELLS:
        return KIT_CELLS[cell]
    raise TreeError(f"no pin list for {cell}")


def check_drawn(drawn, cells_dir=None):
    """Refuse a drawn cell that the generator cannot place or whose description differs."""
    drawn = list(drawn)
    if len(set(drawn)) != len(drawn):
        raise TreeError(f"drawn list repeats a cell: {drawn}")
    for name in drawn:
        if name not in IG_CELLS:
            raise TreeError(f"the generator has no place for drawn cell {name}")
        description = cells.load(name, cells_dir)
        inputs, functions = IG_CELLS[name]
        if sorted(description["inputs"]) != sorted(inputs):
            raise TreeError(f"{name}: inputs {description['inputs']} differ from {list(inputs)}")
        if sorted(description["outputs"]) != sorted(functions):
            raise TreeError(f"{name}: outputs {description['outputs']} differ from {list(functions)}")
        for values, outputs in cells.truth_table(description):
            for pin, function in functions.items():
                if cells.evaluate(function, values) != outputs[pin]:
                    raise TreeError(f"{name}: {pin} differs from {function} at {values}")
    return drawn


class Netlist:
    def __init__(self):
        self.instances = []
        self.wires = []
        self.names = set()

    def claim(self, name):
        if name in self.names:
            raise TreeError(f"name {name} used twice")
        self.names.add(name)
        return name

    def place(self, cell, name, inputs, outputs=None):
        """Place one cell and return its output nets in pin order.

        outputs maps output pins to existing nets, and pins left out get new
        wires named after the instance.
        """
        pin_inputs, pin_outputs = cell_pins(cell)
        if set(inputs) != set(pin_inputs):
            raise TreeError(f"{name}: {cell} needs inputs {pin_inputs}, got {sorted(inputs)}")
        for pin, net in inputs.items():
            if not net:
                raise TreeError(f"{name}: input {pin} of {cell} is not connected")
        outputs = dict(outputs or {})
        unknown = set(outputs) - set(pin_outputs)
        if unknown:
            raise TreeError(f"{name}: {cell} has no outputs {sorted(unknown)}")

        self.claim(name)
        pins = dict(inputs)
        for pin in pin_outputs:
            if pin not in outputs:
                outputs[pin] = self.claim(f"{name}_{pin.lower()}")
                self.wires.append(outputs[pin])
            pins[pin] = outputs[pin]
        self.instances.append((cell, name, pins))
        return tuple(outputs[pin] for pin in pin_outputs)

    def counts(self):
        return Counter(cell for cell, _, _ in self.instances)


class Builder:
    """Gates and composites, each from its ig_ cell when drawn and from kit gates otherwise."""

    def __init__(self, drawn):
        self.drawn = set(drawn)
        self.netlist = Netlist()

    def kit(self, cell, name, **inputs):
        return self.netlist.place(cell, name, inputs)[0]

    def ig(self, cell, name, **inputs):
        return self.netlist.place(cell, name, inputs)

    def tie(self, name, value):
        return self.kit("sg13g2_tiehi" if value else "sg13g2_tielo", name)

    def xnor2(self, name, a, b):
        if "ig_xnor2_1" in self.drawn:
            return self.ig("ig_xnor2_1", name, A=a, B=b)[0]
        return self.kit("sg13g2_xnor2_1", name, A=a, B=b)

    def sum_xor2(self, name, a, b):
        if "ig_xor2_1" in self.drawn:
            return self.ig("ig_xor2_1", name, A=a, B=b)[0]
        return self.kit("sg13g2_xor2_1", name, A=a, B=b)

    def ha(self, name, a, b, drawn_xor=False):
        if "ig_ha_1" in self.drawn:
            return self.ig("ig_ha_1", name, A=a, B=b)
        if drawn_xor:
            total = self.sum_xor2(f"{name}_s", a, b)
        else:
            total = self.kit("sg13g2_xor2_1", f"{name}_s", A=a, B=b)
        return total, self.kit("sg13g2_and2_1", f"{name}_co", A=a, B=b)

    def majority(self, name, a, b, c, half):
        """Kit majority of a, b and c, given half = a ^ b."""
        low = self.kit("sg13g2_a22oi_1", f"{name}_n", A1=a, A2=b, B1=c, B2=half)
        return self.kit("sg13g2_inv_1", name, A=low)

    def fa(self, name, a, b, c):
        if "ig_fa_1" in self.drawn:
            return self.ig("ig_fa_1", name, A=a, B=b, CI=c)
        half = self.kit("sg13g2_xor2_1", f"{name}_h", A=a, B=b)
        total = self.kit("sg13g2_xor2_1", f"{name}_s", A=half, B=c)
        return total, self.majority(f"{name}_co", a, b, c, half)

    def cmp42(self, name, x1, x2, x3, x4, cin):
        if "ig_cmp42_1" in self.drawn:
            return self.ig("ig_cmp42_1", name, X1=x1, X2=x2, X3=x3, X4=x4, CIN=cin)
        inner, cout = self.fa(f"{name}_a", x1, x2, x3)
        total, carry = self.fa(f"{name}_b", inner, x4, cin)
        return total, carry, cout

    def maj3(self, name, a, b, c, half):
        if "ig_maj3_1" in self.drawn:
            return self.ig("ig_maj3_1", name, A=a, B=b, C=c)[0]
        return self.majority(name, a, b, c, half)


def xor_none(builder, name, a, b):
    if a is None:
        return b
    if b is None:
        return a
    return builder.sum_xor2(name, a, b)


# Booth rows

def booth_rows(builder, a_q, b_q):
    """Six partial-product rows of a_q * b_q, sign bits inverted, as {column: net}."""
    rows = [dict() for _ in range(BOOTH_DIGITS)]
    negates = []
    for digit in range(BOOTH_DIGITS):
        upper, middle = b_q[2 * digit + 1], b_q[2 * digit]
        name = f"booth_{digit}"

        # encode one, two and negate
        if digit == 0:
            one = middle
            two = builder.kit("sg13g2_nor2b_1", f"{name}_two", A=middle, B_N=upper)
        else:
            lower = b_q[2 * digit - 1]
            one_n = builder.xnor2(f"{name}_one_n", middle, lower)
            same = builder.xnor2(f"{name}_same", upper, middle)
            one = builder.kit("sg13g2_inv_1", f"{name}_one", A=one_n)
            two = builder.kit("sg13g2_nor2_1", f"{name}_two", A=same, B=one)
        negate = upper
        negates.append(negate)

        # select and negate each bit, with a sign-extended to 13 bits
        for bit in range(OPERAND_BITS + 1):
            here = a_q[min(bit, OPERAND_BITS - 1)]
            pick = f"pp_{digit}_{bit}"
            if bit == 0:
                chosen_n = builder.kit("sg13g2_nand2_1", f"{pick}_n", A=one, B=here)
            else:
                below = a_q[bit - 1]
                chosen_n = builder.kit("sg13g2_a22oi_1", f"{pick}_n",
                                       A1=one, A2=here, B1=two, B2=below)
            column = 2 * digit + bit

            # put the sign bit in inverted, which the constant row makes good
            if bit == OPERAND_BITS:
                rows[digit][column] = builder.kit("sg13g2_xor2_1", pick, A=chosen_n, B=negate)
            else:
                rows[digit][column] = builder.xnor2(pick, chosen_n, negate)
    return rows, negates


def constant_row(builder):
    return {column: builder.tie(f"sign_{column}", 1)
            for column in range(ACC_BITS) if SIGN_CONSTANT >> column & 1}


# Row reduction

def compress(builder, rows, prefix):
    """Reduce up to four rows to a sum row and a carry row.

    Each column gives one sum bit, one carry into the next column's carry row
    and at most one cout into the next column's compressor. A column whose
    carry-row place is still free passes a bit straight through it.
    """
    if len(rows) > 4:
        raise TreeError(f"{prefix}: {len(rows)} rows, at most 4")
    sums, carries = {}, {}
    cin = None
    for column in range(ACC_BITS):
        bits = [row[column] for row in rows if column in row]
        inputs = bits + ([cin] if cin else [])
        cin = None
        name = f"{prefix}_{column}"
        free = column not in carries

        # drop what would leave the accumulator
        if column == ACC_BITS - 1:
            room = 2 if free else 1
            step = 0
            while len(inputs) > room:
                inputs = [builder.kit("sg13g2_xor2_1", f"{name}_x{step}",
                                      A=inputs[0], B=inputs[1])] + inputs[2:]
                step += 1
            if inputs:
                sums[column] = inputs[0]
            if len(inputs) > 1:
                carries[column] = inputs[1]
            break

        count = len(inputs)
        if count == 0:
            continue
        if count == 1:
            sums[column] = inputs[0]
        elif count == 5:
            sums[column], carries[column + 1], cin = builder.cmp42(name, *bits, cin=inputs[4])
        elif free and count == 2:
            sums[column], carries[column] = inputs
        elif free and count == 3:
            sums[column], carries[column + 1] = builder.ha(f"{name}_ha", inputs[0], inputs[1])
            carries[column] = inputs[2]
        elif free and count == 4:
            sums[column], carries[column + 1] = builder.fa(f"{name}_fa", *inputs[:3])
            carries[column] = inputs[3]
        elif count == 2:
            sums[column], carries[column + 1] = builder.ha(f"{name}_ha", *inputs)
        elif count == 3:
            sums[column], carries[column + 1] = builder.fa(f"{name}_fa", *inputs)
        else:
            # take the cout from plain bits only, to keep couts from rippling
            inner, cin = builder.fa(f"{name}_fa", *bits[:3])
            sums[column], carries[column + 1] = builder.ha(f"{name}_ha", inner, inputs[3])
    return sums, carries


# Final adder

class Prefix:
    """Sklansky prefix over positions 0..n-1, position 0 being the carry-in."""

    def __init__(self, builder, leaves):
        self.builder = builder
        self.leaves = leaves
        self.levels = max(1, (len(leaves) - 1).bit_length())
        self.made = {}

    def node(self, level, index):
        """(G, P) of the group from index with its low level bits cleared, to index."""
        if level == 0:
            return self.leaves[index]
        key = (level, index)
        if key in self.made:
            return self.made[key]
        high = self.node(level - 1, index)
        if not index >> (level - 1) & 1:
            self.made[key] = high
            return high
        low = self.node(level - 1, ((index >> (level - 1)) << (level - 1)) - 1)
        self.made[key] = self.combine(f"pfx_{level}_{index}", high, low)
        return self.made[key]

    def combine(self, name, high, low):
        builder = self.builder
        (g_high, p_high), (g_low, p_low) = high, low
        if "ig_pg_1" in builder.drawn and all((g_high, p_high, g_low, p_low)):
            return builder.ig("ig_pg_1", name, GH=g_high, PH=p_high, GL=g_low, PL=p_low)

        through = None
        if p_high and g_low:
            if g_high:
                generate = builder.kit("sg13g2_a21o_1", f"{name}_g", A1=p_high, A2=g_low, B1=g_high)
            else:
                generate = builder.kit("sg13g2_and2_1", f"{name}_g", A=p_high, B=g_low)
        else:
            generate = g_high
        if p_high and p_low:
            through = builder.kit("sg13g2_and2_1", f"{name}_p", A=p_high, B=p_low)
        return generate, through

    def carry(self, index):
        return self.node(self.levels, index)[0]


def final_adder(builder, upper, lower):
    """Add two rows modulo 2^32: ripple in the low bits, prefix above."""
    sums = {}
    carry = None
    for column in range(RIPPLE_BITS):
        inputs = [net for net in (upper.get(column), lower.get(column), carry) if net]
        name = f"add_{column}"
        if len(inputs) == 0:
            sums[column], carry = None, None
        elif len(inputs) == 1:
            sums[column], carry = inputs[0], None
        elif len(inputs) == 2:
            sums[column], carry = builder.ha(name, *inputs, drawn_xor=True)
        else:
            half = builder.sum_xor2(f"{name}_h", inputs[0], inputs[1])
            sums[column] = builder.sum_xor2(f"{name}_s", half, carry)
            carry = builder.maj3(f"{name}_co", inputs[0], inputs[1], carry, half)

    # generate and propagate of each high bit
    leaves = [(carry, None)]
    propagates = {}
    for column in range(RIPPLE_BITS, ACC_BITS):
        pair = [net for net in (upper.get(column), lower.get(column)) if net]
        name = f"add_{column}_pg"
        if len(pair) == 2 and column < ACC_BITS - 1:
            propagate, generate = builder.ha(name, *pair, drawn_xor=True)
        elif len(pair) == 2:
            propagate, generate = builder.sum_xor2(f"{name}_p", *pair), None
        else:
            propagate, generate = (pair[0] if pair else None), None
        leaves.append((generate, propagate))
        propagates[column] = propagate

    prefix = Prefix(builder, leaves)
    for position, column in enumerate(range(RIPPLE_BITS, ACC_BITS)):
        sums[column] = xor_none(builder, f"add_{column}_s", propagates[column], prefix.carry(position))
    return sums


# Whole block

def build(drawn=None, cells_dir=None):
    drawn = check_drawn(cells.DRAWN if drawn is None else drawn, cells_dir)
    builder = Builder(drawn)
    netlist = builder.netlist
    for port in ("clk", "rst_n", "clr", "a", "b", "acc", "a_q", "b_q"):
        netlist.claim(port)

    # register the operands
    a_q = [f"a_q[{bit}]" for bit in range(OPERAND_BITS)]
    b_q = [f"b_q[{bit}]" for bit in range(OPERAND_BITS)]
    for name, source, target in (("a", "a", a_q), ("b", "b", b_q)):
        for bit in range(OPERAND_BITS):
            netlist.place("sg13g2_dfrbp_1", f"{name}_reg_{bit}",
                          {"CLK": "clk", "RESET_B": "rst_n", "D": f"{source}[{bit}]"},
                          {"Q": target[bit], "Q_N": None})

    # form the eight rows
    rows, negates = booth_rows(builder, a_q, b_q)
    for digit, negate in enumerate(negates[:-1]):
        rows[digit + 1][2 * digit] = negate
    constants = constant_row(builder)
    constants[2 * (BOOTH_DIGITS - 1)] = negates[-1]
    accumulator = {bit: f"acc[{bit}]" for bit in range(ACC_BITS)}

    # reduce eight rows to four, then to two
    first = compress(builder, rows[0:4], "cmp_a")
    second = compress(builder, [rows[4], rows[5], constants, accumulator], "cmp_b")
    upper, lower = compress(builder, [*first, *second], "cmp_c")
    totals = final_adder(builder, upper, lower)

    # clear and register the accumulator
    for bit in range(ACC_BITS):
        total = totals.get(bit)
        if total is None:
            data = builder.tie(f"acc_zero_{bit}", 0)
        else:
            data = builder.kit("sg13g2_nor2b_1", f"acc_next_{bit}", A="clr", B_N=total)
        netlist.place("sg13g2_dfrbp_1", f"acc_reg_{bit}",
                      {"CLK": "clk", "RESET_B": "rst_n", "D": data},
                      {"Q": f"acc[{bit}]", "Q_N": None})
    return netlist


def command_line(drawn, out):
    words = [COMMAND]
    if drawn is not None:
        words.append(" ".join(["--drawn", *drawn]))
    words.append(f"--out {out}")
    return " ".join(words)


def verilog(netlist, drawn, command):
    lines = [
        f"// Generated by {command}",
        "// Do not edit. The generator writes every instance of this file.",
        f"// Drawn cells: {' '.join(drawn) if drawn else 'none, kit gates only'}",
        "",
        f"module {MODULE} (",
        "    input clk,",
        "    input rst_n,",
        "    input clr,",
        f"    input [{OPERAND_BITS - 1}:0] a,",
        f"    input [{OPERAND_BITS - 1}:0] b,",
        f"    output [{ACC_BITS - 1}:0] acc",
        ");",
        "",
        f"    wire [{OPERAND_BITS - 1}:0] a_q;",
        f"    wire [{OPERAND_BITS - 1}:0] b_q;",
    ]
    lines += [f"    wire {wire};" for wire in netlist.wires]
    lines.append("")
    for cell, name, pins in netlist.instances:
        connections = ", ".join(f".{pin}({net or ''})" for pin, net in pins.items())
        lines.append(f"    {cell} {name} ({connections});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the structural RTL of mac12.")
    parser.add_argument("--out", required=True, help="Verilog file to write")
    parser.add_argument("--drawn", nargs="*", metavar="CELL",
                        help="drawn ig_ cells to use (default: the central list; none: kit gates only)")
    parser.add_argument("--check", action="store_true",
                        help="write nothing and fail if --out differs from what would be written")
    options = parser.parse_args(argv)

    drawn = cells.DRAWN if options.drawn is None else options.drawn
    netlist = build(drawn)
    text = verilog(netlist, drawn, command_line(options.drawn, options.out))
    counts = netlist.counts()
    out = Path(options.out)

    # report the cell counts
    for cell in sorted(counts):
        print(f"{cell:18s} {counts[cell]:5d}")
    print(f"{'total':18s} {sum(counts.values()):5d}")

    if options.check:
        if not out.is_file() or out.read_text() != text:
            print(f"{out} is stale, rewrite it with: {command_line(options.drawn, options.out)}",
                  file=sys.stderr)
            return 1
        print(f"{out} is up to date")
        return 0

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
