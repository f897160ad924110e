"""Merges the parallel fingers of an extracted netlist into one device each:
python3 layout/merge.py IN.spice OUT.spice

Magic writes one device a finger. Fingers with the same model, width, length, gate, body
and pair of source and drain nets become one device of one finger with m and mult equal
to their count and the mean junction areas and perimeters, which simulates as the separate
fingers: m multiplies the device, and mult scales the kit's mismatch by 1/sqrt(count), as
that of count fingers drawn apart. A device written with nf would not: the kit's model
gives a device of many fingers other capacitances than the same fingers drawn apart (the
finger merge's own test). Every other line, the wiring capacitors among them, is copied
unchanged."""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
AVERAGED = ("ad", "as", "pd", "ps")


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
        for single in ("m", "mult", "nf"):
            if values.get(single, 1) != 1:
                raise NetlistError(f"{name} has {single}={values[single]:g}, where one finger is read")
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        key = (model, round(values["w"], 4), round(values["l"], 4), gate, body, drain, source)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, **{p: 0.0 for p in AVERAGED}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for p in AVERAGED:
            group[p] += values.get(p, 0.0)

    text = []
    for item in out:
        if isinstance(item, tuple):
            model, width, length, gate, body, drain, source = item
            g = groups[item]
            mean = {p: g[p] / g["count"] for p in AVERAGED}
            text.append(f"{g['name']} {drain} {gate} {source} {body} {model} w={width:.6g} l={length:.6g} "
                        f"mult={g['count']} m={g['count']} ad={mean['ad']:.6g} as={mean['as']:.6g} "
                        f"pd={mean['pd']:.6g} ps={mean['ps']:.6g}")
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
