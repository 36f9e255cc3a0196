#!/usr/bin/env python3
"""Judges the two Slurm passes of `make slurm-test` from their reports, job caches and merges."""
import argparse
import os
import re
import sqlite3
import sys

LINE = re.compile(r"^(PASS|FAIL) (\S+) (\S+) (\S+) .*\((\d+) runs, (\d+) cached, ([0-9.]+) s\)$")
MERGE = re.compile(r"^\S+: merged (\d+) job caches, (\d+) rows, (\d+) new, (\d+) already present; (\d+) rows in all$")


class Failure(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")


def report_line(path, criterion, entry):
    lines = read_text(path).splitlines()
    if len(lines) != 1:
        raise Failure(f"{path}: {len(lines)} lines, expected one")
    match = LINE.match(lines[0])
    if not match:
        raise Failure(f"{path}: unparsed line: {lines[0]}")
    verdict, found_criterion, _, found_entry, runs, cached, seconds = match.groups()
    if (found_criterion, found_entry) != (criterion, entry):
        raise Failure(f"{path}: reports {found_criterion} {found_entry}, expected {criterion} {entry}")
    if verdict != "PASS":
        raise Failure(f"{path}: {lines[0]}")
    return int(runs), int(cached), float(seconds)


def job_keys(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise Failure(f"{path}: job cache is missing or empty")
    try:
        with sqlite3.connect(f"file:{path}?immutable=1", uri=True) as database:
            return [row[0] for row in database.execute("SELECT key FROM runs")]
    except sqlite3.Error as error:
        raise Failure(f"{path}: {error}")


def merge_figures(path):
    lines = read_text(path).splitlines()
    match = MERGE.match(lines[-1]) if lines else None
    if not match:
        raise Failure(f"{path}: no merge summary")
    files, rows, added, present, total = (int(value) for value in match.groups())
    return {"files": files, "rows": rows, "added": added, "present": present, "total": total}


def judge_pass(folder, number, criteria, entries):
    runs = cached = rows = 0
    seconds = 0.0
    keys = set()
    for criterion in criteria:
        for entry in entries:
            stem = os.path.join(folder, f"pass{number}", criterion, entry.replace(":", "_"))
            entry_runs, entry_cached, entry_seconds = report_line(stem + ".txt", criterion, entry)
            entry_keys = job_keys(stem + ".runs.sqlite")
            runs += entry_runs
            cached += entry_cached
            seconds += entry_seconds
            rows += len(entry_keys)
            keys.update(entry_keys)
    return {"jobs": len(criteria) * len(entries), "runs": runs, "cached": cached, "seconds": seconds,
            "rows": rows, "keys": len(keys)}


def judge(folder, criteria, entries):
    first = judge_pass(folder, 1, criteria, entries)
    first_merge = merge_figures(os.path.join(folder, "merge1.txt"))
    second = judge_pass(folder, 2, criteria, entries)
    second_merge = merge_figures(os.path.join(folder, "merge2.txt"))
    before = read_text(os.path.join(folder, "cache-before-pass2.sha256")).split()
    after = read_text(os.path.join(folder, "cache-after-pass2.sha256")).split()

    if first_merge["files"] != first["jobs"] or first_merge["rows"] != first["rows"]:
        raise Failure(f"merge 1 read {first_merge['files']} files and {first_merge['rows']} rows, "
                      f"the job caches hold {first['jobs']} files and {first['rows']} rows")
    if first_merge["total"] != first["keys"] or first_merge["added"] != first["keys"]:
        raise Failure(f"merge 1 left {first_merge['total']} rows ({first_merge['added']} new), "
                      f"the job caches hold {first['keys']} distinct keys")
    if second["cached"] != second["runs"] or second["runs"] == 0:
        raise Failure(f"pass 2 made {second['runs'] - second['cached']} of {second['runs']} runs afresh")
    if second["rows"] != 0 or second_merge["added"] != 0 or second_merge["total"] != first_merge["total"]:
        raise Failure(f"pass 2 handed back {second['rows']} rows, and its merge added {second_merge['added']}")
    if not before or before[:1] != after[:1]:
        raise Failure("the shared cache changed while the jobs of pass 2 ran")

    return [
        f"pass 1: {first['jobs']} jobs, every entry within the tolerance of the ledger, {first['runs']} runs "
        f"({first['cached']} cached), {first['seconds']:.1f} s of job time",
        f"merge 1: {first_merge['files']} job caches, {first_merge['rows']} rows, {first_merge['added']} new; "
        f"{first_merge['total']} rows in all, the distinct keys of the job caches",
        f"pass 2: {second['jobs']} jobs, {second['runs']} runs, all {second['cached']} from the merged cache, "
        f"{second['seconds']:.1f} s of job time; the shared cache was unchanged by the jobs",
        f"merge 2: {second_merge['files']} job caches, {second_merge['rows']} rows, {second_merge['added']} new",
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--criteria", nargs="+", required=True)
    parser.add_argument("--entries", required=True, help="DATA:CLOCK slews, comma separated")
    arguments = parser.parse_args()
    entries = [entry for entry in arguments.entries.split(",") if entry]
    try:
        lines = judge(arguments.folder, arguments.criteria, entries)
    except Failure as failure:
        print(f"Slurm passes FAIL: {failure}")
        return 1
    for line in lines:
        print(line)
    print("Slurm passes PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
