"""INL at each read rate, from one cell whose levels are each read just after a cell of the opposite extreme."""

import numpy as np

from . import waves

LEVELS = 9
# half of the 1.8 V span, less a margin for the written levels' own error
OPPOSITE = 0.85
CLOCK = 20e-9
# a read slot has read_div cycles, of which the bottom switch closes 4 cycles in and adc falls 3 before the end
CLOSED_CYCLES = 7
FIGURES = {25: "inl_mv", 10: "inl_5mhz_mv"}


def inl(written, read):
    """Largest deviation from the least-squares line of read against written, in the input's unit."""
    written, read = np.asarray(written, float), np.asarray(read, float)
    if len(written) != len(read) or len(written) < 3 or np.ptp(written) <= 0:
        raise waves.RecordError("a line needs three or more distinct levels")
    slope, offset = np.polyfit(written, read, 1)
    return float(np.max(np.abs(read - (slope * written + offset))))


def read_div(record, event):
    """Clock cycles of the read slot, from the time between the cell's bottom switch closing and adc falling."""
    time, line = record["time"], record[f"bot{event.cell}"]
    edge = event.time + waves.READ_LEAD
    closed = [instant for instant in waves.crossings(time, line, waves.logic_level(record), rising=True) if instant < edge]
    if not closed:
        raise waves.RecordError(f"cell {event.cell} was read at {event.time:.4g} s with its bottom switch never closed")
    return round((edge - closed[-1]) / CLOCK) + CLOSED_CYCLES


def levels_by_rate(record):
    """For each read_div, (written, read) of the reads that follow a read of the opposite extreme, grouped by cell."""
    writes, reads = waves.writes(record), waves.reads(record)
    if not reads:
        raise waves.RecordError("nothing was read")
    found = {}
    for before, event in zip(reads, reads[1:]):
        sample = waves.written_before(writes, event.cell, event.time).value
        opposite = waves.written_before(writes, before.cell, before.time).value
        if abs(opposite - sample) >= OPPOSITE:
            cells = found.setdefault(read_div(record, event), {})
            cells.setdefault(event.cell, []).append((sample, event.value))
    return found


def measured(cells):
    """The one cell that carries the levels: the most distinct written levels, each read once."""
    cell, levels = max(cells.items(), key=lambda item: len({round(sample, 3) for sample, _ in item[1]}))
    if len(levels) != LEVELS or len({round(sample, 3) for sample, _ in levels}) != LEVELS:
        raise waves.RecordError(f"cell {cell} has {len(levels)} reads after the opposite extreme, not {LEVELS} distinct levels")
    return levels


def compute(record):
    found = levels_by_rate(record)
    figures = {}
    for div, name in FIGURES.items():
        if div not in found:
            raise waves.RecordError(f"no level was read with read_div {div}")
        written, read = zip(*measured(found[div]))
        figures[name] = 1e3 * inl(written, read)
    unknown = sorted(set(found) - set(FIGURES))
    if unknown:
        raise waves.RecordError(f"reads with read_div {unknown}, which no figure takes")
    return figures


if __name__ == "__main__":
    waves.run(compute)
