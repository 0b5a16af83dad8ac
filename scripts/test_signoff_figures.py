#!/usr/bin/env python3
"""Tests of the sign-off figures summary: the worst pick in both orders and garbled reports."""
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
    else:
        failures += 1
        print(f"worst pick wrong for order {[item['name'] for item in order]}: {worst}")

for garbled in ({"name": "t"}, report([]) | {"checks": {}}):
    try:
        signoff_figures.summary(write(garbled))
        failures += 1
        print(f"garbled report was accepted: {garbled}")
    except (KeyError, TypeError):
        passed += 1

try:
    signoff_figures.main([write(report([]))])
    failures += 1
    print("a report without arcs items was accepted")
except SystemExit:
    passed += 1

print(f"signoff_figures: {passed} passed, {failures} failed")
sys.exit(1 if failures else 0)
