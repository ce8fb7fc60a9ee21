"""Records that the benches write with wrdata, and the cell writes and reads in them."""

import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

CELLS = 16
RECORD = "record.txt"
# read taken this long before adc_sample falls
READ_LEAD = 1e-9


class RecordError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Event:
    time: float
    cell: int
    value: float


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    with path.open() as stream:
        names = stream.readline().split()
    if len(set(names)) != len(names) or names[:1] != ["time"]:
        raise RecordError(f"{path}: the first line must name time and then distinct vectors")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


def need(record, *names):
    missing = [name for name in names if name not in record]
    if missing:
        raise RecordError(f"the record lacks {', '.join(missing)}")
    return [record[name] for name in names]


def threshold(values):
    return 0.5 * (float(np.max(values)) + float(np.min(values)))


def crossings(time, values, level, rising):
    """Times at which values cross level, by linear interpolation."""
    above = values > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else above[:-1] & ~above[1:])[0]
    found = []
    for index in edges:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        found.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return found


def at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise RecordError(f"{instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, values))


def logic_level(record):
    """The half-swing of the full-swing gate lines."""
    return 0.5 * max(float(np.max(record[f"bot{cell}"])) for cell in range(CELLS))


def writes(record):
    """A cell is written when its bottom switch opens while wr is high; its sample is vin then."""
    time, vin, wr = need(record, "time", "vin", "wr")
    lines = need(record, *(f"bot{cell}" for cell in range(CELLS)))
    level = logic_level(record)
    found = []
    for cell, line in enumerate(lines):
        for instant in crossings(time, line, level, rising=False):
            if at(time, wr, instant) > level:
                found.append(Event(instant, cell, at(time, vin, instant)))
    return sorted(found, key=lambda event: event.time)


def reads(record):
    """vout a fixed lead before each falling edge of adc_sample, with the cell whose bottom switch was
    closed. The housekeeping adc's switch starts to open at that edge and kicks vout by about 15 mV
    within 0.5 ns, so the value on the edge itself, or on the record's grid just after it, would be the
    kick's. The adc model's own sampling error is not the channel's, so its capacitor is not read."""
    time, adc, vout = need(record, "time", "adc", "vout")
    lines = need(record, *(f"bot{cell}" for cell in range(CELLS)))
    level = logic_level(record)
    if np.max(adc) - np.min(adc) < 0.5:
        raise RecordError("adc never toggles")
    found = []
    for edge in crossings(time, adc, threshold(adc), rising=False):
        instant = edge - READ_LEAD
        if at(time, adc, instant) < threshold(adc):
            raise RecordError(f"adc was not high {1e9 * READ_LEAD:g} ns before its fall at {edge:.4g} s")
        selected = [cell for cell, line in enumerate(lines) if at(time, line, instant) > level]
        if len(selected) != 1:
            raise RecordError(f"at {instant:.4g} s the adc sampled with cells {selected} selected")
        found.append(Event(instant, selected[0], at(time, vout, instant)))
    return found


def written_before(events, cell, instant):
    """The last write of a cell before an instant."""
    earlier = [event for event in events if event.cell == cell and event.time < instant]
    if not earlier:
        raise RecordError(f"cell {cell} was read at {instant:.4g} s before any write")
    return earlier[-1]


def record_path():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder) / RECORD


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RecordError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def run(compute):
    """Shared entry point of the post scripts: exit 1 with a reason on any fault of the record."""
    try:
        report(compute(load(record_path())))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
