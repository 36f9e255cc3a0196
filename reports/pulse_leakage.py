#!/usr/bin/env python3
"""Writes reports/pulse_leakage.md, the clock's pulse widths and the cell leakage of our ledgers against the kit."""
import argparse
import csv
import itertools
import math
import os
import re
import shlex
import sys
import tomllib

from benchmark import refuse_absolute_arguments, refuse_absolute_text

SLEWS = (5.0, 320.0)
VALUED = ("ok", "cliff")
PULSE_COLUMNS = ("group", "pin", "table", "index_1", "value", "status", "when", "set_by")
LEAKAGE_COLUMNS = ("group", "table", "value", "status", "when")
TABLE_OF_WIDTH = {"high": "rise_constraint", "low": "fall_constraint"}
OPERATORS = set("!*+()")


# Liberty groups

class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.attributes = []
        self.complex = []
        self.groups = []

    def attribute(self, name, where):
        found = [value for key, value, _ in self.attributes if key == name]
        if len(found) > 1:
            sys.exit(f"{where}: {self.kind} group on line {self.line} gives {name} {len(found)} times")
        return found[0] if found else None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r'(?P<space>\s+|/\*.*?\*/|\\\r?\n)|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)
PUNCTUATION = set("(){}:;,")


def tokens(text, path):
    """Tokens with their line numbers, without white space, comments and line continuations."""
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            sys.exit(f"{path}: line {line}: unparsed text {text[position:position + 20]!r}")
        if match.group("space") is None:
            yield match.group(0), line
        line += match.group(0).count("\n")
        position = match.end()


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def read_liberty(path):
    """The library group of a Liberty file, with only what reading groups, attributes and arguments needs."""
    try:
        with open(path, encoding="utf-8") as source:
            text = source.read()
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"{path}: {getattr(error, 'strerror', None) or error}")

    stream = list(tokens(text, path))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            sys.exit(f"{path}: ends inside a group" + (f", expected '{expected}'" if expected else ""))
        token, line = stream[position]
        if expected and token != expected:
            sys.exit(f"{path}: line {line}: expected '{expected}', found '{token}'")
        position += 1
        return token, line

    def body(group):
        while True:
            name, line = take()
            if name == "}":
                return
            if name in PUNCTUATION:
                sys.exit(f"{path}: line {line}: unexpected '{name}'")
            mark, mark_line = take()
            if mark == ":":
                # The kit leaves out the semicolon of some simple attributes, so the line's end ends one too
                words = []
                last_line = mark_line
                while position < len(stream) and stream[position][1] == last_line:
                    token, token_line = take()
                    if token == ";":
                        break
                    if token in PUNCTUATION:
                        sys.exit(f"{path}: line {token_line}: unexpected '{token}' in the value of {name}")
                    words.append(unquote(token))
                    last_line = token_line + token.count("\n")
                if not words:
                    sys.exit(f"{path}: line {line}: {name} has no value")
                group.attributes.append((name, " ".join(words), line))
                continue
            if mark != "(":
                sys.exit(f"{path}: line {line}: expected ':' or '(' after {name}")
            args = []
            while True:
                token, token_line = take()
                if token == ")":
                    break
                if token == ",":
                    continue
                if token in PUNCTUATION:
                    sys.exit(f"{path}: line {token_line}: unexpected '{token}' in the arguments of {name}")
                args.append(unquote(token))
            if position < len(stream) and stream[position][0] == "{":
                take("{")
                child = Group(name, args, line)
                body(child)
                group.groups.append(child)
            else:
                # The semicolon after a complex attribute is optional in Liberty
                if position < len(stream) and stream[position][0] == ";":
                    take(";")
                group.complex.append((name, args, line))

    # The file is read as one more group, closed by a brace after its end
    top = Group("file", [], 0)
    stream.append(("}", stream[-1][1] if stream else 1))
    body(top)
    if position != len(stream):
        sys.exit(f"{path}: line {stream[position][1]}: text after the library group")
    libraries = top.children("library")
    if len(libraries) != 1 or top.attributes or top.complex or len(top.groups) != 1:
        sys.exit(f"{path}: expected exactly one library group and nothing beside it")
    return libraries[0]


def numbers(text, what, where):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        sys.exit(f"{where}: unparsed {what} {text!r}")


# Boolean whens

WHEN_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!*+()]))")


def parse_kit_when(text, where):
    """The kit's when as a function of pin levels; the kit writes !, *, + and parentheses."""
    items = []
    position = 0
    while position < len(text):
        match = WHEN_TOKEN.match(text, position)
        if not match:
            if text[position:].strip() == "":
                break
            sys.exit(f"{where}: unparsed when {text!r} at {text[position:]!r}")
        items.append(match.group(1) or match.group(2))
        position = match.end()
    if not items:
        sys.exit(f"{where}: empty when")
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        item = peek()
        if item is None:
            sys.exit(f"{where}: when {text!r} ends early")
        position += 1
        return item

    def expression():
        terms = [term()]
        while peek() == "+":
            take()
            terms.append(term())
        return lambda levels: any(each(levels) for each in terms)

    def term():
        factors = [factor()]
        while peek() == "*":
            take()
            factors.append(factor())
        return lambda levels: all(each(levels) for each in factors)

    def factor():
        item = take()
        if item == "!":
            inner = factor()
            return lambda levels: not inner(levels)
        if item == "(":
            inner = expression()
            if take() != ")":
                sys.exit(f"{where}: unbalanced parentheses in when {text!r}")
            return inner
        if item in OPERATORS:
            sys.exit(f"{where}: unparsed when {text!r} at '{item}'")
        return lambda levels: levels[item]

    function = expression()
    if peek() is not None:
        sys.exit(f"{where}: unparsed when {text!r} at '{peek()}'")
    pins = sorted({item for item in items if item not in OPERATORS})
    return function, pins


def parse_side_state(text, where):
    """Pin levels of one of our side states, a conjunction such as D & !SE & SI."""
    levels = {}
    for literal in text.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", literal)
        if not match:
            sys.exit(f"{where}: unparsed side state {text!r}")
        pin = match.group(2)
        level = not match.group(1)
        if levels.get(pin, level) != level:
            sys.exit(f"{where}: side state {text!r} sets {pin} both high and low")
        levels[pin] = level
    return levels


def holds(when, levels, where):
    """Whether the kit's when holds at these levels, for every level of the pins they leave open."""
    function, pins = parse_kit_when(when, where)
    open_pins = [pin for pin in pins if pin not in levels]
    outcomes = set()
    for chosen in itertools.product((False, True), repeat=len(open_pins)):
        outcomes.add(function({**levels, **dict(zip(open_pins, chosen))}))
    if len(outcomes) > 1:
        sys.exit(f"{where}: the kit's when {when!r} depends on {', '.join(open_pins)}, which the side state leaves open")
    return outcomes.pop()


def same_function(first, second, where):
    function_1, pins_1 = parse_kit_when(first, where)
    function_2, pins_2 = parse_kit_when(second, where)
    pins = sorted(set(pins_1) | set(pins_2))
    return all(function_1(dict(zip(pins, chosen))) == function_2(dict(zip(pins, chosen)))
               for chosen in itertools.product((False, True), repeat=len(pins)))


# The kit

def read_cell(cell, folder):
    path = f"{folder}/{cell}.toml"
    try:
        with open(path, "rb") as source:
            config = tomllib.load(source)
    except OSError as error:
        sys.exit(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        sys.exit(f"{path}: {error}")
    if config.get("name") != cell:
        sys.exit(f"{path}: name is {config.get('name')!r}, not {cell}")
    pulses = config.get("pulse", [])
    if not isinstance(pulses, list) or not all(isinstance(pulse, dict) for pulse in pulses):
        sys.exit(f"{path}: pulse is not a list of [[pulse]] tables")
    for pulse in pulses:
        sides = pulse.get("side", [])
        widths = pulse.get("widths", [])
        if not isinstance(pulse.get("pin"), str) or not isinstance(widths, list) or not isinstance(sides, list):
            sys.exit(f"{path}: a [[pulse]] table without pin, widths or side list")
        if not all(isinstance(side, dict) and isinstance(side.get("when"), str) for side in sides):
            sys.exit(f"{path}: a [[pulse.side]] table without when")
        for width in widths:
            if width not in TABLE_OF_WIDTH:
                sys.exit(f"{path}: pulse width {width!r} is neither high nor low")
    return config, path


def kit_library(cell, config, path, flow_home, libraries):
    liberty = config.get("liberty")
    if not isinstance(liberty, str) or not liberty or "/" in liberty:
        sys.exit(f"{path}: liberty must be a file name, not {liberty!r}")
    liberty_path = f"{flow_home}/platforms/asap7/lib/NLDM/{liberty}"
    if liberty_path not in libraries:
        library = read_liberty(liberty_path)
        for name, unit in (("time_unit", "1ps"), ("leakage_power_unit", "1pW")):
            if library.attribute(name, liberty_path) != unit:
                sys.exit(f"{liberty_path}: {name} is {library.attribute(name, liberty_path)!r}, "
                         f"but the report reads {unit}")
        libraries[liberty_path] = library
    library = libraries[liberty_path]
    found = [group for group in library.children("cell") if group.args == [cell]]
    if len(found) != 1:
        sys.exit(f"{liberty_path}: {len(found)} cell groups named {cell}")
    return liberty_path, library, found[0]


def kit_pulse_groups(cell_group, pin, where):
    """Each min_pulse_width group on the pin: its when, and its tables by name as {slew: value}."""
    pins = [group for group in cell_group.children("pin") if pin in group.args]
    if len(pins) != 1:
        sys.exit(f"{where}: {len(pins)} pin groups named {pin}")
    groups = []
    for timing in pins[0].children("timing"):
        if timing.attribute("timing_type", where) != "min_pulse_width":
            continue
        at = f"{where}: min_pulse_width group on line {timing.line}"
        related = timing.attribute("related_pin", where)
        if related not in (None, pin):
            sys.exit(f"{at}: related_pin {related}, not {pin}")
        tables = {}
        for name in TABLE_OF_WIDTH.values():
            found = timing.children(name)
            if len(found) > 1:
                sys.exit(f"{at}: {len(found)} {name} tables")
            if not found:
                continue
            complex_attributes = {}
            for key, args, _ in found[0].complex:
                if key in complex_attributes:
                    sys.exit(f"{at}: {name} gives {key} twice")
                complex_attributes[key] = args
            if "index_1" not in complex_attributes or "values" not in complex_attributes:
                sys.exit(f"{at}: {name} has no index_1 or no values")
            if len(complex_attributes["index_1"]) != 1 or len(complex_attributes["values"]) != 1:
                sys.exit(f"{at}: {name} is not a table over one axis")
            index = numbers(complex_attributes["index_1"][0], "index_1", at)
            values = numbers(complex_attributes["values"][0], "values", at)
            if len(index) != len(values):
                sys.exit(f"{at}: {name} has {len(index)} slews but {len(values)} values")
            tables[name] = dict(zip(index, values))
        groups.append({"when": timing.attribute("when", where), "line": timing.line, "tables": tables})
    if not groups:
        sys.exit(f"{where}: pin {pin} has no min_pulse_width group")
    return groups


def kit_value(group, table, slew, where):
    at = f"{where}: the kit's min_pulse_width group on line {group['line']}"
    values = group["tables"].get(table)
    if values is None:
        sys.exit(f"{at} has no {table}")
    found = [value for index, value in values.items() if abs(index - slew) < 1e-9]
    if not found:
        sys.exit(f"{at} has no {table} entry at {slew:g} ps")
    if found[0] <= 0:
        sys.exit(f"{at} gives {found[0]:g} ps in {table} at {slew:g} ps, so no ratio")
    return found[0]


def kit_leakage(cell_group, where):
    """The kit's leakage on VDD: each state by its when, and the figure of the whole cell with its source."""
    states = []
    whenless = []
    for group in cell_group.children("leakage_power"):
        pg_pin = group.attribute("related_pg_pin", where)
        if pg_pin is None:
            sys.exit(f"{where}: leakage_power group on line {group.line} has no related_pg_pin")
        if pg_pin != "VDD":
            continue
        text = group.attribute("value", where)
        try:
            value = float(text)
        except (TypeError, ValueError):
            sys.exit(f"{where}: leakage_power group on line {group.line} has the value {text!r}")
        when = group.attribute("when", where)
        if when is not None:
            parse_kit_when(when, f"{where}, line {group.line}")
        (states if when is not None else whenless).append((when, value, group.line))
    if not states:
        sys.exit(f"{where}: no leakage_power group with related_pg_pin VDD and a when")

    figure = cell_group.attribute("cell_leakage_power", where)
    if figure is not None:
        try:
            return states, float(figure), "`cell_leakage_power`"
        except ValueError:
            sys.exit(f"{where}: cell_leakage_power {figure!r}")
    if len(whenless) != 1:
        sys.exit(f"{where}: no cell_leakage_power and {len(whenless)} leakage_power groups on VDD without when, "
                 "so the kit gives no figure for the whole cell")
    return states, whenless[0][1], "`leakage_power` on VDD without `when`"


# Our ledgers

def read_ledger(path, columns):
    """Rows of a ledger as write_ledger writes them, read by column name, with their line numbers."""
    try:
        with open(path, encoding="utf-8", newline="") as source:
            reader = csv.DictReader(source)
            fields = reader.fieldnames or []
            missing = [column for column in columns if column not in fields]
            if missing:
                sys.exit(f"{path}: no column {', '.join(missing)}")
            rows = []
            for row in reader:
                if None in row or None in row.values():
                    sys.exit(f"{path}: line {reader.line_num}: unparsed row, {len(fields)} columns expected")
                row["line"] = reader.line_num
                rows.append(row)
    except OSError as error:
        sys.exit(f"{path}: {error.strerror}")
    except (csv.Error, UnicodeDecodeError) as error:
        sys.exit(f"{path}: {error}")
    if not rows:
        sys.exit(f"{path}: no rows")
    return rows


def outcome(row, path):
    """A row's value in its unit, or None with the status saying why it has none."""
    at = f"{path}: line {row['line']}"
    status = row["status"]
    if status in VALUED:
        try:
            value = float(row["value"])
        except ValueError:
            sys.exit(f"{at}: unparsed row, status {status} with the value {row['value']!r}")
        if not math.isfinite(value):
            sys.exit(f"{at}: unparsed row, the value {row['value']!r} is not finite")
        return value
    if not status.startswith(("error:", "unconverged:")):
        sys.exit(f"{at}: unparsed row, unknown status {status!r}")
    if row["value"]:
        sys.exit(f"{at}: unparsed row, a value with status {status!r}")
    return None


def slew_of(row, path):
    try:
        return float(row["index_1"])
    except ValueError:
        sys.exit(f"{path}: line {row['line']}: unparsed row, index_1 {row['index_1']!r}")


def pulse_tables(path, config):
    """Our entries at the report's slews: {(group, when): {slew: row}}, where the unconditioned table's when is None."""
    expected = {}
    for pulse in config.get("pulse", []):
        whens = [side["when"] for side in pulse.get("side", [])]
        for width in pulse.get("widths", []):
            expected[f"min_pulse_width.{pulse['pin']}.{width}"] = (pulse["pin"], width, whens)

    tables = {}
    for row in read_ledger(path, PULSE_COLUMNS):
        at = f"{path}: line {row['line']}"
        if row["group"] not in expected:
            sys.exit(f"{at}: group {row['group']!r} is not a pulse table of the cell")
        pin, width, whens = expected[row["group"]]
        if row["pin"] != pin or row["table"] != TABLE_OF_WIDTH[width]:
            sys.exit(f"{at}: unparsed row, pin {row['pin']!r} and table {row['table']!r} for {row['group']}")
        if row["set_by"] and row["when"]:
            sys.exit(f"{at}: unparsed row, both when and set_by")
        if row["set_by"]:
            if row["set_by"] not in whens or len(whens) < 2:
                sys.exit(f"{at}: set_by {row['set_by']!r} is not a side state of the cell's {width} pulse")
            when = None
        else:
            if row["when"] not in whens and (whens or row["when"]):
                sys.exit(f"{at}: side state {row['when']!r} is not one of the cell's ({', '.join(whens)})")
            when = row["when"]
        row["slew"] = slew_of(row, path)
        row["figure"] = outcome(row, path)
        entries = tables.setdefault((row["group"], when), {})
        if row["slew"] in entries:
            sys.exit(f"{at}: {row['group']} at {row['slew']:g} ps" + (f" when {when}" if when else "")
                     + f" is also on line {entries[row['slew']]['line']}")
        entries[row["slew"]] = row

    # Every table the cell lists, at both slews
    for group, (_, _, whens) in expected.items():
        names = (whens or [""]) + ([None] if len(whens) >= 2 else [])
        for when in names:
            entries = tables.get((group, when))
            label = "the unconditioned table" if when is None else (f"side state {when!r}" if when else "the table")
            if entries is None:
                sys.exit(f"{path}: {group} has no rows of {label}")
            for slew in SLEWS:
                if slew not in entries:
                    sys.exit(f"{path}: {group} has no entry of {label} at {slew:g} ps")
    return expected, tables


def check_unconditioned(path, group, whens, tables):
    """The unconditioned entry must be the larger side state, or name a side state without value."""
    for slew in SLEWS:
        entry = tables[(group, None)][slew]
        states = {when: tables[(group, when)][slew] for when in whens}
        at = f"{path}: line {entry['line']}: {group} at {slew:g} ps"
        gaps = [when for when, row in states.items() if row["figure"] is None]
        if gaps:
            if entry["figure"] is not None or entry["set_by"] not in gaps:
                sys.exit(f"{at} names {entry['set_by']!r}, but {', '.join(gaps)} has no value")
            continue
        largest = max(row["figure"] for row in states.values())
        if entry["figure"] != largest or states[entry["set_by"]]["figure"] != largest:
            sys.exit(f"{at} gives {entry['figure']} from {entry['set_by']!r}, but the larger side state gives {largest}")


# The report

def cell_text(text):
    # A | would end the Markdown cell
    return text.replace("|", "\\|")


def shown(figure, row, digits=2):
    if figure is None:
        return cell_text(row["status"])
    text = f"{figure:.{digits}f}"
    return text if row["status"] == "ok" else f"{text} ({row['status']})"


def ratio(ours, kit):
    return "-" if ours is None else f"{ours / kit:.3f}"


def pulse_lines(cell, criterion, path, config, kit_cell, liberty_path):
    expected, tables = pulse_tables(path, config)
    lines = []
    for group, (pin, width, whens) in expected.items():
        table = TABLE_OF_WIDTH[width]
        where = f"{liberty_path}: cell {cell}"
        kit_groups = kit_pulse_groups(kit_cell, pin, where)
        for when in whens or [""]:
            levels = parse_side_state(when, f"{path}: {group}") if when else {}
            held = [kit for kit in kit_groups
                    if kit["when"] is None or holds(kit["when"], levels, f"{where}, line {kit['line']}")]
            if len(held) != 1:
                lines_of = ", ".join(str(kit["line"]) for kit in held) or "none"
                sys.exit(f"{where}: {len(held)} min_pulse_width groups on {pin} hold when {when or 'unconditioned'}"
                         f" (lines {lines_of}), but exactly one must")
            kit = held[0]
            figures = []
            for slew in SLEWS:
                row = tables[(group, when)][slew]
                kit_figure = kit_value(kit, table, slew, where)
                figures += [shown(row["figure"], row), f"{kit_figure:.2f}", ratio(row["figure"], kit_figure)]
            kit_when = cell_text(kit["when"]) if kit["when"] is not None else "none"
            lines.append(f"| {cell} | {criterion} | {width} | {cell_text(when) or 'none'} | {kit_when} | "
                         + " | ".join(figures) + " |")
        if len(whens) >= 2:
            check_unconditioned(path, group, whens, tables)
            figures = []
            for slew in SLEWS:
                row = tables[(group, None)][slew]
                kit_figure = max(kit_value(kit, table, slew, where) for kit in kit_groups)
                figure = shown(row["figure"], row)
                if row["figure"] is not None:
                    figure += f" ({cell_text(row['set_by'])})"
                figures += [figure, f"{kit_figure:.2f}", ratio(row["figure"], kit_figure)]
            lines.append(f"| {cell} | {criterion} | {width} | larger side state | larger group | "
                         + " | ".join(figures) + " |")
    return lines


def leakage_lines(cell, path, kit_cell, liberty_path):
    where = f"{liberty_path}: cell {cell}"
    kit_states, kit_figure, source = kit_leakage(kit_cell, where)
    rows = read_ledger(path, LEAKAGE_COLUMNS)
    seen = {}
    lines = []
    for row in rows:
        at = f"{path}: line {row['line']}"
        if row["group"] != "leakage" or row["table"] != "leakage_power":
            sys.exit(f"{at}: unparsed row, group {row['group']!r} and table {row['table']!r}"
                     " (expected leakage and leakage_power)")
        if not row["when"]:
            sys.exit(f"{at}: unparsed row, a leakage state without when")
        matches = [state for state in kit_states if same_function(row["when"], state[0], at)]
        if len(matches) != 1:
            sys.exit(f"{at}: {len(matches)} of the kit's leakage_power groups on VDD have the when {row['when']!r},"
                     " but exactly one must")
        kit_when, kit_state, _ = matches[0]
        if kit_when in seen:
            sys.exit(f"{at}: the kit's state {kit_when!r} is also on line {seen[kit_when]}")
        seen[kit_when] = row["line"]
        row["figure"] = outcome(row, path)
        if kit_state <= 0:
            sys.exit(f"{where}: leakage {kit_state:g} pW when {kit_when}, so no ratio")
        lines.append(f"| {cell} | {cell_text(row['when'])} | {shown(row['figure'], row)} | {kit_state:.2f} |"
                     f" {ratio(row['figure'], kit_state)} |")
    unmeasured = [state[0] for state in kit_states if state[0] not in seen]
    if unmeasured:
        sys.exit(f"{path}: no row for the kit's state {unmeasured[0]!r}, so the mean would cover other states")

    gaps = [row for row in rows if row["figure"] is None]
    if gaps:
        ours = f"none, {len(gaps)} of {len(rows)} states without value"
        mean = None
    else:
        mean = sum(row["figure"] for row in rows) / len(rows)
        ours = f"{mean:.2f}"
    if kit_figure <= 0:
        sys.exit(f"{where}: {source} is {kit_figure:g} pW, so no ratio")
    lines.append(f"| {cell} | mean; the kit's {source} | {ours} | {kit_figure:.2f} | {ratio(mean, kit_figure)} |")
    return lines


def report(args, command):
    # The Makefile exports FLOW_HOME with its default
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("FLOW_HOME is not set, so the kit's Liberty files can't be found (make sets it)")
    libraries = {}
    pulse = []
    leakage = []
    absent = []
    names = {}
    for cell in args.cell:
        config, config_path = read_cell(cell, args.cells)
        liberty_path, library, kit_cell = kit_library(cell, config, config_path, flow_home, libraries)
        names[library.args[0] if library.args else liberty_path] = True
        for criterion in args.criterion:
            path = f"{args.ledgers}/{criterion}/{cell}.pulse.csv"
            if os.path.exists(path):
                pulse += pulse_lines(cell, criterion, path, config, kit_cell, liberty_path)
            else:
                absent.append(path)
        path = f"{args.ledgers}/leakage/{cell}.csv"
        if os.path.exists(path):
            leakage += leakage_lines(cell, path, kit_cell, liberty_path)
        else:
            absent.append(path)

    out = [f"<!-- Generated by `{command}`; do not edit. `make reports/pulse_leakage.md` makes it again. -->",
           "# Pulse width and leakage against the kit",
           "",
           "We compare the clock's minimum pulse width and the cell's leakage in our ledgers with the kit's"
           " Liberty library that the `liberty` key of each cell description names"
           f" ({', '.join(f'`{name}`' for name in sorted(names))}). Every ratio is ours / kit, so a ratio above 1"
           " means that we ask for a wider pulse, or find more leakage, than the kit does.",
           "",
           "## Minimum pulse width",
           "",
           "The high pulse is the `rise_constraint` table and the low pulse the `fall_constraint` table, over the"
           " clock slew. Each side state is compared with the kit's `min_pulse_width` group whose `when` holds at"
           " the state's pin levels, and exactly one group must hold. The line of the larger side state is our"
           " unconditioned table, which names in parentheses the state that set it, against the larger of the"
           " kit's groups at the same slew. An entry without value shows its status.",
           ""]
    if pulse:
        out += ["| cell | criterion | pulse | side state | kit's when | ours at 5 ps (ps) | kit at 5 ps (ps) | ratio |"
                " ours at 320 ps (ps) | kit at 320 ps (ps) | ratio |",
                "|---|---|---|---|---|---|---|---|---|---|---|"] + pulse
    else:
        out.append("No pulse-width ledger has been written yet.")
    out += ["",
            "## Leakage",
            "",
            "Each state of the leakage ledger is compared with the kit's `leakage_power` group on VDD with the same"
            " `when`. The mean over our states is our `cell_leakage_power`. The kit's figure"
            " for the whole cell is its `cell_leakage_power`, and where the cell has none, its `leakage_power` group"
            " on VDD without `when`, as the mean line says. A state without value shows its status, and then the cell"
            " has no mean.",
            ""]
    if leakage:
        out += ["| cell | state | ours (pW) | kit (pW) | ratio |", "|---|---|---|---|---|"] + leakage
    else:
        out.append("No leakage ledger has been written yet.")
    if absent:
        out += ["", "## Ledgers not yet written", "",
                "These ledgers did not exist when the report was made, so they have no lines above:", ""]
        out += [f"- `{path}`" for path in absent]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", action="append", required=True, help="cell name, e.g. DFFHQNx1_ASAP7_75t_R")
    parser.add_argument("--criterion", action="append", required=True, help="pushout or passfail")
    parser.add_argument("--cells", default="cells", help="folder of the cell descriptions")
    parser.add_argument("--ledgers", default="ledger", help="folder of CRITERION/CELL.pulse.csv and leakage/CELL.csv")
    parser.add_argument("--out", default="reports/pulse_leakage.md")
    args = parser.parse_args()

    # The command is written on the report's first line
    for arg in sys.argv[1:]:
        if "\n" in arg or "\r" in arg or "-->" in arg or "`" in arg:
            sys.exit(f"argument {arg!r}: a line break, '`' or '-->' would break the first line")
    refuse_absolute_arguments(args, ("cells", "ledgers", "out"))
    for criterion in args.criterion:
        if criterion not in ("pushout", "passfail"):
            sys.exit(f"--criterion {criterion}: expected pushout or passfail")
    command = shlex.join(["python3", "reports/pulse_leakage.py"] + sys.argv[1:])

    text = report(args, command)
    refuse_absolute_text(args.out, text)
    temporary = f"{args.out}.tmp"
    with open(temporary, "w", encoding="utf-8", newline="") as out:
        out.write(text)
    os.replace(temporary, args.out)


if __name__ == "__main__":
    main()
