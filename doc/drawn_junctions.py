# ----------------------------------------------------------------------
# drawn_junctions.py
# Reruns a signoff run with the dummies' drawn junctions
# ----------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys


class JunctionError(Exception):
    pass


# Diffusion of a dummy along its row, from the rule table of
# cells/draw.tcl: the end beyond its gate is diff_over_cut + cut +
# cut_to_gate, and its half of the gap it shares with the device beside
# it is cut_to_gate + cut / 2.
END    = 0.07 + 0.16 + 0.11
SHARED = 0.11 + 0.16 / 2

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def number(text, line):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise JunctionError(f"line {line}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


# A MOS device whose drain and source are one net is a dummy. The
# extraction gives its drain side the drawn area and its source side the
# net's Metal1 in place of the other side's diffusion, so the source side
# is set to the rest of the dummy's drawn diffusion: both sides hold
# (END + SHARED) W and 3 W + 2 (END + SHARED) of perimeter, with the
# gate edges left out.
def correct(lines):
    out = []
    count = 0
    for index, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "Xx" or not fields[5].startswith("sg13_"):
            out.append(line)
            continue
        if fields[1] != fields[3]:
            out.append(line)
            continue
        params = {}
        for field in fields[6:]:
            if "=" in field:
                key, value = field.split("=", 1)
                params[key] = value
        for key in ("w", "ad", "pd", "as", "ps"):
            if key not in params:
                raise JunctionError(f"line {index}: dummy {fields[0]} has no {key}")
        width = number(params["w"], index) * 1e6
        area = (END + SHARED) * width - number(params["ad"], index) * 1e12
        perimeter = 3 * width + 2 * (END + SHARED) - number(params["pd"], index) * 1e6
        if area <= 0 or perimeter <= 0:
            raise JunctionError(f"line {index}: dummy {fields[0]} has ad or pd beyond its drawn diffusion")
        line = re.sub(r"\bas=\S+", f"as={area:.6g}p", line)
        line = re.sub(r"\bps=\S+", f"ps={perimeter:.6g}u", line)
        out.append(line)
        count += 1
    if count == 0:
        raise JunctionError("no dummy in the netlist")
    return out, count


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def rerun(source, target):
    netlist = os.path.join(source, "cells.spice")
    deck = os.path.join(source, "run.sp")
    for path in (netlist, deck):
        if not os.path.isfile(path):
            raise JunctionError(f"no file {path}")
    with open(netlist) as handle:
        lines, count = correct(handle.read().splitlines())
    os.makedirs(target, exist_ok=True)
    with open(os.path.join(target, "cells.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    shutil.copy(deck, os.path.join(target, "run.sp"))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), target)
    with open(os.path.join(target, ".spiceinit"), "a") as handle:
        handle.write("set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, env=environment,
                            capture_output=True, text=True)
    with open(os.path.join(target, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout, re.I | re.M):
        raise JunctionError(f"ngspice failed in {target}")
    figures = re.findall(r"^([a-z_]+) = (\S+)$", result.stdout, re.M)
    if not figures:
        raise JunctionError(f"ngspice printed no figure in {target}")
    return count, figures


def run(argv):
    parser = argparse.ArgumentParser(prog="drawn_junctions.py")
    commands = parser.add_subparsers(dest="command", required=True)
    fix = commands.add_parser("correct", help="print the netlist with the drawn junctions")
    fix.add_argument("netlist")
    again = commands.add_parser("rerun", help="rerun a signoff run folder")
    again.add_argument("source", help="run folder of signoff with run.sp and cells.spice")
    again.add_argument("target", help="folder of the rerun")
    options = parser.parse_args(argv)

    if options.command == "correct":
        try:
            with open(options.netlist) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise JunctionError(f"cannot read {options.netlist}: {error}")
        lines, count = correct(lines)
        print("\n".join(lines))
        return 0

    count, figures = rerun(options.source, options.target)
    print(f"dummies {count}")
    for name, value in figures:
        print(f"{name} {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(run(sys.argv[1:]))
    except JunctionError as error:
        print(f"drawn_junctions: ERROR {error}")
        sys.exit(2)
