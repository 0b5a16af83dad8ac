#!/usr/bin/env python3
"""Tests of the sign-off figures summary: errors with and without `when`, the worst pick in both orders, garbled reports."""
import json
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import signoff_figures  # noqa: E402


def report(items):
    return {"name": "t", "verdict": "OPEN", "figures": {"kit_median_error_tt_plain_pct": 10.0},
            "inputs": {}, "checks": {"arcs": {"status": "pass", "items": items}}}


def write(data):
    handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
    json.dump(data, handle)
    handle.close()
    return handle.name


small = {"name": "small", "table_ps": 10.0, "ngspice_ps": [11.0, 11.0]}   # 1 ps of a 2 ps bound
large = {"name": "large", "table_ps": 100.0, "ngspice_ps": [104.0, 90.0]}  # 4 ps of 5 % of 104 ps
failures = 0
passed = 0
for order in ([small, large], [large, small]):
    worst = signoff_figures.summary(write(report(order)))[2]
    if worst[3] == "large" and abs(worst[0] - 4.0 / 5.2) < 1e-9:
        passed += 1
        print(f"ok   worst pick, order {[item['name'] for item in order]}: {worst[3]}")
    else:
        failures += 1
        print(f"FAIL worst pick wrong for order {[item['name'] for item in order]}: {worst}")

# An arc without `when` is judged against its slowest state (the largest value), one with `when` as signoff does
plain = "sky130_fd_sc_hd__a21oi_4/tt/delay/B1-Y/rise"
stated = "sky130_fd_sc_hd__a21oi_4/tt/delay/B1-Y@!A1&!A2/rise"
for what, item, error, reference in (
        ("95 ps against [90, 104] without when", {"name": plain, "table_ps": 95.0, "ngspice_ps": [90.0, 104.0]}, 9.0, 104.0),
        ("95 ps against [104, 90] without when", {"name": plain, "table_ps": 95.0, "ngspice_ps": [104.0, 90.0]}, 9.0, 104.0),
        ("106 ps against [90, 104] without when", {"name": plain + "/between", "table_ps": 106.0, "ngspice_ps": [90.0, 104.0]}, 2.0, 104.0),
        ("95 ps against [90, 104] with when", {"name": stated, "table_ps": 95.0, "ngspice_ps": [90.0, 104.0]}, 0.0, 90.0),
        ("85 ps against [90, 104] with when", {"name": stated, "table_ps": 85.0, "ngspice_ps": [90.0, 104.0]}, 5.0, 90.0),
        ("107 ps against [100, 100] with when", {"name": stated + "/between", "table_ps": 107.0, "ngspice_ps": [100.0, 100.0]}, 7.0, 100.0),
        ("96.35 ps against [62.47, 96.33] without when (hd a21oi_4 B1 rise)",
         {"name": plain, "table_ps": 96.35, "ngspice_ps": [62.47, 96.33]}, 0.02, 96.33)):
    found = signoff_figures.judged(item)
    if abs(found[0] - error) < 1e-9 and found[1] == reference:
        passed += 1
        print(f"ok   {what}: error {found[0]:.4g} ps against {found[1]:g} ps")
    else:
        failures += 1
        print(f"FAIL {what}: got error {found[0]} ps against {found[1]} ps, expected {error} against {reference}")

# The worst pick in both orders where the rule matters: by the nearest value the with-when item would be worst
# (5 of 4.5 ps against 7 of 5 ps), by the slowest state the item without when is (9 of 5.2 ps)
slowest = {"name": plain, "table_ps": 95.0, "ngspice_ps": [90.0, 104.0]}
bounded = {"name": stated, "table_ps": 107.0, "ngspice_ps": [100.0, 100.0]}
for order in ([slowest, bounded], [bounded, slowest]):
    worst = signoff_figures.summary(write(report(order)))[2]
    if worst[3] == plain and abs(worst[0] - 9.0 / 5.2) < 1e-9 and abs(worst[2] - 9.0) < 1e-9:
        passed += 1
        print(f"ok   worst pick with and without when, order {[item['name'].split('/')[3] for item in order]}: {worst[3]}")
    else:
        failures += 1
        print(f"FAIL worst pick with and without when, order {[item['name'].split('/')[3] for item in order]}: {worst}")

for garbled in ({"name": "t"}, report([]) | {"checks": {}}):
    try:
        signoff_figures.summary(write(garbled))
        failures += 1
        print(f"FAIL garbled report was accepted: {garbled}")
    except (KeyError, TypeError):
        passed += 1
        print(f"ok   garbled report refused: {sorted(garbled)}")

try:
    signoff_figures.main([write(report([]))])
    failures += 1
    print("FAIL a report without arcs items was accepted")
except SystemExit:
    passed += 1
    print("ok   a report without arcs items refused")

print(f"signoff_figures: {passed} passed, {failures} failed")
sys.exit(1 if failures else 0)
