"""Error of the cell written one slot after a 1.8 V step, against the same cell written with no step."""

from . import waves

MIDDLE = 1.4
STEP = 1.7
# writes further apart than this start a new burst, since a slot is 20 ns
GAP = 30e-9


def bursts(writes):
    found = []
    for event in writes:
        if found and event.time - found[-1][-1].time < GAP:
            found[-1].append(event)
        else:
            found.append([event])
    return found


def step_errors(writes, reads):
    """Signed errors of the rising and the falling step, from the last four bursts: rising step, rising
    settled, falling step, falling settled. The cell measured is the second of each burst, and its read
    is the first after that write."""
    groups = bursts(writes)[-4:]
    if len(groups) != 4 or any(len(group) < 2 for group in groups):
        raise waves.RecordError("the step bench writes four bursts of two or more cells after its first")
    errors = []
    for index, group in enumerate(groups):
        before, measured = group[0], group[1]
        difference = abs(measured.value - before.value)
        if difference < STEP if index % 2 == 0 else difference > 1e-3:
            raise waves.RecordError(f"burst {index + 1} does not {'step' if index % 2 == 0 else 'hold'} before its second cell")
        later = [event for event in reads if event.cell == measured.cell and event.time > measured.time]
        if not later or (index < 3 and later[0].time > groups[index + 1][0].time):
            raise waves.RecordError(f"cell {measured.cell} of burst {index + 1} was not read")
        errors.append((later[0].value - measured.value, measured.value))
    (rise_step, rise_level), (rise_settled, rise_final), (fall_step, fall_level), (fall_settled, fall_final) = errors
    if min(rise_level, rise_final) < MIDDLE or max(fall_level, fall_final) > MIDDLE:
        raise waves.RecordError("the bursts are not rising, rising, falling, falling")
    return rise_step - rise_settled, fall_step - fall_settled


def compute(record):
    rising, falling = step_errors(waves.writes(record), waves.reads(record))
    return {"error_mv": 1e3 * max(abs(rising), abs(falling)), "error_rise_mv": 1e3 * rising, "error_fall_mv": 1e3 * falling}


if __name__ == "__main__":
    waves.run(compute)
