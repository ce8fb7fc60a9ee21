"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a drawn transistor as a device of its own. Fingers that share gate, bulk,
length and the same two diffusion nets are one multi-finger device, which the kit's model evaluates
as ng fingers of w/ng each, so the merged netlist simulates the same circuit with far fewer devices.
Wiring capacitors and every other line pass unchanged.

    python3 layout/merge.py EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * (1e6 if match[2] == "meg" else SCALE[match[2]])


def parse(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a transistor line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2 or nodes[-1] not in MOS:
        return None
    if len(nodes) != 5:
        raise NetlistError(f"a transistor needs four nodes: {line}")
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    missing = [key for key in ("w", "l", "as", "ad", "ps", "pd") if key not in parameters]
    if missing:
        raise NetlistError(f"{words[0]} lacks {', '.join(missing)}")
    return words[0], nodes[:4], nodes[4], parameters


def merge(lines):
    groups, order, out = {}, [], []
    for line in lines:
        found = parse(line)
        if found is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        key = (model, gate, bulk, number(parameters["l"]), tuple(sorted((drain, source))),
               tuple(sorted((k, v) for k, v in parameters.items() if k not in (*SUMMED, "l"))))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "model": model, "gate": gate, "bulk": bulk,
                           "l": parameters["l"], "rest": {k: v for k, v in parameters.items() if k not in (*SUMMED, "l")},
                           **{k: 0.0 for k in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["w"] += number(parameters["w"])
        group["ng"] += number(parameters.get("ng", "1"))
        group["ad"] += number(parameters["as" if flipped else "ad"])
        group["as"] += number(parameters["ad" if flipped else "as"])
        group["pd"] += number(parameters["ps" if flipped else "pd"])
        group["ps"] += number(parameters["pd" if flipped else "ps"])
    return [line if isinstance(line, str) else card(groups[line]) for line in out]


def card(group):
    rest = " ".join(f"{key}={value}" for key, value in group["rest"].items())
    return (f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} {group['model']}"
            f" w={group['w']:.6g} l={group['l']} ng={round(group['ng'])} as={group['as']:.6g} ad={group['ad']:.6g}"
            f" ps={group['ps']:.6g} pd={group['pd']:.6g}" + (f" {rest}" if rest else ""))


def main(source, target):
    lines = Path(source).read_text().split("\n")
    if not lines[0].startswith("* ") or not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source} is not an extracted netlist")
    if any(line.startswith("+") for line in lines):
        raise NetlistError(f"{source} has continuation lines, which this script does not join")
    merged = merge(lines[1:])
    header = lines[0].replace(", extracted by", ", parallel fingers merged by layout/merge.py, extracted by")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join([header, *merged]))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/merge.py EXTRACTED MERGED")
    try:
        main(*sys.argv[1:])
    except (NetlistError, OSError) as error:
        sys.exit(f"error: {error}")
