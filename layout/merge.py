"""Merges the parallel fingers of an extracted netlist into one device each:
python3 layout/merge.py IN.spice OUT.spice

Magic writes one device a finger. Fingers with the same model, length, gate, body and
pair of source and drain nets become one device with the summed width, junction areas
and perimeters and nf equal to their count, as the schematic writes them. Every other
line, the wiring capacitors among them, is copied unchanged."""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parameters(text):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise NetlistError(f"unreadable parameter {item!r}")
        name, value = item.split("=", 1)
        values[name.lower()] = float(value)
    for name in ("w", "l"):
        if name not in values:
            raise NetlistError(f"device without {name}")
    return values


def merge(lines):
    out, groups = [], {}
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read")
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest)
        if "m" in values and values["m"] != 1:
            raise NetlistError(f"{name} has m={values['m']}")
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        key = (model, round(values["l"], 4), gate, body, drain, source)
        if key not in groups:
            groups[key] = {"name": name, "nf": 0, **{p: 0.0 for p in SUMMED}}
            out.append(key)
        group = groups[key]
        group["nf"] += int(values.get("nf", 1))
        for p in SUMMED:
            group[p] += values.get(p, 0.0)

    text = []
    for item in out:
        if isinstance(item, tuple):
            model, length, gate, body, drain, source = item
            g = groups[item]
            text.append(f"{g['name']} {drain} {gate} {source} {body} {model} w={g['w']:.6g} l={length:.6g} "
                        f"nf={g['nf']} ad={g['ad']:.6g} as={g['as']:.6g} pd={g['pd']:.6g} ps={g['ps']:.6g}")
        else:
            text.append(item)
    return text


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source}: no subcircuit")
    with open(target, "w") as handle:
        handle.write("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
