#!/usr/bin/env python3
# ==================================================================================================
# merge_fingers.py  parallel MOS fingers merged into one device
# ==================================================================================================
import argparse
import re
import sys
from collections import OrderedDict

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    """The netlist can't be merged: missing, garbled or holding a device this script can't read."""


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """(name, d, g, s, b, model, {param: text}) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1].lower() == "x" or words[5].lower() not in MOS:
        return None
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"a MOS parameter without '=': {line}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"a MOS without {key}: {line}")
    return words[0], words[1], words[2], words[3], words[4], words[5].lower(), params


def logical_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def merge(text):
    """The netlist text with parallel fingers merged; returns (text, devices before, after)."""
    lines = logical_lines(text)
    groups = OrderedDict()
    out = []
    before = 0
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        before += 1
        name, d, g, s, b, model, params = mos
        drain, source = sorted((d, s))
        key = (drain, g, source, b, model, value(params["l"]))
        if key not in groups:
            groups[key] = {"name": name, "params": OrderedDict((k, v) for k, v in params.items()),
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            out.append(key)
        sums = groups[key]["sums"]
        for param in SUMMED:
            here = param if d == drain else SWAPPED.get(param, param)
            if here in params:
                sums[param] += value(params[here])
            elif param == "ng":
                sums[param] += 1
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        drain, g, source, b, model, _ = item
        group = groups[item]
        params = group["params"]
        for param in SUMMED:
            if param in params or param == "ng":
                params[param] = f"{group['sums'][param]:.6g}"
        params["ng"] = str(int(round(group["sums"]["ng"])))
        text_out.append(" ".join([group["name"], drain, g, source, b, model]
                                 + [f"{k}={v}" for k, v in params.items()]))
    return "\n".join(text_out), before, len(groups)


def main(argv):
    parser = argparse.ArgumentParser(
        prog="merge_fingers.py",
        description="Write an extracted netlist with its parallel MOS fingers merged. Fingers that "
                    "share gate, bulk, model and length and join the same two nets become one "
                    "device, each turned so that its drain lies on the group's drain net.")
    parser.add_argument("extracted", help="Magic's netlist of the core")
    parser.add_argument("merged", help="the netlist to write")
    args = parser.parse_args(argv[1:])

    try:
        with open(args.extracted) as handle:
            text = handle.read()
        if not re.search(r"^\.subckt\s", text, re.M | re.I):
            raise NetlistError(f"{args.extracted}: no subcircuit")
        merged, before, after = merge(text)
        if before == 0:
            raise NetlistError(f"{args.extracted}: no MOS device")
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.merged, "w") as handle:
        handle.write(f"* {args.extracted} with parallel MOS fingers merged by scripts/merge_fingers.py\n")
        handle.write(merged)
    print(f"merge_fingers: {before} MOS fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
