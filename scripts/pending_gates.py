#!/usr/bin/env python3
"""Judge signoff/pending: a row on an accuracy gate may only say that its part is not built yet.

Usage: pending_gates.py PENDING_FILE

The file holds one row a line, `KEY  REASON`; blank lines and lines starting with `#` are comments.
The key is NAME:CHECK or NAME:CHECK:ITEM, and NAME or ITEM may hold `*` (CHECK is taken as written).

A row is a gate row when its key names one of GATES below, or could cover one through a `*`. A gate
row passes only when its reason holds the words "not" and "yet", no digit at all, and no "tool:":
an accuracy gate never stands on the list with a measured figure or as signoff's fault. Any other
row passes with any reason. Every row needs a reason. A missing, unreadable (not UTF-8) or garbled
file (a line that is neither a comment nor a row) fails; a file with no rows passes.

Prints each gate row with its verdict, and exits 1 naming every failing row (2 for a wrong call).
"""
import re
import sys
import unicodedata

# The gates, one row each: how the key is matched, the key, and the gate it stands for.
#   "key":  NAME:CHECK[:ITEM], field by field; `*` in NAME is any name, and the key also covers
#           itself with any `:ITEM` suffix.
#   "text": the key's text holds this, in any case.
GATES = (
    ("key", "*:arcs", "Liberty against ngspice at and between grid points"),
    ("key", "*:reference", "kit median error"),
    ("key", "pinor:characterize:unseen", "interpolation at unseen points"),
    ("key", "pinor:probe:reproduced", "reproduced dip entries"),
    ("key", "pinor:wire:solver", "solver against ngspice"),
    ("key", "pinor:wire:driver-and-wire", "driver and wire against transistor-level ngspice"),
    ("key", "pinor:wire:elmore", "Elmore never below the simulated delay"),
    ("key", "pinor:wire:opensta", "OpenSTA net delays against the solver"),
    ("key", "pinor:paths:timed", "whole timed paths against transistor-level ngspice"),
    ("text", "unseen", "a key about unseen points"),
    ("text", "median", "a key about a median error"),
    ("text", "reproduc", "a key about reproduced values"),
)

KEY = re.compile(r"[^\s:]+:[^\s:]+(:\S+)?")
DIGIT = re.compile(r"\d")
NOT = re.compile(r"\bnot\b", re.IGNORECASE)
YET = re.compile(r"\byet\b", re.IGNORECASE)
TOOL = re.compile(r"\btool:", re.IGNORECASE)


def globs_meet(first, second):
    """Whether some text matches both patterns, where `*` is any text (possibly empty) in either."""
    seen, todo = set(), [(0, 0)]
    while todo:
        i, j = todo.pop()
        if (i, j) in seen:
            continue
        seen.add((i, j))
        if i == len(first) and j == len(second):
            return True
        a = first[i] if i < len(first) else None
        b = second[j] if j < len(second) else None
        if a == "*":
            todo.append((i + 1, j))          # the star takes nothing more
            if b is not None and b != "*":
                todo.append((i, j + 1))      # the star takes b's character
        if b == "*":
            todo.append((i, j + 1))
            if a is not None and a != "*":
                todo.append((i + 1, j))
        if a is not None and b is not None and a != "*" and b != "*" and a == b:
            todo.append((i + 1, j + 1))
    return False


def split_key(key):
    """(NAME, CHECK, ITEM or None), all lower case."""
    name, check, *rest = key.lower().split(":", 2)
    return name, check, rest[0] if rest else None


def gates_of(key):
    """The gates that a pending key names or covers."""
    name, check, item = split_key(key)
    found = []
    for how, gate_key, gate in GATES:
        if how == "text":
            if gate_key in key.lower():
                found.append(gate)
            continue
        gate_name, gate_check, gate_item = split_key(gate_key)
        if check != gate_check or not globs_meet(name, gate_name):
            continue
        if item is None or gate_item is None:
            # A row on NAME:CHECK covers every item of the check; a gate without an item covers them all.
            found.append(gate)
        elif globs_meet(item, gate_item) or globs_meet(item, gate_item + ":*"):
            found.append(gate)
    return found


def reason_fault(reason):
    """Why a gate row's reason fails, or None."""
    faults = []
    if TOOL.search(reason):
        faults.append('it says "tool:", and an accuracy gate never stands on the list')
    if not (NOT.search(reason) and YET.search(reason)):
        faults.append('it does not say "not ... yet"')
    if DIGIT.search(reason):
        faults.append("it holds a digit, so it quotes a figure")
    return "; ".join(faults) or None


def read_rows(path):
    """[(line number, key, reason)] of the file. Raises ValueError naming what is wrong with it."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read it: {error.strerror or error}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ValueError(f"not UTF-8 (byte {error.start})") from None
    rows, garbled = [], []
    for number, line in enumerate(text.split("\n"), 1):
        line = line.removesuffix("\r")
        if any(char != "\t" and unicodedata.category(char) == "Cc" or char == "\ufeff" for char in line):
            garbled.append(f"line {number}: a control character or byte order mark")
            continue
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key, reason = (stripped.split(None, 1) + [""])[:2]
        if not KEY.fullmatch(key):
            garbled.append(f"line {number}: {key!r} is not a key NAME:CHECK or NAME:CHECK:ITEM")
            continue
        rows.append((number, key, reason.strip()))
    if garbled:
        raise ValueError("garbled: " + "; ".join(garbled))
    return rows


def judge(path):
    """(lines printed, failing rows). A file that can't be read is one failing row."""
    lines, failures = [], []
    try:
        rows = read_rows(path)
    except ValueError as error:
        failures.append(f"{path}: {error}")
        return lines, failures
    gate_rows = 0
    for number, key, reason in rows:
        gates = gates_of(key)
        fault = "it has no reason" if not reason else reason_fault(reason) if gates else None
        if gates:
            gate_rows += 1
            verdict = f"FAIL: {fault}" if fault else "pass"
            lines.append(f"gate row {path}:{number}: {key} ({'; '.join(gates)}): {verdict}")
        if fault:
            failures.append(f"{path}:{number}: {key}" + f"  {reason}" * bool(reason) + f": {fault}")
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
