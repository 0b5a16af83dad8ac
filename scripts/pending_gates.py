#!/usr/bin/env python3
# Pending list gate check
import re
import sys
import unicodedata

# Accuracy gates by key
# A gate's NAME is either `*` or plain text, and its ITEM is plain text. The matching below relies on
# that, so keep to it when a gate is added.
GATE_KEYS = {
    "*:arcs": "Liberty against ngspice at and between grid points",
    "*:reference": "kit median error",
    "pinor:characterize:unseen": "interpolation at unseen points",
    "pinor:probe:reproduced": "reproduced dip entries",
    "pinor:wire:solver": "solver against ngspice",
    "pinor:wire:driver-and-wire": "driver and wire against transistor-level ngspice",
    "pinor:wire:elmore": "Elmore never below the simulated delay",
    "pinor:wire:opensta": "OpenSTA net delays against the solver",
    "pinor:paths:timed": "whole timed paths against transistor-level ngspice",
}

# Accuracy gates by a word anywhere in the key
GATE_WORDS = {
    "unseen": "a key about unseen points",
    "median": "a key about a median error",
    "reproduc": "a key about reproduced values",
}

KEY = re.compile(r"[^\s:]+:[^\s:]+(:\S+)?")
# Figures
# A figure is a number that starts a word, with an optional sign, a leading dot, an exponent and any
# letters glued on (2ms, 5fF, 3x, 6dB, 1e-3). A number that a letter, digit, underscore or dot comes
# before, or a digit or underscore after it or after its letters, is part of a name such as a21oi_4,
# x1e3 or ss_n40C_1v44. An ordinal such as 2nd counts as a figure, so spell it out in a gate row.
LETTERS = r"[^\W\d_]*"
NUMBER = r"[+-]?(?:\d{1,3}(?:,\d{3})+(?:\.\d+)?|\d+(?:\.\d+)?|\.\d+)(?:e[+-]?\d+)?"
FIGURE = re.compile(rf"(?<![\w.]){NUMBER}{LETTERS}(?!\w)", re.IGNORECASE)
NOT = re.compile(r"\bnot\b", re.IGNORECASE)
YET = re.compile(r"\byet\b", re.IGNORECASE)
TOOL = re.compile(r"\btool:", re.IGNORECASE)


def split_key(key):
    name, check, *item = key.lower().split(":", 2)
    return name, check, item[0] if item else None


def matches(pattern, text):
    # Only `*` is special, as in signoff's keys
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), text) is not None


def covers_item(item, gate_item):
    # Match the gate's item or any item below it
    below = gate_item + ":"
    if "*" not in item:
        return item == gate_item or item.startswith(below)

    # Compare only the text before the first star, because the star can take all the rest
    head = item.split("*", 1)[0]
    return head.startswith(below) or below.startswith(head)


def gates_of(key):
    name, check, item = split_key(key)
    found = []

    # Match the key field by field
    # A row without an ITEM covers every item of its check, and a CHECK of `*` covers every check,
    # as in signoff's keys.
    for gate_key, gate in GATE_KEYS.items():
        gate_name, gate_check, gate_item = split_key(gate_key)
        if not matches(check, gate_check):
            continue
        if gate_name != "*" and not matches(name, gate_name):
            continue
        if item is None or gate_item is None or covers_item(item, gate_item):
            found.append(gate)

    # Match words in the key
    found += [gate for word, gate in GATE_WORDS.items() if word in key.lower()]
    return found


def reason_fault(reason):
    # A gate row may only say that its part is not built yet. It must quote no figure and must not
    # put the gate down to signoff with "tool:".
    faults = []
    if TOOL.search(reason):
        faults.append('the reason says "tool:"')
    if not (NOT.search(reason) and YET.search(reason)):
        faults.append('the reason does not say "not" and "yet"')
    figure = FIGURE.search(reason)
    if figure:
        faults.append(f'the reason quotes a figure ("{figure.group(0)}")')
    return "; ".join(faults) or None


def read_rows(path):
    """(rows as (line number, key, reason), faults that make the file unreadable)"""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        return [], [f"{path}: cannot read the file ({error.strerror or error})"]
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        return [], [f"{path}: not UTF-8 at byte {error.start}"]

    rows, faults = [], []
    for number, line in enumerate(text.split("\n"), 1):
        line = line.removesuffix("\r")

        # Refuse hidden characters
        # A control character or byte order mark would give a key that looks right in print but
        # does not match signoff's.
        if any(char == "\ufeff" or (char != "\t" and unicodedata.category(char) == "Cc") for char in line):
            faults.append(f"{path}:{number}: the line holds a control character or byte order mark")
            continue

        # Skip comments and blank lines
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue

        # Split the row
        key, reason = (stripped.split(None, 1) + [""])[:2]
        if not KEY.fullmatch(key):
            faults.append(f"{path}:{number}: {key!r} is not a key of the form NAME:CHECK or NAME:CHECK:ITEM")
            continue
        rows.append((number, key, reason.strip()))
    return rows, faults


def judge(path):
    """(lines to print, failing rows)"""
    rows, faults = read_rows(path)
    if faults:
        return [], faults

    # Judge every row
    # Every row needs a reason, and only a gate row has its reason checked.
    lines, failures = [], []
    gate_rows = 0
    for number, key, reason in rows:
        gates = gates_of(key)
        fault = None
        if not reason:
            fault = "the row has no reason"
        elif gates:
            fault = reason_fault(reason)
        where = f"{path}:{number}: gate row {key}" if gates else f"{path}:{number}: {key}"
        if gates:
            gate_rows += 1
            lines.append(f"{where} ({'; '.join(gates)}): " + (f"FAIL, {fault}" if fault else "pass"))
        if fault:
            failures.append(f"{where}: {fault}")
    lines.append(f"{path}: {len(rows)} rows, {gate_rows} on gates, {len(failures)} failing")
    return lines, failures


def main(argv):
    if len(argv) != 1:
        print("usage: pending_gates.py PENDING_FILE", file=sys.stderr)
        return 2
    lines, failures = judge(argv[0])
    for line in lines:
        print(f"pending_gates: {line}")
    if failures:
        print("pending_gates: failing rows:")
        for failure in failures:
            print(f"  {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
