"""Droop of a low and a high cell: the change of each cell's read from a short hold to 20 us and 100 us,
the cell written again with the same level and history before each hold."""

from . import waves

MIDDLE = 1.4
HOLDS = (20e-6, 100e-6)
CELLS_READ = 2


def droops(writes, reads):
    """Worst change of (read - sample) of one cell from the short hold to each long hold, over both levels.
    The reads come in phases of two, and the last three phases are the short hold and the long holds;
    any phase before them only gives them the same history."""
    if len(reads) % CELLS_READ or len(reads) < CELLS_READ * (1 + len(HOLDS)):
        raise waves.RecordError(f"{len(reads)} reads, not phases of {CELLS_READ} for a short hold and {len(HOLDS)} long ones")
    phases = [reads[index:index + CELLS_READ] for index in range(0, len(reads), CELLS_READ)][-(1 + len(HOLDS)):]
    errors = []
    for phase in phases:
        found = {}
        for event in phase:
            sample = waves.written_before(writes, event.cell, event.time)
            found[event.cell] = (sample.value, event.time - sample.time, event.value - sample.value)
        errors.append(found)
    short = errors[0]
    levels = sorted(value[0] for value in short.values())
    if len(short) != CELLS_READ or levels[0] > MIDDLE or levels[-1] < MIDDLE:
        raise waves.RecordError("each phase reads one low and one high cell")
    worst = []
    for hold, found in zip(HOLDS, errors[1:]):
        if sorted(found) != sorted(short):
            raise waves.RecordError(f"the cells read after {1e6 * hold:g} us are {sorted(found)}, not {sorted(short)}")
        change = 0.0
        for cell, (level, held, error) in found.items():
            if abs(level - short[cell][0]) > 1e-6:
                raise waves.RecordError(f"cell {cell} was written with {level:.4f} V before the long hold, not {short[cell][0]:.4f} V")
            if held < hold:
                raise waves.RecordError(f"cell {cell} was held {1e6 * held:.2f} us, not {1e6 * hold:g} us")
            change = max(change, abs(error - short[cell][2]))
        worst.append(change)
    return worst


def compute(record):
    droop, droop_long = droops(waves.writes(record), waves.reads(record))
    return {"droop_mv": 1e3 * droop, "droop_100us_mv": 1e3 * droop_long}


if __name__ == "__main__":
    waves.run(compute)
