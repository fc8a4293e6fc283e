#!/usr/bin/env python3
# ----------------------------------------------------------------------
# clamped_mirror_step.py
# Step response of the clamped mirror per input current
# ----------------------------------------------------------------------

# Called as: python3 doc/plots/clamped_mirror_step.py OUTPUT.png --title TEXT --run LABEL=FILE [--run LABEL=FILE ...]

import argparse
import array
import math
import os
import sys

# The bytecode cache is not written, because git does not ignore it
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import packed_png

# ----------------------------------------------------------------------
# Contents
# ----------------------------------------------------------------------

# Vectors of the step bench's wrdata lines, each after its own time
VECTORS = ["iout", "v(in)", "v(vclamp)", "v(tdelay)", "v(tic)"]
FIELDS  = 2 * len(VECTORS)
VALUE   = {name: 2 * place + 1 for place, name in enumerate(VECTORS)}

FEWEST_ROWS  = 10
MS_FROM      = 2e-3
MOST_BUCKETS = 800

WIDTH_PX    = 900
HEIGHT_PX   = 450
DPI         = 100
COLOURS     = 64
LARGEST_PNG = 150_000


class Refusal(Exception):
    pass


def current_text(value):
    for scale, prefix in [(1e-6, "u"), (1e-9, "n"), (1e-12, "p")]:
        if value >= scale * 0.999:
            return f"{value / scale:.3g} {prefix}A"
    return f"{value:.3g} A"


def run_argument(text):
    label, equals, path = text.partition("=")
    if not equals or not label.strip() or not path:
        raise Refusal(f"--run '{text}' is not LABEL=FILE")
    return label.strip(), path


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def number(field):
    """The value of a field, or None for a field that is not a finite number."""

    # float() takes underscores between digits and words such as nan
    try:
        value = float(field)
    except ValueError:
        return None
    return value if "_" not in field and math.isfinite(value) else None


def read(path):
    """Time, iout, V(IN) - VCLAMP, step time and Ic of one wave file."""
    if not os.path.isfile(path):
        raise Refusal(f"no file {path}")
    times   = array.array("d")
    outputs = array.array("d")
    inputs  = array.array("d")
    first   = None
    with open(path) as handle:
        for row, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != FIELDS:
                raise Refusal(f"{path} line {row}: {len(fields)} columns, not {FIELDS}")

            values = [number(field) for field in fields]
            if None in values:
                bad = fields[values.index(None)]
                raise Refusal(f"{path} line {row}: '{bad}' is not a number")

            time = values[0]
            for name in VECTORS[1:]:
                if values[VALUE[name] - 1] != time:
                    raise Refusal(f"{path} line {row}: time {fields[VALUE[name] - 1]} of {name}"
                                  f" is not time {fields[0]} of {VECTORS[0]}")
            if times and time <= times[-1]:
                raise Refusal(f"{path} line {row}: time {fields[0]} does not increase")

            # step time and Ic
            if first is None:
                first = {name: (values[VALUE[name]], fields[VALUE[name]]) for name in ("v(tdelay)", "v(tic)")}
            for name, (value, text) in first.items():
                if values[VALUE[name]] != value:
                    raise Refusal(f"{path} line {row}: {name} {fields[VALUE[name]]} is not {text} of line 1")

            times.append(time)
            outputs.append(values[VALUE["iout"]])
            inputs.append(values[VALUE["v(in)"]] - values[VALUE["v(vclamp)"]])

    if len(times) < FEWEST_ROWS:
        raise Refusal(f"{path}: {len(times)} rows, fewer than {FEWEST_ROWS}")
    (delay, delay_text), (level, level_text) = first["v(tdelay)"], first["v(tic)"]
    if level <= 0:
        raise Refusal(f"{path}: v(tic) {level_text} is not a positive current")
    if not times[0] <= delay < times[-1]:
        raise Refusal(f"{path}: v(tdelay) {delay_text} lies outside the time span {times[0]:g} to {times[-1]:g} s")
    return {"time": times, "output": outputs, "input": inputs, "delay": delay, "level": level}


def time_unit(runs):
    """Microseconds, or milliseconds for a column with a run longer than MS_FROM."""
    span = max(wave["time"][-1] - wave["time"][0] for _, wave in runs)
    return ("ms", 1e-3) if span > MS_FROM else ("us", 1e-6)


def group(runs):
    """Runs as columns of equal Ic, by increasing Ic."""
    columns = {}
    for label, wave in runs:
        columns.setdefault(float(f"{wave['level']:.6g}"), []).append((label, wave))
    return [(level, columns[level]) for level in sorted(columns)]


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def thin(times, values):
    """At most two points a bucket, the least and the greatest, to keep ringing visible."""
    import numpy

    count = len(times)
    if count <= 2 * MOST_BUCKETS:
        return times, values
    edges = numpy.linspace(0, count, MOST_BUCKETS + 1).astype(int)
    keep = []
    for start, stop in zip(edges[:-1], edges[1:]):
        part = values[start:stop]
        keep.extend(sorted({start + int(part.argmin()), start + int(part.argmax())}))
    return times[keep], values[keep]


def draw(columns, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    import numpy

    pyplot.rcParams.update({"font.size": 7})
    figure, axes = pyplot.subplots(2, len(columns), figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI,
                                   squeeze=False)
    for place, (level, runs) in enumerate(columns):
        top, bottom = axes[0][place], axes[1][place]
        unit, scale = time_unit(runs)

        # clamp excursion and normalised output
        for label, wave in runs:
            after = (numpy.frombuffer(wave["time"]) - wave["delay"]) / scale
            excursion = numpy.frombuffer(wave["input"]) * 1e3
            settling = (numpy.frombuffer(wave["output"]) - wave["level"]) / wave["level"]
            top.plot(*thin(after, excursion), linewidth=0.8, label=label)
            bottom.plot(*thin(after, settling), linewidth=0.8, label=label)

        top.set_title(f"Ic = {current_text(level)}", fontsize=7)
        top.legend(fontsize=6, frameon=False)
        bottom.set_xlabel(f"time after the step ({unit})")
        for axis in (top, bottom):
            axis.grid(True, which="major", linewidth=0.3)
    axes[0][0].set_ylabel("V(IN) - VCLAMP (mV)")
    axes[1][0].set_ylabel("(Iout - Ic) / Ic")
    figure.suptitle(title, fontsize=7)
    figure.tight_layout()

    packed_png.save(figure, output, DPI, COLOURS, LARGEST_PNG)


def main(argv):
    parser = argparse.ArgumentParser(description="Step response of the clamped mirror per input current")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="figure title naming the runs")
    parser.add_argument("--run", action="append", default=[], metavar="LABEL=FILE",
                        help="a legend label and a wrdata file of the step bench")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.run:
            raise Refusal("no --run given")
        pairs = [run_argument(text) for text in arguments.run]
        labels = [label for label, _ in pairs]
        for label in labels:
            if labels.count(label) > 1:
                raise Refusal(f"run label '{label}' given twice")
        columns = group([(label, read(path)) for label, path in pairs])
        draw(columns, arguments.output, arguments.title)
    except (Refusal, packed_png.TooLarge, OSError, UnicodeDecodeError, ImportError) as problem:
        print(f"clamped_mirror_step: ERROR {problem}", file=sys.stderr)
        return 2
    for place, (level, runs) in enumerate(columns, start=1):
        labels = ", ".join(label for label, _ in runs)
        print(f"column {place}: Ic = {level:g} A, time in {time_unit(runs)[0]}, runs: {labels}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
