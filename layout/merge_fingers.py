#!/usr/bin/env python3
"""Merge the parallel fingers of a drawn block's extraction into one kit device each.

Magic extracts a multi-finger transistor as one device a finger, so a drawn block carries hundreds of
PSP instances (the LNA about 230, the rail clamp 160), and a transient of the whole die with a
2.45 GHz tone runs about six times slower than the schematic. Fingers in parallel (the same model,
length and finger width, the same gate and bulk, the same pair of source/drain nets) are written as
one finger repeated by the kit subcircuit's own multiplier m:

    w  = the finger width, ng = 1     m  = the number of fingers
    ad = the fingers' drain areas summed, over m      as, pd, ps likewise, each finger's taken on its
                                                      own side (one written the other way round adds
                                                      its as to ad, and so on)

Not one device of ng fingers: the kit's model divides its fringe term by ng (cfrw) and trims its
overlap for extracted devices (pre_layout = 0), so a 43-finger device showed 165 fF of gate where its
43 fingers show 249 fF; one finger times m gives 249 fF and the same current. The kit's mismatch
scales with m w l, as it does for the fingers' sum; its width and length spreads (dw, dl) are
drawn once for all m.
Every other line (capacitors, resistors, other devices, comments) is kept as it is, so the wiring
capacitance is Magic's. The merged netlist is what the sign-off simulates (`extracted` in a
[[cell]]), after it has matched it against the schematic and checked its capacitance against
Magic's own extraction.

    merge_fingers.py EXTRACTED OUT       e.g. build/extracted/lna.spice build/reduced/lna.spice
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
SUM = ("w", "ng", "m")                          # counted over the fingers
SIDE = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}   # junction terms, swapped with the orientation
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise NetlistError(f"not a number: '{text}'")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line '+' before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, {key: text}) of a kit MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or not MOS.fullmatch(words[5]):
        return None
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise NetlistError(f"{words[0]}: '{word}' is not key=value")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{words[0]}: no {key}")
    params.setdefault("ng", "1")
    params.setdefault("m", "1")
    return words[0], words[1:5], words[5], params


def merge(text):
    """The netlist with each group of parallel fingers written as one device, and the count of
    devices before and after."""
    out, groups, before = [], {}, 0
    for line in logical_lines(text):
        mos = parse_mos(line)
        if mos is None:
            if line.lower().startswith(".ends"):
                out += [write(g) for g in groups.values()]
                groups = {}
            out.append(line)
            continue
        before += 1
        name, (d, g, s, b), model, params = mos
        finger_w = number(params["w"]) / number(params["ng"])
        others = tuple(sorted((k, v) for k, v in params.items() if k not in SUM and k not in SIDE))
        key = (model, g, b, frozenset((d, s)), round(finger_w * 1e12), others)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "others": others,
                           "finger_w": finger_w, "fingers": 0, **{k: 0.0 for k in SIDE}}
        group = groups[key]
        group["fingers"] += round(number(params["ng"])) * round(number(params["m"]))
        swapped = d != group["d"]
        for k in SIDE:
            if k in params:
                group[SIDE[k] if swapped else k] += number(params[k]) * round(number(params["m"]))
    if groups:
        raise NetlistError("devices after the last .ends")
    after = sum(1 for line in out if parse_mos(line))
    return "\n".join(out) + "\n", before, after


def write(group):
    m = group["fingers"]
    junctions = " ".join(f"{k}={group[k] / m:.6g}" for k in ("ad", "pd", "as", "ps") if group[k] > 0)
    others = " ".join(f"{k}={v}" for k, v in group["others"])
    return (f"{group['name']} {group['d']} {group['g']} {group['s']} {group['b']} {group['model']} "
            f"w={group['finger_w']:.6g} ng=1 m={m} {junctions} {others}").rstrip()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text, before, after = merge(source.read_text())
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 2
    if ".subckt" not in text.lower():
        print(f"merge_fingers: {source}: no .subckt", file=sys.stderr)
        return 2
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* merged parallel fingers by layout/merge_fingers.py from {source}: "
                      f"{before} kit MOS devices into {after}\n" + text)
    print(f"merge_fingers: {source}: {before} kit MOS devices into {after} -> {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
