import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import voltages, waves

ROOT = Path(__file__).resolve().parents[1]

# one device a block, the write buffer's inside a child cell, as signoff writes a run: the deck with
# the channel, the cells in cells.spice, and a later copy of a cell that ngspice ignores
DECK = """\
* run at sf_cold
.include cells.spice
.subckt write_buffer_amp inp out vdd vss
XMwrong out inp vdd vdd sg13_hv_pmos w=1u l=1u
.ends write_buffer_amp
.subckt channel vin vout vdd vss vdd_logic
Xwrite vin wl vdd vss write_buffer
Xref vin rl vdd vss ref_buffer
Xread rl sum vout rst vdd vss read_amp
Xcolumn wl rl vss column
Xdelay seln bot vdd vss delay_chain
Xshift seln rst vdd vss level_shifter
Xlogic seln vin vdd_logic vss sg13g2_inv_2
Xwire wl vss cparasitic c=20f
.ends channel
XChan vin vout vdd 0 vdd_logic
+ channel
* the bench's own shifter lies outside the channel
Xadc vout gate vdd 0 level_shifter
.control
Xnot a b c d sg13_hv_nmos
.endc
.end
"""

CELLS = """\
.subckt write_buffer_amp inp out vdd vss
* output stage
XMo1 out inp vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
.ends write_buffer_amp
.subckt write_buffer in out vdd vss
Xamp in out vdd vss write_buffer_amp
.ends write_buffer
.subckt ref_buffer in out vdd vss
XMo2 out in vss vss sg13_hv_nmos w=4u l=0.6u
.ends ref_buffer
.subckt read_amp_core inp inn out vdd vss
X1 fold_right inn tail tail sg13_hv_pmos w=0.0004 l=0.5u ng=40 pre_layout=0
.ends read_amp_core
.subckt read_amp_reset out inn rst vss
X3 out rst inn vss sg13_hv_nmos w=1.6e-05 l=0.6u ng=2 pre_layout=0
.ends read_amp_reset
.subckt read_amp inp inn out rst vdd vss
Xcore inp inn out vdd vss read_amp_core
Xreset out inn rst vss read_amp_reset
.ends read_amp
.subckt column wl rl vss
X0 xc0_plate rl wl vss sg13_hv_nmos w=1e-05 l=0.6u pre_layout=0
.ends column
.subckt delay_chain seln bot vdd vss
XMopen bot seln vss vss sg13_hv_nmos w=24u l=0.6u
.ends delay_chain
.subckt level_shifter a y vdd vss
XMyp y a vdd vdd sg13_hv_pmos w=6u l=0.5u
.ends level_shifter
.subckt sg13g2_inv_2 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2
.ends sg13g2_inv_2
"""

NODES = {
    "write_buffer": ("xchan.xwrite.xamp.xmo1", "xchan.wl", "vin", "vdd"),
    "ref_buffer": ("xchan.xref.xmo2", "xchan.rl", "vin", "0"),
    "read_amp_core": ("xchan.xread.xcore.x1", "xchan.xread.xcore.fold_right", "xchan.sum", "xchan.xread.xcore.tail"),
    "read_amp_reset": ("xchan.xread.xreset.x3", "vout", "xchan.rst", "xchan.sum"),
    "column": ("xchan.xcolumn.x0", "xchan.xcolumn.xc0_plate", "xchan.rl", "xchan.wl"),
    "delay_chain": ("xchan.xdelay.xmopen", "xchan.bot", "xchan.seln", "0"),
    "level_shifter": ("xchan.xshift.xmyp", "xchan.rst", "xchan.seln", "vdd"),
}

TIME = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])


def quiet_record(devices, level=1.0):
    record = {"time": TIME.copy()}
    for device in devices:
        for node in (device.drain, device.gate, device.source):
            if node not in voltages.GROUND:
                record[node] = np.full_like(TIME, level)
    return record


def write_run(folder, deck=DECK, cells=CELLS):
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    return folder / "run.sp"


def run_script(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "measure.voltages"], cwd=ROOT, env=environment, capture_output=True, text=True)


def save_record(record, path):
    names = list(record)
    np.savetxt(path, np.column_stack([record[name] for name in names]), fmt="%.12e", header=" ".join(names), comments="")


# netlist

def test_devices_carry_the_names_that_ngspice_gives(tmp_path):
    kept, outside = voltages.devices(write_run(tmp_path))
    assert {device.block: (device.name, device.drain, device.gate, device.source) for device in kept} == NODES
    assert len(kept) == len(voltages.BLOCKS)
    assert sorted(outside) == ["xchan.xlogic.xn0", "xchan.xlogic.xp0"]


def test_a_device_outside_every_block_fails(tmp_path):
    deck = DECK.replace("Xwire wl vss cparasitic c=20f", "XMstray wl vin vss vss sg13_hv_nmos w=1u l=0.6u")
    with pytest.raises(waves.RecordError, match="outside every block"):
        voltages.devices(write_run(tmp_path, deck=deck))


@pytest.mark.parametrize("old, new, reason", [
    ("Xshift seln rst vdd vss level_shifter", "", "no device of level_shifter"),
    ("Xdelay seln bot vdd vss delay_chain", "Xdelay seln bot vdd delay_chain", "gives 3 nodes"),
    ("XMopen bot seln vss vss", "XMopen bot seln vss", "not four"),
    (".ends column", "", "starts inside another"),
])
def test_garbled_netlists_fail(tmp_path, old, new, reason):
    cells, deck = CELLS.replace(old, new), DECK.replace(old, new)
    assert (cells, deck) != (CELLS, DECK)
    with pytest.raises(waves.RecordError, match=reason):
        voltages.devices(write_run(tmp_path, deck=deck, cells=cells))


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(waves.RecordError, match="no such netlist"):
        voltages.devices(tmp_path / "run.sp")
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(waves.RecordError, match="cells.spice: no such netlist"):
        voltages.devices(tmp_path / "run.sp")


# maxima

def test_each_voltage_takes_its_own_pair_of_nodes():
    device = voltages.Device("xm", "column", "drain", "gate", "source")
    record = quiet_record([device])
    record["gate"][:] = 1.0
    record["source"][:] = 0.2
    record["drain"] = np.array([0.5, 0.5, 3.0, 0.5, 0.5])
    found = voltages.worst([device], record)["column"]
    assert found["vgs"].value == pytest.approx(0.8)
    assert found["vgd"].value == pytest.approx(2.0) and found["vgd"].time == pytest.approx(2e-9)
    assert found["vds"].value == pytest.approx(2.8) and found["vds"].time == pytest.approx(2e-9)


def test_a_negative_voltage_counts_by_its_size():
    # a pmos with its gate at ground and its source at vdd, and ground as the model names it
    device = voltages.Device("xmp", "level_shifter", "drain", "0", "vdd")
    record = quiet_record([device], level=3.6)
    record["drain"] = np.array([3.6, 3.6, 0.0, 3.6, 3.6])
    found = voltages.worst([device], record)["level_shifter"]
    assert found["vgs"].value == pytest.approx(3.6)
    assert found["vgd"].value == pytest.approx(3.6) and found["vgd"].time == pytest.approx(0.0)
    assert found["vds"].value == pytest.approx(3.6) and found["vds"].time == pytest.approx(2e-9)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("first, second", [(3.3, 3.5), (3.5, 3.3)])
def test_the_largest_device_wins_in_either_order(order, first, second):
    one = voltages.Device("xone", "delay_chain", "d1", "g1", "0")
    two = voltages.Device("xtwo", "delay_chain", "d2", "g2", "0")
    record = quiet_record([one, two], level=0.0)
    record["g1"][1] = first
    record["g2"][3] = second
    found = voltages.worst([one, two][::order], record)["delay_chain"]["vgs"]
    expected = ("xone", 1e-9) if first > second else ("xtwo", 3e-9)
    assert (found.device, found.time) == (expected[0], pytest.approx(expected[1]))
    assert found.value == pytest.approx(max(first, second))


def test_a_node_missing_from_the_record_fails():
    device = voltages.Device("xm", "column", "drain", "gate", "source")
    record = quiet_record([device])
    del record["gate"]
    with pytest.raises(waves.RecordError, match="lacks 1 nodes, such as gate"):
        voltages.worst([device], record)


# script

def test_script_prints_every_block(tmp_path):
    kept, _ = voltages.devices(write_run(tmp_path))
    record = quiet_record(kept, level=0.0)
    record["vdd"][:] = 3.6
    record["xchan.seln"] = np.array([3.6, 0.0, 0.0, 3.6, 3.6])
    record["xchan.rst"] = np.array([0.0, 3.6, 3.7, 3.6, 0.0])
    save_record(record, tmp_path / waves.RECORD)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ", 1) for line in done.stdout.splitlines() if " = " in line)
    assert sorted(printed) == sorted(f"{block}_{kind}_v" for block in voltages.BLOCKS for kind in voltages.KINDS)
    # the shifter's pmos: gate at vdd or ground, drain rising to 3.7 V
    assert printed["level_shifter_vgs_v"] == "3.6000 (xchan.xshift.xmyp at 1.00 ns)"
    assert printed["level_shifter_vgd_v"] == "3.7000 (xchan.xshift.xmyp at 2.00 ns)"
    assert printed["level_shifter_vds_v"] == "3.6000 (xchan.xshift.xmyp at 0.00 ns)"
    assert printed["read_amp_reset_vgs_v"].startswith("3.7000 ")
    assert printed["ref_buffer_vgs_v"].startswith("0.0000 ")
    assert "left out 2 devices" in done.stdout


def test_script_fails_on_a_missing_or_garbled_record(tmp_path):
    write_run(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode != 0 and "no such record" in done.stderr
    (tmp_path / waves.RECORD).write_text("time vdd\n0 3.6\n1e-9 oops\n")
    done = run_script(tmp_path)
    assert done.returncode != 0 and "error:" in done.stderr and " = " not in done.stdout
