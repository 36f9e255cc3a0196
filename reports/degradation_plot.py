#!/usr/bin/env python3
"""Plots degradation against offset from `pushout curve` files and writes reports/degradation.md."""
import argparse
import math
import os
import sys
from collections import namedtuple

PREFIX = "# curve "
KEYS = ("cell", "group", "data_slew", "clock_slew", "step", "baseline_ps", "period_ps")
NUMBER_KEYS = KEYS[2:]
HEADER = "offset,delay,degradation_pct,captured"
LIMIT_PCT = 5.0

# A hump must rise this far above the quarter-period run and above some later point. The flat
# stretch far from the edge climbs in steps of the file's 0.0001% rounding, which is not a hump,
# and the smallest real hump seen (DFFHQNx1 at 5 / 80 ps) stands 0.078% over its dip.
PROMINENCE_PCT = 0.01

# Plot ranges: the degradation scale stops at Y_CLIP_PCT, and the flat stretch where the
# degradation stays under X_FROM_PCT is left off the offset axis
Y_CLIP_PCT = 8.0
X_FROM_PCT = 0.1

Row = namedtuple("Row", "offset delay degradation captured")
Curve = namedtuple("Curve", "path cell group data_slew clock_slew step baseline period rows")
Figures = namedtuple("Figures", "hump minimum crossings last_capture first_failure")
Crossing = namedtuple("Crossing", "offset rising")


def fail(path, line, what):
    sys.exit(f"{path}:{line}: {what}" if line else f"{path}: {what}")


def number(text, column, path, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if text != text.strip() or not math.isfinite(value):
        fail(path, line, f"{column} '{text}' is not a number")
    return value


def optional_number(text, column, path, line):
    return None if text == "" else number(text, column, path, line)


def first_line(text, path):
    if not text.startswith(PREFIX):
        fail(path, 1, "expected a '# curve cell=... group=...' line")
    values = {}
    for token in text[len(PREFIX):].split():
        key, equals, value = token.partition("=")
        if not equals or not key:
            fail(path, 1, f"'{token}' is not key=value")
        if key not in KEYS:
            fail(path, 1, f"unknown key '{key}' in the curve line")
        if key in values:
            fail(path, 1, f"key '{key}' given twice in the curve line")
        values[key] = value
    for key in KEYS:
        if not values.get(key):
            fail(path, 1, f"curve line has no {key}")
    for key in NUMBER_KEYS:
        values[key] = number(values[key], key, path, 1)
    for key in ("step", "baseline_ps", "period_ps"):
        if values[key] <= 0:
            fail(path, 1, f"{key} is not positive")
    return values


def read_curve(path):
    try:
        with open(path, encoding="utf-8") as source:
            lines = source.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(path, 0, f"cannot read curve file ({error})")
    if not lines:
        fail(path, 1, "empty file, expected a '# curve' line")
    values = first_line(lines[0], path)
    if len(lines) < 2 or lines[1] != HEADER:
        fail(path, 2, f"wrong header, expected '{HEADER}'")

    rows = []
    for line, text in enumerate(lines[2:], start=3):
        if not text.strip():
            continue
        fields = text.split(",")
        if len(fields) != 4:
            fail(path, line, f"{len(fields)} fields, expected 4")
        if rows and not rows[-1].captured:
            fail(path, line, "row after the first offset that does not capture")
        offset = number(fields[0], "offset", path, line)
        delay = optional_number(fields[1], "delay", path, line)
        degradation = optional_number(fields[2], "degradation_pct", path, line)
        if fields[3] not in ("yes", "no"):
            fail(path, line, f"captured is '{fields[3]}', not yes or no")
        captured = fields[3] == "yes"
        if (delay is None) != (degradation is None):
            fail(path, line, "delay and degradation_pct must be given together")
        if captured and delay is None:
            fail(path, line, "captured without a delay")
        if rows and not offset < rows[-1].offset:
            fail(path, line, f"offset {fields[0]} does not fall below the row before it")
        rows.append(Row(offset, delay, degradation, captured))
    if not rows:
        fail(path, len(lines), "no rows")
    if rows[-1].captured:
        fail(path, len(lines), "the curve ends on a row that captures")
    if len(rows) < 2:
        fail(path, len(lines), "the quarter-period run does not capture")
    return Curve(path, values["cell"], values["group"], values["data_slew"], values["clock_slew"],
                 values["step"], values["baseline_ps"], values["period_ps"], rows)


def figures(curve):
    captured = [row for row in curve.rows if row.captured]

    # Lowest degradation from each row on, to see whether a row is followed by a dip
    lowest_after = [math.inf] * len(captured)
    for index in range(len(captured) - 2, -1, -1):
        lowest_after[index] = min(lowest_after[index + 1], captured[index + 1].degradation)

    start = captured[0].degradation
    hump = None
    for index, row in enumerate(captured):
        standing = row.degradation - PROMINENCE_PCT
        if row.degradation >= start + PROMINENCE_PCT and lowest_after[index] <= standing:
            if hump is None or row.degradation > captured[hump].degradation:
                hump = index
    after = captured[hump + 1:] if hump is not None else captured
    minimum = min(after, key=lambda row: row.degradation)

    crossings = []
    for near, far in zip(captured[1:], captured):
        if (far.degradation < LIMIT_PCT) != (near.degradation < LIMIT_PCT):
            share = (LIMIT_PCT - far.degradation) / (near.degradation - far.degradation)
            crossings.append(Crossing(far.offset + share * (near.offset - far.offset), near.degradation >= LIMIT_PCT))
    return Figures(captured[hump] if hump is not None else None, minimum, crossings, captured[-1].offset,
                   curve.rows[-1].offset)


def slews(curve):
    return f"{curve.data_slew:g} / {curve.clock_slew:g}"


def markdown(curves):
    steps = sorted({curve.step for curve in curves})
    out = ["<!-- Generated by `make plots` (reports/degradation_plot.py on the `build/pushout curve` files); do not edit. -->",
           "# Degradation against offset",
           "",
           "Each curve comes from one `build/pushout curve` run of a table entry. D starts a quarter period before the"
           f" test edge and moves toward it in steps of {', '.join(f'{step:g}' for step in steps)} ps, and the sweep ends"
           " at the first offset where the output does not capture. The degradation at an offset is the delay that"
           " push-out times (CLK to output on a flop, D to output at a latch's closing edge) over the baseline from"
           " the flat quarter-period run, less one. A curve with a hump can cross the 5% push-out limit more than"
           " once, so every crossing is listed, interpolated between steps, and rising means that the degradation"
           " goes above 5% as D moves toward the edge. A hump is the largest local maximum before the rise into the cliff that stands at"
           f" least {PROMINENCE_PCT:g}% above the quarter-period run and above a later point. The minimum is taken"
           " after the hump, or over the whole curve when there is none.",
           "",
           "`degradation.png` plots the same curves. The flat stretch where the degradation stays under"
           f" {X_FROM_PCT:g}% is left off, and the scale stops at {Y_CLIP_PCT:g}%, because the rise into the cliff"
           " would otherwise flatten the hump near 5%. A last capture above that is drawn at the top, and its value"
           " is given in the legend.",
           "",
           "| cell | group | data / clock slew (ps) | baseline (ps) | hump maximum (%) | at (ps) | minimum (%) | at (ps) |"
           " 5% crossings (ps) | last capture (ps) | first failure (ps) |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for curve in curves:
        found = figures(curve)
        hump = f"{found.hump.degradation:.3f} | {found.hump.offset:.3f}" if found.hump else "none | -"
        crossings = ", ".join(f"{crossing.offset:.3f} ({'rising' if crossing.rising else 'falling'})"
                              for crossing in found.crossings) or "none"
        out.append(f"| {curve.cell} | {curve.group} | {slews(curve)} | {curve.baseline:.3f} | {hump} |"
                   f" {found.minimum.degradation:.3f} | {found.minimum.offset:.3f} | {crossings} |"
                   f" {found.last_capture:.3f} | {found.first_failure:.3f} |")
    out += ["", "Each curve is made by", "", "```"]
    for curve in curves:
        out.append(f"build/pushout curve --cell cells/{curve.cell}.toml --group {curve.group} --data-slew {curve.data_slew:g}"
                   f" --clock-slew {curve.clock_slew:g} --step {curve.step:g} --cache build/cache/runs.sqlite --out FILE.csv")
    out.append("```")
    return "\n".join(out) + "\n"


def panels(curves):
    groups = {}
    for curve in curves:
        groups.setdefault((curve.cell, curve.group), []).append(curve)
    return list(groups.items())


def plot(curves, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    grouped = panels(curves)
    figure, axes = pyplot.subplots(1, len(grouped), figsize=(6.5 * len(grouped), 5.2), squeeze=False)
    for axis, ((cell, group), members) in zip(axes[0], grouped):
        captured = {curve.path: [row for row in curve.rows if row.captured] for curve in members}
        rows = [row for curve in members for row in captured[curve.path]]

        # The last step into the cliff can add tens of percent, which would flatten the hump near
        # 5%, so the scale stops at Y_CLIP_PCT and a last capture above it is marked at the top
        # with its value in the legend
        low = min(min(row.degradation for row in rows), 0) - 0.5
        high = max(LIMIT_PCT + 1, min(max(row.degradation for row in rows), Y_CLIP_PCT))
        right = max(row.offset for row in rows if abs(row.degradation) >= X_FROM_PCT) + 5
        left = min(curve.rows[-1].offset for curve in members) - 2

        clipped = False
        marked = False
        for curve in members:
            points = captured[curve.path]
            last = points[-1]
            label = f"{slews(curve)} ps"
            if last.degradation > high:
                clipped = True
                label += f", last capture {last.degradation:.1f}%"
            line, = axis.plot([row.offset for row in points], [row.degradation for row in points],
                              linewidth=1.2, label=label)
            if last.degradation <= high:
                marked = True
                axis.plot(last.offset, last.degradation, "o", color=line.get_color(), markersize=6)
            else:
                axis.plot(last.offset, high, "^", color=line.get_color(), markersize=7, clip_on=False)
        axis.axhline(LIMIT_PCT, color="grey", linestyle="--", linewidth=1)
        if marked:
            axis.plot([], [], "o", color="grey", label="last capture")
        if clipped:
            axis.plot([], [], "^", color="grey", label=f"last capture over {Y_CLIP_PCT:g}%")
        axis.plot([], [], "--", color="grey", label="5% push-out limit")
        axis.set_xlim(left, right)
        axis.set_ylim(low, high)
        axis.set_title(f"{cell} {group}", fontsize=10)
        axis.set_xlabel("offset of D before the edge (ps)")
        axis.set_ylabel("degradation (%)")
        axis.grid(True, linewidth=0.4, alpha=0.5)
        axis.legend(title="data / clock slew", fontsize=8, title_fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(png, dpi=120, format="png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", required=True, help="plot to write, e.g. reports/degradation.png")
    parser.add_argument("--markdown", required=True, help="report to write, e.g. reports/degradation.md")
    parser.add_argument("curves", nargs="+", help="curve files of `pushout curve`")
    args = parser.parse_args()

    curves = [read_curve(path) for path in args.curves]
    text = markdown(curves)
    plot(curves, args.png + ".tmp")
    os.replace(args.png + ".tmp", args.png)
    with open(args.markdown + ".tmp", "w", encoding="utf-8") as report:
        report.write(text)
    os.replace(args.markdown + ".tmp", args.markdown)


if __name__ == "__main__":
    main()
