"""Time from power-up until the column's writes are valid: from both supplies reaching their range to
the last write whose sample lies further from the same cell's settled sample than the write line's
share of the step error."""

from . import waves

# lower ends of the supplies' ranges; a ramp that ends there reaches them within round-off
VDD_MIN = 3.0
LOGIC_MIN = 1.08
ROUND_OFF = 1e-3
# the write line's share of the 1.5 mV step error, from the plan's write slot budget
TOLERANCE = 0.5e-3
# a cell's sample is its plate less its island half a slot after its bottom switch opens, before the
# next cell's write kicks the lines
HOLD = 10e-9
# each cell's last two writes must agree this closely, so that its last write is settled
STEADY = 0.05e-3


def in_range(record):
    """The instant from which both supplies stay inside their ranges."""
    time, supply, logic = waves.need(record, "time", "supply", "logic_supply")
    instants = []
    for values, low in ((supply, VDD_MIN), (logic, LOGIC_MIN)):
        level = low - ROUND_OFF
        if values[-1] < level:
            raise waves.RecordError(f"a supply ends below {low} V")
        rises = waves.crossings(time, values, level, rising=True)
        if not rises or values[0] >= level:
            raise waves.RecordError(f"a supply does not rise into its range from below {low} V")
        instants.append(rises[-1])
    return max(instants)


def samples(record):
    """Each write with its cell's sample."""
    time = waves.need(record, "time")[0]
    cells = waves.need(record, *(f"cell{cell}" for cell in range(waves.CELLS)))
    found = []
    for event in waves.writes(record):
        if event.time + HOLD > time[-1]:
            continue
        found.append((event, waves.at(time, cells[event.cell], event.time + HOLD)))
    return found


def compute(record):
    start = in_range(record)
    written = samples(record)
    if not written or written[0][0].time < start:
        raise waves.RecordError("the column must be written only after the supplies are in their range")
    laps = {}
    for event, value in written:
        laps.setdefault(event.cell, []).append(value)
    if sorted(laps) != list(range(waves.CELLS)) or min(len(values) for values in laps.values()) < 3:
        raise waves.RecordError("every cell must be written at least three times")
    for cell, values in laps.items():
        if abs(values[-1] - values[-2]) > STEADY:
            raise waves.RecordError(f"cell {cell} has not settled by its last write")
    errors = [(event, value - laps[event.cell][-1]) for event, value in written]
    late = [event for event, error in errors if abs(error) > TOLERANCE]
    if not late:
        raise waves.RecordError("the first write is already valid, so the run does not show the settling")
    time, full = waves.need(record, "time", "full_flag")
    rises = waves.crossings(time, full, waves.threshold(full), rising=True)
    if not rises:
        raise waves.RecordError("full never rises")
    return {"settle_us": 1e6 * (late[-1].time - start), "full_us": 1e6 * (rises[0] - start),
            "first_write_us": 1e6 * (written[0][0].time - start),
            "worst_error_mv": 1e3 * max(abs(error) for _, error in errors)}


if __name__ == "__main__":
    waves.run(compute)
