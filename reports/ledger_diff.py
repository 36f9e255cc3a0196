#!/usr/bin/env python3
"""Constraint values of two ledgers of one cell and criterion, entry by entry."""

import argparse
import csv
import subprocess
import sys

VALUED = ("ok", "cliff")
KEY_COLUMNS = ("group", "table", "index_1", "index_2", "value", "status")


def rows_of(text, name):
    """Constraint rows by (group, table, index_1, index_2); a garbled or duplicate row fails."""
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    if not lines:
        sys.exit(f"{name}: empty ledger")
    reader = csv.DictReader(lines)
    missing = [column for column in KEY_COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        sys.exit(f"{name}: no column {', '.join(missing)}")
    rows = {}
    for number, row in enumerate(reader, start=2):
        if not row["group"].startswith(("setup", "hold")):
            continue
        try:
            key = (row["group"], row["table"], float(row["index_1"]), float(row["index_2"]))
            value = float(row["value"]) if row["status"] in VALUED else None
        except (TypeError, ValueError):
            sys.exit(f"{name}: line {number}: unparsed row")
        if key in rows:
            sys.exit(f"{name}: line {number}: entry {key[2]:g}:{key[3]:g} of {key[0]} given twice")
        rows[key] = (value, row["status"])
    return rows


def read_old(revision, path):
    result = subprocess.run(["git", "show", f"{revision}:{path}"], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{revision}:{path}: {result.stderr.strip()}")
    return result.stdout


def read_file(path):
    try:
        with open(path) as ledger:
            return ledger.read()
    except OSError as error:
        sys.exit(f"{path}: {error.strerror}")


def compare(old, new, tolerance):
    """Lines of the report and the number of entries over the tolerance or not compared."""
    lines = ["| group | entries compared | largest difference (ps) | at | over tolerance | not compared |",
             "|---|---|---|---|---|---|"]
    misses = 0
    for group in sorted({key[0] for key in new} | {key[0] for key in old}):
        keys = sorted(key for key in set(new) | set(old) if key[0] == group)
        compared = []
        lost = []
        for key in keys:
            before = old.get(key, (None, "absent"))
            after = new.get(key, (None, "absent"))
            if before[0] is None or after[0] is None:
                if before[1] != after[1] or before[1] == "absent":
                    lost.append(f"{key[2]:g}:{key[3]:g} ({before[1]} before, {after[1]} now)")
                continue
            compared.append((after[0] - before[0], key))
        over = [item for item in compared if abs(item[0]) > tolerance]
        misses += len(over) + len(lost)
        if compared:
            worst = max(compared, key=lambda item: (abs(item[0]), -item[1][2], -item[1][3]))
            largest = f"{worst[0]:+.4f}"
            where = f"{worst[1][2]:g}:{worst[1][3]:g}"
        else:
            largest = where = "none"
        over_text = ", ".join(f"{key[2]:g}:{key[3]:g} ({difference:+.4f})" for difference, key in over) or "none"
        lines.append(f"| {group} | {len(compared)} | {largest} | {where} | {over_text} | {', '.join(lost) or 'none'} |")
    return lines, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--old", required=True, help="path of the earlier ledger")
    parser.add_argument("--revision", help="read --old as it was at this git revision")
    parser.add_argument("--new", required=True, help="path of the ledger now")
    parser.add_argument("--tolerance", type=float, default=0.5, help="ps")
    args = parser.parse_args()

    if args.revision:
        old = rows_of(read_old(args.revision, args.old), f"{args.revision}:{args.old}")
    else:
        old = rows_of(read_file(args.old), args.old)
    new = rows_of(read_file(args.new), args.new)

    lines, misses = compare(old, new, args.tolerance)
    print("\n".join(lines))
    if misses:
        sys.exit(f"{misses} entries over {args.tolerance:g} ps or not compared")


if __name__ == "__main__":
    main()
