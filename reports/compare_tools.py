#!/usr/bin/env python3
"""Writes the compare-tools section of reports/benchmark.md from the progress logs of two tools."""
import argparse
import glob
import os
import re
import shlex
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchmark  # noqa: E402

SECTION = "compare-tools"
CRITERIA = ("passfail", "pushout")
TOLERANCE_PS = 0.5

ENTRY = re.compile(
    r"^\[\d+/\d+\] (?P<criterion>\w+) (?P<group>\S+) data (?P<data>\d+(?:\.\d+)?) ps"
    r" clock (?P<clock>\d+(?:\.\d+)?) ps: (?:(?P<value>-?\d+(?:\.\d+)?) ps|no value)"
    r" \((?P<runs>\d+) runs, (?P<cached>\d+) cached, (?P<seconds>\d+(?:\.\d+)?) s\) (?P<tail>\S.*)$")

# Newer tools end the line with the start of the bracket; a status may itself hold "; "
TAIL = re.compile(
    r"^(?P<status>.+?)(?:; (?P<start>cold bracket(?:: .+)?|plane through \S+, \S+ and \S+"
    r"|line through \S+ and \S+|neighbour \S+))?$")

SUMMARY = re.compile(
    r"^\S+: (?P<rows>\d+) rows, (?P<without>\d+) without value, \d+ runs, \d+ cached, (?P<seconds>\d+(?:\.\d+)?) s$")


def read_log(path, criterion, group):
    """Entries of one job's log, keyed by data and clock slew; the log must be whole and every line parsed."""
    with open(path, encoding="utf-8") as log:
        lines = log.read().splitlines()
    if not lines:
        sys.exit(f"{path}: empty log")

    entries = {}
    summary = None
    for number, text in enumerate(lines, 1):
        where = f"{path}:{number}"
        if summary is not None:
            sys.exit(f"{where}: line after the job's last line: {text}")
        match = ENTRY.match(text)
        if match:
            if match["criterion"] != criterion or match["group"] != group:
                sys.exit(f"{where}: {match['criterion']} {match['group']} in the log of {criterion} {group}")
            key = (float(match["data"]), float(match["clock"]))
            if key in entries:
                sys.exit(f"{where}: second line of entry {match['data']}:{match['clock']}")
            tail = TAIL.match(match["tail"])
            entries[key] = {
                "value": float(match["value"]) if match["value"] is not None else None,
                "runs": int(match["runs"]),
                "cached": int(match["cached"]),
                "seconds": float(match["seconds"]),
                "status": tail["status"],
                "where": where,
            }
            continue
        match = SUMMARY.match(text)
        if match:
            summary = match
            continue
        sys.exit(f"{where}: unparsed line: {text}")

    if summary is None:
        sys.exit(f"{path}: no last line with the job's totals, so the job did not finish")
    if int(summary["rows"]) != len(entries):
        sys.exit(f"{path}: the last line counts {summary['rows']} rows, the log has {len(entries)} entries")
    without = sum(1 for entry in entries.values() if entry["value"] is None)
    if int(summary["without"]) != without:
        sys.exit(f"{path}: the last line counts {summary['without']} rows without value, the log has {without}")
    return entries, float(summary["seconds"])


def read_tool(folder, name):
    """Every job log of one tool, as FOLDER/CRITERION/CELL/GROUP.progress."""
    if not os.path.isdir(folder):
        sys.exit(f"{folder}: no such folder of the {name} tool's logs")
    # Only the criterion folders: the old tool's source tree and build lie beside them
    logs = {}
    for criterion in CRITERIA:
        for path in sorted(glob.glob(f"{folder}/{criterion}/*/*.progress")):
            cell, file_name = path[len(folder) + len(criterion) + 2:].split("/")
            logs[(cell, criterion, file_name[:-len(".progress")])] = path
    if not logs:
        sys.exit(f"{folder}/CRITERION/*/*.progress: no progress logs of the {name} tool")
    return logs


def slews(key):
    return f"{key[0]:g}:{key[1]:g}"


def entry_name(cell, criterion, group, key):
    return f"{cell} {criterion} {group} {slews(key)}"


def status_class(status):
    match = re.match(r"[\w-]+", status)
    return match.group(0) if match else status


def value_text(value):
    return "no value" if value is None else f"{value:.4f}"


def ratio_text(new, old):
    return f"{new / old:.2f}" if old > 0 else "-"


def pair_entries(args):
    """One row per entry measured by both tools; an entry or log that only one tool has fails."""
    old_logs = read_tool(args.old, "old")
    new_logs = read_tool(args.new, "new")
    for job in sorted(set(old_logs) | set(new_logs)):
        if job not in new_logs:
            sys.exit(f"{old_logs[job]}: the new tool has no log of {' '.join(job)} in {args.new}")
        if job not in old_logs:
            sys.exit(f"{new_logs[job]}: the old tool has no log of {' '.join(job)} in {args.old}")

    rows = []
    job_seconds = {"old": 0.0, "new": 0.0}
    for job in sorted(old_logs):
        cell, criterion, group = job
        old, old_job_seconds = read_log(old_logs[job], criterion, group)
        new, new_job_seconds = read_log(new_logs[job], criterion, group)
        job_seconds["old"] += old_job_seconds
        job_seconds["new"] += new_job_seconds
        for key in sorted(set(old) | set(new)):
            name = entry_name(cell, criterion, group, key)
            if key not in new:
                sys.exit(f"{new_logs[job]}: entry {name} is missing; the old tool measured it ({old[key]['where']})")
            if key not in old:
                sys.exit(f"{old_logs[job]}: entry {name} is missing; the new tool measured it ({new[key]['where']})")
            if (old[key]["value"] is None) != (new[key]["value"] is None):
                sys.exit(f"entry {name}: {value_text(old[key]['value'])} from the old tool ({old[key]['where']}),"
                         f" {value_text(new[key]['value'])} from the new tool ({new[key]['where']})")
            difference = None
            if old[key]["value"] is not None:
                # Adding zero turns a rounded -0.0 into 0.0
                difference = round(new[key]["value"] - old[key]["value"], 4) + 0.0
            rows.append({"cell": cell, "criterion": criterion, "group": group, "key": key, "name": name,
                         "old": old[key], "new": new[key], "difference": difference})
    return rows, job_seconds


def section(args, command, rows, job_seconds):
    over = [row for row in rows if row["difference"] is not None and abs(row["difference"]) > TOLERANCE_PS]
    both_without = [row for row in rows if row["difference"] is None]
    status_changed = [row for row in rows
                      if status_class(row["old"]["status"]) != status_class(row["new"]["status"])]

    out = []
    out.append(f"<!-- begin {SECTION} Generated by `{command}`; do not edit. -->")
    out.append("## Old tool against new tool")
    out.append("")
    note = f" {args.note.strip()}" if args.note.strip() else ""
    out.append(f"The same fixed list of entries was measured by the tool of commit {args.old_commit} (old) and by the"
               f" tool of commit {args.new_commit} (new), each from an empty cache of its own. The list is the CI"
               " sample of every cell (`SAMPLE_ENTRIES_CELL` of the Makefile) in each constraint table under both"
               " criteria. An entry given in a list starts from a cold bracket in both tools, so the runs of an entry"
               " do not depend on its neighbours. The logs were read from"
               f" `{args.old}` (old) and `{args.new}` (new).{note}")
    out.append("")
    out.append(f"Values must agree within {TOLERANCE_PS} ps. The difference is new minus old, and seconds are the"
               " wall time of one entry while the other jobs ran beside it.")
    out.append("")
    out.append("### Every entry")
    out.append("")
    out.append("| cell | criterion | table | entry | old (ps) | new (ps) | difference (ps) | old runs | new runs |"
               " old seconds | new seconds | new/old |")
    out.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        old, new = row["old"], row["new"]
        difference = "-" if row["difference"] is None else f"{row['difference']:+.4f}"
        out.append(f"| {row['cell']} | {row['criterion']} | {row['group']} | {slews(row['key'])} |"
                   f" {value_text(old['value'])} | {value_text(new['value'])} | {difference} |"
                   f" {old['runs']} | {new['runs']} | {old['seconds']:.1f} | {new['seconds']:.1f} |"
                   f" {ratio_text(new['seconds'], old['seconds'])} |")

    out.append("")
    out.append("### Largest difference of each table")
    out.append("")
    out.append("| cell | criterion | table | entries | largest difference (ps) | at |")
    out.append("|---|---|---|---|---|---|")
    tables = sorted({(row["cell"], row["criterion"], row["group"]) for row in rows})
    for table in tables:
        chosen = [row for row in rows if (row["cell"], row["criterion"], row["group"]) == table]
        largest = None
        for row in chosen:
            if row["difference"] is not None and (largest is None or abs(row["difference"]) > abs(largest["difference"])):
                largest = row
        if largest is None:
            out.append(f"| {' | '.join(table)} | {len(chosen)} | - | no entry with a value |")
        else:
            out.append(f"| {' | '.join(table)} | {len(chosen)} | {largest['difference']:+.4f} | {slews(largest['key'])} |")

    out.append("")
    out.append("### Totals")
    out.append("")
    out.append("| figure | old | new | new/old |")
    out.append("|---|---|---|---|")
    with_value = sum(1 for row in rows if row["difference"] is not None)
    out.append(f"| entries | {len(rows)} | {len(rows)} | |")
    out.append(f"| entries with a value | {with_value} | {with_value} | |")
    for label, key in (("runs", "runs"), ("of them cached", "cached")):
        old_sum = sum(row["old"][key] for row in rows)
        new_sum = sum(row["new"][key] for row in rows)
        out.append(f"| {label} | {old_sum} | {new_sum} | {ratio_text(new_sum, old_sum)} |")
    old_seconds = sum(row["old"]["seconds"] for row in rows)
    new_seconds = sum(row["new"]["seconds"] for row in rows)
    if old_seconds <= 0:
        sys.exit(f"{args.old}: the old tool's entries sum to {old_seconds:.1f} s, so there is no ratio of times")
    out.append(f"| seconds of the entries | {old_seconds:.1f} | {new_seconds:.1f} | {new_seconds / old_seconds:.2f} |")
    out.append(f"| seconds of the jobs | {job_seconds['old']:.1f} | {job_seconds['new']:.1f} |"
               f" {ratio_text(job_seconds['new'], job_seconds['old'])} |")

    out.append("")
    out.append("### Entries that disagree")
    out.append("")
    listed = ", ".join(f"{row['name']} ({row['difference']:+.4f} ps)" for row in over) or "none"
    out.append(f"Entries whose values differ by more than {TOLERANCE_PS} ps: {listed}.")
    out.append("")
    listed = ", ".join(row["name"] for row in both_without) or "none"
    out.append(f"Entries without value in both tools: {listed}.")
    out.append("")
    listed = ", ".join(f"{row['name']} ({status_class(row['old']['status'])} old,"
                       f" {status_class(row['new']['status'])} new)" for row in status_changed) or "none"
    out.append(f"Entries whose status changed: {listed}.")
    out.append(f"<!-- end {SECTION} -->")
    return "".join(line + "\n" for line in out), over


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--old", required=True, help="folder of the old tool's logs, e.g. build/compare/old")
    parser.add_argument("--new", required=True, help="folder of the new tool's logs, e.g. build/compare/new")
    parser.add_argument("--old-commit", required=True, help="commit the old tool was built from")
    parser.add_argument("--new-commit", required=True, help="commit the new tool was built from")
    parser.add_argument("--note", default="", help="sentences on how the comparison ran")
    parser.add_argument("--into", default="reports/benchmark.md", help="file whose compare-tools section is replaced")
    args = parser.parse_args()
    args.old = args.old.rstrip("/") or "/"
    args.new = args.new.rstrip("/") or "/"

    # The command is placed on the one-line begin marker and must not end the comment or the line
    for arg in sys.argv[1:]:
        if "\n" in arg or "\r" in arg or "-->" in arg:
            sys.exit(f"argument {arg!r}: a line break or '-->' would break the section marker")
    benchmark.refuse_absolute_arguments(args, ("old", "new", "into"))
    command = shlex.join(["python3", "reports/compare_tools.py"] + sys.argv[1:])

    # Markers are checked before any log is read
    if os.path.exists(args.into):
        with open(args.into, encoding="utf-8", newline="") as existing:
            text = existing.read()
    else:
        text = ""
    lines, found = benchmark.sections(args.into, text)

    rows, job_seconds = pair_entries(args)
    new, over = section(args, command, rows, job_seconds)
    benchmark.refuse_absolute_text(f"{args.into} section {SECTION}", new)

    benchmark.write_section(args.into, text, lines, found, SECTION, new)

    if over:
        sys.exit(f"{len(over)} entries differ by more than {TOLERANCE_PS} ps: "
                 + ", ".join(row["name"] for row in over))


if __name__ == "__main__":
    main()
