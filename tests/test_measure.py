import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import channel, droop, inl, pedestal, reread, startup, step, waves

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.5e-9
VDD = 3.3


def build(writes, reads, frozen_at=None, step=STEP):
    """A record like the benches write: writes are (cell, time, vin), reads (cell, time, value) or
    (cell, time, value, read_div), where time is adc's fall. vin takes its level only 8 ns before the
    bottom switch opens, and vout its value 60 ns before adc falls, so a reading on the wrong edge would
    see the old level. With read_div, the bottom switch closes where it does in a read slot of that many
    cycles, 1.5 ns after its clock edge."""
    end = max(read[1] for read in writes + reads) + 200e-9
    time = np.arange(0.0, end, step)
    record = {"time": time, "vin": np.full_like(time, 0.9), "wr": np.zeros_like(time), "adc": np.zeros_like(time),
              "vout": np.zeros_like(time), "frozen": np.zeros_like(time)}
    for cell in range(waves.CELLS):
        record[f"bot{cell}"] = np.zeros_like(time)
    for cell, instant, level in writes:
        record[f"bot{cell}"][(time >= instant - 16e-9) & (time < instant)] = VDD
        record["vin"][(time >= instant - 8e-9) & (time < instant + 2e-9)] = level
        record["wr"][(time >= instant - 20e-9) & (time < instant + 5e-9)] = VDD
    for cell, instant, value, *div in sorted(reads, key=lambda read: read[1]):
        closed = (div[0] - inl.CLOSED_CYCLES) * inl.CLOCK - 1.5e-9 if div else 100e-9
        record[f"bot{cell}"][(time >= instant - closed) & (time < instant + 20e-9)] = VDD
        record["adc"][(time >= instant - min(closed, 100e-9)) & (time < instant)] = 1.2
        record["vout"][time >= instant - 60e-9] = value
    if frozen_at is None:
        frozen_at = max(time for _, time, _ in writes) + 30e-9
    record["frozen"][time >= frozen_at] = 1.2
    return record


def write_file(record, path):
    names = list(record)
    np.savetxt(path, np.column_stack([record[name] for name in names]), fmt="%.12e", header=" ".join(names), comments="")
    return path


def roundtrip(record, tmp_path):
    return waves.load(write_file(record, tmp_path / "record.txt"))


# waves

def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    assert waves.crossings(time, values, 0.5, rising=True) == [pytest.approx(1.25)]
    assert waves.crossings(time, values, 0.5, rising=False) == []
    assert waves.crossings(time, values[::-1], 0.5, rising=False) == [pytest.approx(1.75)]


def test_write_takes_vin_at_the_falling_edge(tmp_path):
    record = roundtrip(build([(3, 100e-9, 1.7), (4, 120e-9, 0.6)], [(3, 400e-9, 1.71)]), tmp_path)
    found = waves.writes(record)
    assert [(event.cell, round(event.value, 6)) for event in found] == [(3, 1.7), (4, 0.6)]
    assert found[0].time == pytest.approx(100e-9, abs=STEP)


def test_read_takes_vout_before_the_falling_edge(tmp_path):
    record = roundtrip(build([(3, 100e-9, 1.7)], [(3, 400e-9, 1.711), (5, 900e-9, 0.533)]), tmp_path)
    found = waves.reads(record)
    assert [(event.cell, round(event.value, 6)) for event in found] == [(3, 1.711), (5, 0.533)]
    assert found[0].time == pytest.approx(400e-9 - waves.READ_LEAD, abs=STEP)


def test_a_kick_after_the_adc_edge_leaves_the_read(tmp_path):
    # the edge falls just before a grid point, and the adc's switch kicks vout by 15 mV from the edge on
    instant = 400e-9 + 3 * STEP - 0.05e-9
    record = build([(3, 100e-9, 1.7)], [(3, instant, 1.711)])
    record["vout"][record["time"] >= instant] += 0.015
    assert [round(event.value, 6) for event in waves.reads(roundtrip(record, tmp_path))] == [1.711]


def test_a_read_needs_adc_high_before_its_edge(tmp_path):
    record = build([(3, 100e-9, 1.7)], [(3, 400e-9, 1.711)])
    record["adc"][(record["time"] >= 400e-9 - 2e-9)] = 0.0
    record["adc"][(record["time"] >= 400e-9 - 2.5e-9) & (record["time"] < 400e-9 - 2e-9)] = 1.2
    record["adc"][(record["time"] >= 300e-9) & (record["time"] < 400e-9 - 2.5e-9)] = 0.0
    record["adc"][(record["time"] >= 300e-9 - 2e-9) & (record["time"] < 300e-9)] = 1.2
    with pytest.raises(waves.RecordError):
        waves.reads(roundtrip(record, tmp_path))


def test_read_with_two_cells_selected_fails(tmp_path):
    record = build([(3, 100e-9, 1.7)], [(3, 400e-9, 1.7)])
    record["bot4"][(record["time"] > 350e-9) & (record["time"] < 410e-9)] = VDD
    with pytest.raises(waves.RecordError):
        waves.reads(roundtrip(record, tmp_path))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(waves.RecordError):
        waves.load(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vin\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(waves.RecordError):
        waves.load(garbled)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time vin\n0 1\n1e-9\n2e-9 1\n")
    with pytest.raises(waves.RecordError):
        waves.load(ragged)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time vin\n0 1\n2e-9 1\n1e-9 1\n")
    with pytest.raises(waves.RecordError):
        waves.load(backwards)
    record = build([(0, 100e-9, 1.0)], [(0, 400e-9, 1.0)])
    del record["vout"]
    with pytest.raises(waves.RecordError):
        waves.reads(roundtrip(record, tmp_path))


def test_script_prints_its_figures(tmp_path):
    write_file(pedestal_record([0.001] * 16), tmp_path / waves.RECORD)
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "measure.pedestal"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:2] == ["spread_mv = 0", "offset_mv = 1"]


def test_script_fails_on_a_missing_record(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "measure.pedestal"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1 and "error:" in done.stderr and "=" not in done.stdout


# channel

LEVELS = [0.5 + 0.075 * index for index in (7, 19, 2, 12, 23, 0, 15, 9, 4, 21, 11, 17, 1, 14, 6, 22, 10, 3, 18, 8, 13, 20, 5, 16)]


def channel_record(order=None, change=None):
    writes = [(slot % 16, 50e-9 + 20e-9 * slot, level) for slot, level in enumerate(LEVELS)]
    last16 = writes[-16:]
    order = order or list(range(16))
    reads = []
    for index, source in enumerate(order):
        cell, _, level = last16[source]
        reads.append((cell, 1e-6 + 500e-9 * index, level + 0.004 + (change or {}).get(index, 0.0)))
    return build(writes, reads)


def test_channel_counts_every_cell_in_order(tmp_path):
    assert channel.compute(roundtrip(channel_record(), tmp_path))["cells_correct"] == 16


def test_channel_rejects_a_read_past_tolerance(tmp_path):
    figures = channel.compute(roundtrip(channel_record(change={5: 0.027}), tmp_path))
    assert figures["cells_correct"] == 15
    assert figures["worst_error_mv"] == pytest.approx(31.0, abs=0.01)
    assert channel.compute(roundtrip(channel_record(change={5: 0.025}), tmp_path))["cells_correct"] == 16


def test_channel_rejects_reads_out_of_order(tmp_path):
    order = list(range(16))
    order[3], order[4] = order[4], order[3]
    assert channel.compute(roundtrip(channel_record(order), tmp_path))["cells_correct"] == 14
    assert channel.compute(roundtrip(channel_record(list(range(15, -1, -1))), tmp_path))["cells_correct"] == 0


def test_release_margin_is_the_least(tmp_path):
    # the synthetic reads release their cell 20 ns after adc falls; one released 6 ns after
    record = channel_record()
    late = waves.reads(record)[7]
    edge = late.time + waves.READ_LEAD
    line = record[f"bot{late.cell}"]
    line[(record["time"] >= edge + 6e-9) & (record["time"] < edge + 20e-9)] = 0.0
    assert channel.compute(roundtrip(record, tmp_path))["release_margin_ns"] == pytest.approx(6.0, abs=0.3)
    assert channel.compute(roundtrip(channel_record(), tmp_path))["release_margin_ns"] == pytest.approx(20.0, abs=0.3)


def test_channel_needs_one_freeze(tmp_path):
    record = channel_record()
    record["frozen"][:] = 0.0
    with pytest.raises(waves.RecordError):
        channel.compute(roundtrip(record, tmp_path))


# inl

INL_LEVELS = [0.5 + 0.225 * index for index in range(9)]


def inl_record(bend, bend_fast=None):
    """Rounds as the bench runs them: cell 0 takes the level and is read at 2 MHz, cell 1 its opposite
    extreme, read at 5 MHz, then cell 3 the level and cell 4 the next level's opposite extreme, both read
    at 5 MHz. A first read leaves the first level's opposite extreme on the output."""
    extreme = [2.3 if level < 1.4 else 0.5 for level in INL_LEVELS] + [2.3]
    writes, reads = [(1, 50e-9, extreme[0])], [(1, 400e-9, 1.002 * extreme[0] + 0.003, 10)]
    for index, level in enumerate(INL_LEVELS):
        base = 1e-6 + 3e-6 * index
        slow = 1.002 * level + 0.003 + bend.get(index, 0.0)
        fast = 1.002 * level + 0.003 + (bend_fast or {}).get(index, 0.0)
        writes += [(0, base, level), (1, base + 20e-9, extreme[index]), (3, base + 0.9e-6, level), (4, base + 0.92e-6, extreme[index + 1])]
        reads += [(0, base + 0.55e-6, slow, 25), (1, base + 0.8e-6, 1.002 * extreme[index] + 0.003, 10),
                  (3, base + 1.6e-6, fast, 10), (4, base + 1.8e-6, 1.002 * extreme[index + 1] + 0.003, 10)]
    return build(writes, reads)


def test_inl_of_a_straight_line_is_zero(tmp_path):
    figures = inl.compute(roundtrip(inl_record({}), tmp_path))
    assert figures["inl_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["inl_5mhz_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("bend", [0.002, -0.002])
def test_inl_of_one_bent_level(tmp_path, bend):
    # one level off by d at the mean of the levels leaves d * (1 - 1/9) after the fit
    figures = inl.compute(roundtrip(inl_record({4: bend}), tmp_path))
    assert figures["inl_mv"] == pytest.approx(2.0 * 8 / 9, rel=1e-4)
    assert figures["inl_5mhz_mv"] == pytest.approx(0.0, abs=1e-6)
    figures = inl.compute(roundtrip(inl_record({}, {4: bend}), tmp_path))
    assert figures["inl_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["inl_5mhz_mv"] == pytest.approx(2.0 * 8 / 9, rel=1e-4)


def test_inl_takes_the_read_rate_from_the_slot(tmp_path):
    record = roundtrip(inl_record({}), tmp_path)
    reads = waves.reads(record)
    assert [inl.read_div(record, event) for event in reads[:5]] == [10, 25, 10, 10, 10]


def test_inl_needs_the_opposite_extreme_first(tmp_path):
    writes = [(0, 100e-9, 1.2), (1, 120e-9, 1.3), (0, 2.1e-6, 1.25), (1, 2.12e-6, 1.3)]
    reads = [(0, 600e-9, 1.2, 25), (1, 1.1e-6, 1.3, 25), (0, 2.6e-6, 1.25, 25), (1, 3.1e-6, 1.3, 25)]
    with pytest.raises(waves.RecordError):
        inl.compute(roundtrip(build(writes, reads), tmp_path))


def test_inl_needs_nine_levels_at_each_rate(tmp_path):
    record = inl_record({})
    kept = record["time"] < 1e-6 + 3e-6 * 8
    record = {name: values[kept] for name, values in record.items()}
    with pytest.raises(waves.RecordError):
        inl.compute(roundtrip(record, tmp_path))


# pedestal

def pedestal_record(offsets):
    writes = [(cell, 100e-9 + 20e-9 * cell, 1.4) for cell in range(16)]
    reads = [(cell, 1e-6 + 500e-9 * cell, 1.4 + offsets[cell]) for cell in range(16)]
    return build(writes, reads)


@pytest.mark.parametrize("reverse", [False, True])
def test_pedestal_spread_and_offset(tmp_path, reverse):
    offsets = [-0.004 + 0.0001 * cell for cell in range(16)]
    offsets[0], offsets[15] = -0.0061, -0.0022
    if reverse:
        offsets = offsets[::-1]
    figures = pedestal.compute(roundtrip(pedestal_record(offsets), tmp_path))
    assert figures["spread_mv"] == pytest.approx(3.9, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(-1e3 * np.mean(offsets), abs=1e-4)
    assert figures["offset_mv"] > 0


def test_pedestal_needs_every_cell(tmp_path):
    record = pedestal_record([0.0] * 16)
    writes = [(cell, 100e-9 + 20e-9 * cell, 1.4) for cell in range(16)]
    reads = [(cell, 1e-6 + 500e-9 * cell, 1.4) for cell in range(15)]
    with pytest.raises(waves.RecordError):
        pedestal.compute(roundtrip(build(writes, reads), tmp_path))
    assert pedestal.compute(roundtrip(record, tmp_path))["spread_mv"] == pytest.approx(0.0, abs=1e-6)


# step

def step_record(rise, fall, pedestal_mv=3.0):
    """Bursts as the bench writes them: a first one at 0.5 V, then a rising step as cell 0 opens, the
    rising level held, a falling step and the falling level held. Cells 0 and 1 of each are read."""
    base = 0.001 * pedestal_mv
    firsts, seconds = [0.5, 0.5, 2.3, 2.3, 0.5], [0.5, 2.3, 2.3, 0.5, 0.5]
    errors = [0.0, rise, 0.0, fall, 0.0]
    writes, reads = [], []
    for index, (first, second) in enumerate(zip(firsts, seconds)):
        start = 100e-9 + 2e-6 * index
        writes += [(0, start, first), (1, start + 20e-9, second), (2, start + 40e-9, second)]
        if index:
            reads += [(0, start + 0.6e-6, first + base), (1, start + 1.1e-6, second + base + errors[index])]
    return build(writes, reads)


@pytest.mark.parametrize("rise, fall", [(0.0008, -0.0012), (-0.0012, 0.0008)])
def test_step_error_is_the_worst_direction(tmp_path, rise, fall):
    figures = step.compute(roundtrip(step_record(rise, fall), tmp_path))
    assert figures["error_mv"] == pytest.approx(1.2, abs=1e-4)
    assert figures["error_rise_mv"] == pytest.approx(1e3 * rise, abs=1e-4)
    assert figures["error_fall_mv"] == pytest.approx(1e3 * fall, abs=1e-4)


def test_step_needs_a_step_and_a_held_level(tmp_path):
    writes = [(0, 100e-9, 0.5), (1, 120e-9, 2.3)] + [(0, start, 2.3) for start in (2e-6, 4e-6, 6e-6)]
    with pytest.raises(waves.RecordError):
        step.compute(roundtrip(build(writes, [(1, 1e-6, 2.3), (0, 3e-6, 2.3)]), tmp_path))
    record = step_record(0.0, 0.0)
    record["vin"][(record["time"] > 4.1e-6) & (record["time"] < 4.2e-6)] = 1.0
    with pytest.raises(waves.RecordError):
        step.compute(roundtrip(record, tmp_path))


# droop

def droop_record(low, high, holds=(20.2e-6, 100.2e-6)):
    """Phases as the bench runs them: cell 0 at 0.5 V and cell 1 at 2.3 V, read once for the history,
    then after a short hold and after each long one. low and high: changes of the read at 20 us and
    100 us. The history phase reads 4 mV apart, which must not count."""
    writes, reads, start = [], [], 100e-9
    for phase, hold in enumerate((0.5e-6, 0.5e-6) + holds):
        writes += [(0, start, 0.5), (1, start + 20e-9, 2.3), (2, start + 40e-9, 2.3)]
        changes = {0: (0.004, -0.004), 1: (0.0, 0.0)}.get(phase) or (low[phase - 2], high[phase - 2])
        reads += [(0, start + hold, 0.502 + changes[0]), (1, start + hold + 500e-9, 2.302 + changes[1])]
        start += hold + 1.2e-6
    return build(writes, reads, step=2e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_droop_is_the_worst_level(tmp_path, swap):
    low, high = (-0.0003, -0.0010), (-0.0005, -0.0002)
    if swap:
        low, high = high, low
    figures = droop.compute(roundtrip(droop_record(low, high), tmp_path))
    assert figures["droop_mv"] == pytest.approx(0.5, abs=1e-4)
    assert figures["droop_100us_mv"] == pytest.approx(1.0, abs=1e-4)


def test_droop_needs_the_long_holds(tmp_path):
    with pytest.raises(waves.RecordError):
        droop.compute(roundtrip(droop_record((0.0, 0.0), (0.0, 0.0), holds=(19e-6, 100.2e-6)), tmp_path))
    with pytest.raises(waves.RecordError):
        droop.compute(roundtrip(droop_record((0.0, 0.0), (0.0, 0.0), holds=(20.2e-6,)), tmp_path))


# reread

def reread_record(deltas):
    levels = [0.5, 2.3, 1.4]
    writes = [(cell, 100e-9 + 20e-9 * cell, levels[cell]) for cell in range(3)]
    reads = [(cell, 1e-6 + 500e-9 * cell, levels[cell] + 0.003) for cell in range(3)]
    reads += [(cell, 2.5e-6 + 500e-9 * cell, levels[cell] + 0.003 + deltas[cell]) for cell in range(3)]
    return build(writes, reads)


@pytest.mark.parametrize("deltas", [(0.0004, -0.0011, 0.0002), (-0.0011, 0.0004, 0.0002)])
def test_reread_change_and_spread(tmp_path, deltas):
    figures = reread.compute(roundtrip(reread_record(deltas), tmp_path))
    assert figures["reread_mv"] == pytest.approx(1.1, abs=1e-4)
    assert figures["reread_spread_mv"] == pytest.approx(1.5, abs=1e-4)


def test_reread_needs_two_reads_of_every_cell(tmp_path):
    writes = [(cell, 100e-9 + 20e-9 * cell, 1.0) for cell in range(3)]
    reads = [(cell, 1e-6 + 500e-9 * cell, 1.0) for cell in range(3)] + [(0, 3e-6, 1.0)]
    with pytest.raises(waves.RecordError):
        reread.compute(roundtrip(build(writes, reads), tmp_path))


# start-up

SLOT = 20e-9
FIRST_WRITE = 300e-9
# vdd ramps over the first 100 ns and vdd_logic over the next, so vdd_logic enters its range last
IN_RANGE = 100e-9 + 100e-9 * (startup.LOGIC_MIN - startup.ROUND_OFF) / 1.2


def startup_record(errors, laps=5):
    """Writes round the column from 300 ns, each sample 0.4 V plus its error, given by write number;
    vdd rises over the first 100 ns and vdd_logic over the next, and full rises at the 16th write."""
    count = laps * waves.CELLS
    record = build([(index % waves.CELLS, FIRST_WRITE + SLOT * index, 1.4) for index in range(count)], [])
    time = record["time"]
    record["supply"] = np.clip(time / 100e-9, 0, 1) * VDD
    record["logic_supply"] = np.clip((time - 100e-9) / 100e-9, 0, 1) * 1.2
    record["full_flag"] = np.where(time > FIRST_WRITE + SLOT * 15 + 5e-9, 1.2, 0.0)
    for cell in range(waves.CELLS):
        record[f"cell{cell}"] = np.zeros_like(time)
    for index in range(count):
        instant = FIRST_WRITE + SLOT * index
        record[f"cell{index % waves.CELLS}"][time >= instant + 2e-9] = 0.4 + errors.get(index, 0.0)
    return record


@pytest.mark.parametrize("late, counted", [(0.0006, True), (-0.0006, True), (0.0004, False)])
def test_startup_settles_at_the_last_write_past_tolerance(tmp_path, late, counted):
    errors = {index: -1.0 for index in range(10)}
    errors.update({index: 0.0002 for index in range(10, 40)})
    errors[30] = late
    figures = startup.compute(roundtrip(startup_record(errors), tmp_path))
    last = 30 if counted else 9
    assert figures["settle_us"] == pytest.approx(1e6 * (FIRST_WRITE + SLOT * last - IN_RANGE), abs=1e-3)
    assert figures["first_write_us"] == pytest.approx(1e6 * (FIRST_WRITE - IN_RANGE), abs=1e-3)
    assert figures["full_us"] == pytest.approx(1e6 * (FIRST_WRITE + SLOT * 15 + 5e-9 - IN_RANGE), abs=1e-3)
    assert figures["worst_error_mv"] == pytest.approx(1000.0, abs=1e-3)


def test_startup_needs_a_settled_last_lap(tmp_path):
    errors = {index: -1.0 for index in range(10)}
    errors[4 * waves.CELLS + 3] = 0.0001
    with pytest.raises(waves.RecordError):
        startup.compute(roundtrip(startup_record(errors), tmp_path))


def test_startup_needs_writes_before_the_channel_settles(tmp_path):
    with pytest.raises(waves.RecordError):
        startup.compute(roundtrip(startup_record({}), tmp_path))


@pytest.mark.parametrize("supply, level", [("supply", None), ("logic_supply", 1.0)])
def test_startup_needs_supplies_that_rise_into_their_range(tmp_path, supply, level):
    record = startup_record({index: -1.0 for index in range(10)})
    record[supply] = np.full_like(record["time"], VDD) if level is None else np.minimum(record[supply], level)
    with pytest.raises(waves.RecordError):
        startup.compute(roundtrip(record, tmp_path))
