# ----------------------------------------------------------------------
# wiring_caps.py
# Wiring capacitance and junctions of nets in extracted netlists
# ----------------------------------------------------------------------

import argparse
import re
import sys


class NetlistError(Exception):
    pass


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# ----------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------

def value(text, number, what="capacitance"):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)F?", text)
    if not match:
        raise NetlistError(f"line {number}: {what} '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")


# Capacitance of every net from the C elements, each counted on both of
# its nets; a coupling capacitor between two named nets loads each
def totals(path):
    lines = read_lines(path)
    nets = {}
    count = 0
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise NetlistError(f"line {number}: capacitor '{line}' has no value")
        farads = value(fields[3], number)
        for net in set(fields[1:3]):
            nets[net] = nets.get(net, 0.0) + farads
        count += 1
    if count == 0:
        raise NetlistError(f"no capacitor in {path}")
    return nets


# Junction area and perimeter of every net from the MOS devices: the
# drain's ad and pd go to the drain net and the source's as and ps to the
# source net, both to one net where they meet
JUNCTIONS = (("ad", "pd", 1), ("as", "ps", 3))


def junctions(path):
    lines = read_lines(path)
    nets = {}
    count = 0
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or len(fields) < 6:
            continue
        if not fields[5].startswith("sg13_"):
            continue
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        for area, perimeter, index in JUNCTIONS:
            if area not in params or perimeter not in params:
                raise NetlistError(f"line {number}: device {fields[0]} has no {area} or {perimeter}")
            total = nets.setdefault(fields[index], [0.0, 0.0])
            total[0] += value(params[area], number, area) * 1e12
            total[1] += value(params[perimeter], number, perimeter) * 1e6
        count += 1
    if count == 0:
        raise NetlistError(f"no MOS device in {path}")
    return nets


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def run(argv):
    parser = argparse.ArgumentParser(prog="wiring_caps.py")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--junctions", action="store_true")
    options = parser.parse_args(argv)
    nets = junctions(options.netlist) if options.junctions else totals(options.netlist)
    kind = "junction" if options.junctions else "capacitor"
    for net in options.nets:
        if net not in nets:
            raise NetlistError(f"no {kind} on net {net}")
    for net in options.nets:
        if options.junctions:
            area, perimeter = nets[net]
            print(f"{net} {area:.2f} um2 {perimeter:.2f} um")
        else:
            print(f"{net} {nets[net] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(run(sys.argv[1:]))
    except NetlistError as error:
        print(f"wiring_caps: ERROR {error}")
        sys.exit(2)
