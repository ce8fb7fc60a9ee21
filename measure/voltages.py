"""Largest |Vgs|, |Vgd| and |Vds| of the devices of each block of the channel, over the bench's transient."""

import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from . import waves

BLOCKS = ("write_buffer", "ref_buffer", "read_amp_core", "read_amp_reset", "column", "delay_chain", "level_shifter")
SCOPE = "channel"
DECK = "run.sp"
MOS = re.compile(r"sg13_(hv|lv)_[np]mos")
GROUND = ("0", "gnd")
KINDS = ("vgs", "vgd", "vds")


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    block: str
    drain: str
    gate: str
    source: str


@dataclasses.dataclass(frozen=True)
class Worst:
    value: float
    device: str
    time: float


def statements(path):
    """The netlist's lines in lower case, continuations joined, without comments or control sections,
    with every .include read in its place. Model libraries (.lib) are not read."""
    path = Path(path)
    if not path.is_file():
        raise waves.RecordError(f"{path}: no such netlist")
    joined = []
    for line in path.read_text().lower().split("\n"):
        line = line.split(";")[0].split(" $ ")[0].strip()
        if line.startswith("+"):
            if not joined:
                raise waves.RecordError(f"{path}: a continuation line starts the file")
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    control = False
    for line in joined:
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.split()[0] in (".include", ".inc"):
            yield from statements(path.parent / line.split(None, 1)[1].strip("'\""))
        else:
            yield line


def netlist(path):
    """The subcircuits, by name, as (ports, instances), and the top level's instances. An instance is the
    list of its words. ngspice keeps the first definition of a subcircuit and ignores any later one."""
    found, top, current, skip = {}, [], None, False
    for line in statements(path):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise waves.RecordError(f"subcircuit {words[1]} starts inside another")
            skip = words[1] in found
            current = (words[1], [word for word in words[2:] if "=" not in word and word != "params:"], [])
        elif words[0] == ".ends":
            if current is None:
                raise waves.RecordError(".ends without .subckt")
            if not skip:
                found[current[0]] = current[1:]
            current, skip = None, False
        elif words[0].startswith("x"):
            (current[2] if current else top).append([word for word in words if "=" not in word])
    if current is not None:
        raise waves.RecordError(f"subcircuit {current[0]} has no .ends")
    return found, top


def devices(path):
    """Every MOS of the blocks inside the channel, with its nodes as ngspice names them, and the names of
    the channel's devices outside every block, which must be the kit's logic cells at vdd_logic."""
    found, top = netlist(path)
    kept, outside = [], []

    def expand(instances, prefix, nodes, block, inside):
        for words in instances:
            instance, model, connected = prefix + words[0], words[-1], words[1:-1]
            mapped = [nodes.get(node) or (node if node in GROUND else prefix + node) for node in connected]
            if model in found:
                ports, children = found[model]
                if len(ports) != len(connected):
                    raise waves.RecordError(f"{instance} gives {len(connected)} nodes to {model}, which has {len(ports)}")
                child = block or (model if model in BLOCKS else None)
                expand(children, instance + ".", dict(zip(ports, mapped)), child, inside or model == SCOPE)
            elif MOS.fullmatch(model) and inside:
                if len(connected) != 4:
                    raise waves.RecordError(f"{instance} has {len(connected)} nodes, not four")
                if block:
                    kept.append(Device(instance, block, *mapped[:3]))
                elif "_hv_" in model:
                    raise waves.RecordError(f"{instance} is a {model} outside every block")
                else:
                    outside.append(instance)

    expand(top, "", {}, None, False)
    missing = [block for block in BLOCKS if not any(device.block == block for device in kept)]
    if missing:
        raise waves.RecordError(f"no device of {', '.join(missing)} in the channel")
    return kept, outside


def worst(devices, record):
    """{block: {kind: Worst}}, the largest of each voltage over the record and the block's devices."""
    time = record["time"]
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source)} - set(GROUND)
    missing = sorted(nodes - set(record))
    if missing:
        raise waves.RecordError(f"the record lacks {len(missing)} nodes, such as {', '.join(missing[:3])}")
    wave = {node: record[node] for node in nodes} | {node: np.zeros_like(time) for node in GROUND}
    found = {}
    for device in devices:
        drain, gate, source = wave[device.drain], wave[device.gate], wave[device.source]
        for kind, difference in zip(KINDS, (gate - source, gate - drain, drain - source)):
            index = int(np.argmax(np.abs(difference)))
            value = float(abs(difference[index]))
            best = found.setdefault(device.block, {}).get(kind)
            if best is None or value > best.value:
                found[device.block][kind] = Worst(value, device.name, float(time[index]))
    return found


def main():
    try:
        path = waves.record_path()
        kept, outside = devices(path.parent / DECK)
        found = worst(kept, waves.load(path))
    except waves.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for block in BLOCKS:
        for kind in KINDS:
            item = found[block][kind]
            print(f"{block}_{kind}_v = {item.value:.4f} ({item.device} at {1e9 * item.time:.2f} ns)")
    print(f"{len(kept)} devices in {len(BLOCKS)} blocks; left out {len(outside)} devices of the kit's logic cells at vdd_logic")


if __name__ == "__main__":
    main()
