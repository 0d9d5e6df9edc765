"""Search decks through the ngspice shared library"""
import ctypes
import math
import sys

from . import PULSE_END_S, STEP_MAX_S, STOP_S, TAIL_STEP_S, UpsetError

LIBRARY = "libngspice.so.0"

# Callbacks of sharedspice.h
PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SYNC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                        ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)


def step_limit(time):
    """Largest step from TIME on, s: STEP_MAX_S until the pulse has decayed, TAIL_STEP_S after it."""
    if isinstance(time, bool) or not isinstance(time, (int, float)) or not math.isfinite(time) or time < 0:
        raise UpsetError(f"no step rule for time {time!r}")
    return STEP_MAX_S if time < PULSE_END_S else TAIL_STEP_S


def next_step(time, step):
    """The step that ngspice proposes from TIME, held to the step rule and ending at the window's
    end at the latest."""
    step = min(step, step_limit(time))
    # Land on the stop time exactly. The library pulls a step that passes it back to just short
    # of it, and the run then ends on "timestep too small".
    if time < STOP_S < time + step:
        step = STOP_S - time
        while time + step > STOP_S:
            step = math.nextafter(step, 0.0)
    return step


def run(deck, log_path):
    """Run DECK from this folder, writing what ngspice prints to LOG_PATH; the exit status of its quit."""
    try:
        library = ctypes.CDLL(LIBRARY)
    except OSError:
        raise UpsetError(f"no ngspice shared library {LIBRARY} on this machine") from None
    state = {"exit": None, "error": None}
    log = open(log_path, "w")

    # Copy what ngspice prints into the log, as the command line would
    @PRINT
    def printed(text, ident, user):
        line = text.decode(errors="replace")
        for stream in ("stdout ", "stderr "):
            if line.startswith(stream):
                line = line[len(stream):]
        log.write(line + "\n")
        return 0

    # Keep the status of the deck's quit
    @EXIT
    def exited(code, immediate, quit, ident, user):
        state["exit"] = code
        return 0

    # A tran keeps one largest step from its start to its end, so the step rule is applied here
    # instead, through the library's step callback: ngspice calls it before each step and after
    # each rejected one with the step it proposes. An error must not escape into the library, so
    # the step falls back to the short one and the run is refused afterwards.
    @SYNC
    def synchronise(time, step, old_step, redo, ident, place, user):
        try:
            step[0] = next_step(time, step[0])
        except UpsetError as error:
            state["error"] = str(error)
            step[0] = min(step[0], STEP_MAX_S)
        return 0

    try:
        library.ngSpice_Init(printed, None, exited, None, None, None, None)
        library.ngSpice_Init_Sync(None, None, synchronise, None, None)
        library.ngSpice_Command(f"source {deck}".encode())
    finally:
        log.close()
    if state["error"]:
        raise UpsetError(f"{deck}: {state['error']}")
    if state["exit"] is None:
        raise UpsetError(f"{deck} ended without quit")
    return state["exit"]


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m ignis_carry.upset.runner DECK LOG", file=sys.stderr)
        return 2
    try:
        return run(*args)
    except (UpsetError, OSError) as error:
        print(f"upset runner failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
