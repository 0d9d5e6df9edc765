"""MAC reference model."""
OPERAND_BITS = 12
ACC_BITS = 32
OPERAND_MIN = -(1 << (OPERAND_BITS - 1))
OPERAND_MAX = (1 << (OPERAND_BITS - 1)) - 1


class ModelError(ValueError):
    pass


def to_signed(value, width):
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def wrap(value):
    return to_signed(value, ACC_BITS)


def operand(value, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ModelError(f"{name} must be an integer, got {value!r}")
    if not OPERAND_MIN <= value <= OPERAND_MAX:
        raise ModelError(f"{name} = {value} is outside {OPERAND_MIN}..{OPERAND_MAX}")
    return value


def flag(value, name):
    if not isinstance(value, (int, bool)) or value not in (0, 1):
        raise ModelError(f"{name} must be 0 or 1, got {value!r}")
    return int(value)


class Mac:
    """Cycle model of mac12.

    At every rising clock edge a and b are captured, and the accumulator takes
    the product of the operands captured at the edge before (acc + a_q * b_q,
    wrapped to 32 bits), or zero while clr is high. While rst_n is low every
    register is cleared at once.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.a_q = 0
        self.b_q = 0
        self.acc = 0
        return self.acc

    def step(self, a, b, clr=0):
        a = operand(a, "a")
        b = operand(b, "b")
        clr = flag(clr, "clr")

        self.acc = 0 if clr else wrap(self.acc + self.a_q * self.b_q)
        self.a_q, self.b_q = a, b
        return self.acc

    def cycle(self, rst_n, clr, a, b):
        if not flag(rst_n, "rst_n"):
            operand(a, "a")
            operand(b, "b")
            flag(clr, "clr")
            return self.reset()
        return self.step(a, b, clr)
