"""MAC reference model tests."""
import random

import pytest

from ignis_carry.mac import vectors
from ignis_carry.mac.model import Mac, ModelError


def plain_wrap(value):
    return (value + 2**31) % 2**32 - 2**31


def test_random_sequence_matches_plain_sums():
    rng = random.Random(5)
    mac = Mac()
    total, previous = 0, (0, 0)
    for _ in range(3000):
        a, b = rng.randint(-2048, 2047), rng.randint(-2048, 2047)
        clr = int(rng.random() < 0.02)
        total = 0 if clr else total + previous[0] * previous[1]
        previous = (a, b)
        assert mac.step(a, b, clr) == plain_wrap(total)


def test_most_negative_product_wraps():
    mac = Mac()
    mac.step(-2048, -2048)
    results = [mac.step(-2048, -2048) for _ in range(1024)]
    assert results[0] == 2**22
    assert results[510] == 2**31 - 2**22
    assert results[511] == -2**31
    assert results[1023] == 0


def test_clear_drops_the_sum_and_keeps_the_new_operands():
    mac = Mac()
    mac.step(100, 200)
    assert mac.step(3, 4) == 20000
    assert mac.step(5, 6, clr=1) == 0
    assert mac.step(0, 0) == 30
    assert mac.step(0, 0, clr=True) == 0


def test_reset_clears_operands_and_sum():
    mac = Mac()
    mac.step(7, 7)
    mac.step(7, 7)
    assert mac.cycle(0, 0, 9, 9) == 0
    assert mac.cycle(1, 0, 1, 1) == 0
    assert mac.cycle(1, 0, 0, 0) == 1


@pytest.mark.parametrize("a, b", [(2047, -2048), (-2048, 2047)])
def test_operand_limits_accepted(a, b):
    Mac().step(a, b)


@pytest.mark.parametrize("a, b", [(2048, 0), (-2049, 0), (0, 2048), (0, -2049)])
def test_operand_just_past_limit_refused(a, b):
    with pytest.raises(ModelError):
        Mac().step(a, b)


@pytest.mark.parametrize("a, b, clr", [(1.0, 0, 0), (None, 0, 0), ("1", 0, 0), (True, 0, 0), (0, 0, 2), (0, 0, -1)])
def test_garbled_inputs_refused(a, b, clr):
    with pytest.raises(ModelError):
        Mac().step(a, b, clr)


def test_garbled_reset_refused():
    with pytest.raises(ModelError):
        Mac().cycle(2, 0, 0, 0)
    with pytest.raises(ModelError):
        Mac().cycle(0, 0, 4096, 0)


def test_vectors_file(tmp_path):
    path = tmp_path / "vectors.txt"
    count = vectors.write(path)
    print(f"wrote {count} cycles")
    lines = path.read_text().splitlines()
    assert int(lines[0]) == count == len(lines) - 1
    assert count >= vectors.RANDOM_CYCLES + 1024

    # replay the file through a fresh model
    mac = Mac()
    accumulators = []
    for text in lines[1:]:
        rst_n, clr, a, b, acc = text.split()
        signed = [value - 4096 if value >= 2048 else value for value in (int(a, 16), int(b, 16))]
        assert mac.cycle(int(rst_n), int(clr), *signed) == plain_wrap(int(acc, 16))
        accumulators.append(int(acc, 16))

    assert 0x80000000 in accumulators
    assert sum(1 for text in lines[1:] if text.split()[1] == "1") > 10
