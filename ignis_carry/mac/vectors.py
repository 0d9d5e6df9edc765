"""MAC testbench vectors."""
import argparse
import random
import sys
from pathlib import Path

from ignis_carry.mac.model import ACC_BITS, OPERAND_BITS, OPERAND_MAX, OPERAND_MIN, Mac

SEED = 1212
RANDOM_CYCLES = 2000
CLEAR_ODDS = 64
EXTREMES = (OPERAND_MIN, OPERAND_MIN + 1, -1, 0, 1, OPERAND_MAX - 1, OPERAND_MAX, 0x555, -0x556)


def random_section(rng):
    cycles = []
    for _ in range(RANDOM_CYCLES):
        clr = int(rng.randrange(CLEAR_ODDS) == 0)
        cycles.append((1, clr, rng.randint(OPERAND_MIN, OPERAND_MAX), rng.randint(OPERAND_MIN, OPERAND_MAX)))
    return cycles


def all_ones_section():
    return [(1, 1, -1, -1)] + [(1, 0, -1, -1)] * 16


def most_negative_section():
    # Each product adds 2^22, which flips the sign after 512 cycles and returns the sum to 0 after 1024.
    wrap_cycles = (1 << ACC_BITS) // (OPERAND_MIN * OPERAND_MIN)
    return [(1, 1, OPERAND_MIN, OPERAND_MIN)] + [(1, 0, OPERAND_MIN, OPERAND_MIN)] * (wrap_cycles + 4)


def extremes_section():
    cycles = [(1, 1, 0, 0)]
    for a in EXTREMES:
        for b in EXTREMES:
            cycles.append((1, 0, a, b))
    return cycles


def clear_section():
    big = (1, 0, OPERAND_MIN, OPERAND_MIN)
    return [
        big, big, big,
        (1, 1, OPERAND_MAX, OPERAND_MIN),
        (1, 0, OPERAND_MAX, OPERAND_MIN),
        (1, 1, -7, 9), (1, 1, 5, 5), (1, 1, 3, -3),
        (1, 0, 100, -100), (1, 0, -1, 1),
        (1, 1, 0, 0),
        (1, 0, 1234, -777), (1, 0, 1234, -777),
        (0, 0, OPERAND_MAX, OPERAND_MAX),
        (1, 0, OPERAND_MAX, OPERAND_MAX), (1, 0, 1, 1), (1, 0, 0, 0),
        (0, 1, 1, 1), (0, 0, 2, 2),
        (1, 0, -2, 3), (1, 0, 0, 0), (1, 0, 0, 0),
    ]


def cycles(seed=SEED):
    rng = random.Random(seed)
    reset = [(0, 0, 0, 0), (0, 1, OPERAND_MAX, OPERAND_MIN)]
    return (reset + random_section(rng) + all_ones_section() + most_negative_section()
            + extremes_section() + clear_section())


def expected(stimulus):
    mac = Mac()
    return [mac.cycle(*cycle) for cycle in stimulus]


def line(cycle, acc):
    rst_n, clr, a, b = cycle
    mask = (1 << OPERAND_BITS) - 1
    return f"{rst_n} {clr} {a & mask:03x} {b & mask:03x} {acc & ((1 << ACC_BITS) - 1):08x}"


def write(path, seed=SEED):
    stimulus = cycles(seed)
    results = expected(stimulus)
    text = [f"{len(stimulus)}"] + [line(cycle, acc) for cycle, acc in zip(stimulus, results)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return len(stimulus)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_carry.mac.vectors",
                                     description="Write the mac12 testbench's stimulus and expected accumulator.")
    parser.add_argument("--out", required=True)
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(argv)
    count = write(options.out, options.seed)
    print(f"wrote {count} cycles to {options.out} (seed {options.seed})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
