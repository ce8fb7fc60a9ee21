"""Cells of the channel bench read back in order within tolerance of their samples."""

from . import waves

TOLERANCE = 0.030


def cells_correct(writes, reads, frozen_at, tolerance=TOLERANCE):
    samples = [event for event in writes if event.time < frozen_at][-waves.CELLS:]
    after = [event for event in reads if event.time > frozen_at]
    if len(samples) < waves.CELLS:
        raise waves.RecordError(f"only {len(samples)} cells were written before the freeze")
    correct = 0
    worst = 0.0
    for sample, read in zip(samples, after):
        error = abs(read.value - sample.value)
        worst = max(worst, error)
        if read.cell == sample.cell and error <= tolerance:
            correct += 1
    if len(after) < waves.CELLS:
        worst = float("inf")
    return correct, worst


def release_margin(record, reads):
    """Least time from adc falling to the read cell's bottom switch opening, which breaks the loop."""
    time, level = record["time"], waves.logic_level(record)
    margins = []
    for event in reads:
        edge = event.time + waves.READ_LEAD
        later = [instant for instant in waves.crossings(time, record[f"bot{event.cell}"], level, rising=False) if instant > edge]
        if not later:
            raise waves.RecordError(f"cell {event.cell} was never released after its read at {event.time:.4g} s")
        margins.append(later[0] - edge)
    return min(margins)


def compute(record):
    time, frozen = waves.need(record, "time", "frozen")
    rises = waves.crossings(time, frozen, waves.threshold(frozen), rising=True)
    if len(rises) != 1:
        raise waves.RecordError(f"frozen rose {len(rises)} times, not once")
    reads = waves.reads(record)
    correct, worst = cells_correct(waves.writes(record), reads, rises[0])
    figures = {"cells_correct": correct, "release_margin_ns": 1e9 * release_margin(record, reads)}
    if worst != float("inf"):
        figures["worst_error_mv"] = 1e3 * worst
    return figures


if __name__ == "__main__":
    waves.run(compute)
