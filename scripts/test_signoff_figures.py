#!/usr/bin/env python3
# Sign-off figures report tests
import json
import os
import shutil
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import signoff_figures  # noqa: E402

folder = tempfile.mkdtemp(prefix="test_signoff_figures.")
passed = 0
failures = 0


def report(items):
    return {"name": "t", "verdict": "OPEN", "figures": {"kit_median_error_tt_plain_pct": 10.0},
            "inputs": {}, "checks": {"arcs": {"status": "pass", "items": items}}}


def write(data):
    handle = tempfile.NamedTemporaryFile("w", suffix=".json", dir=folder, delete=False)
    if isinstance(data, str):
        handle.write(data)
    else:
        json.dump(data, handle)
    handle.close()
    return handle.name


def check(what, ok, detail):
    global passed, failures
    if ok:
        passed += 1
        print(f"ok   {what}: {detail}")
    else:
        failures += 1
        print(f"FAIL {what}: {detail}")


def refused(what, call, errors):
    try:
        call()
    except errors as error:
        check(what, True, f"refused ({error!r})")
    else:
        check(what, False, "accepted")


def worst_of(items):
    return signoff_figures.summary(write(report(items))).worst


plain = "sky130_fd_sc_hd__a21oi_4/tt/delay/B1-Y/rise"
stated = "sky130_fd_sc_hd__a21oi_4/tt/delay/B1-Y@!A1&!A2/rise"

# Pick the worst in both orders
# The small item has 1 ps of a 2 ps floor and the large one 4 ps of 5 % of 104 ps.
small = {"name": "small", "table_ps": 10.0, "ngspice_ps": [11.0, 11.0]}
large = {"name": "large", "table_ps": 100.0, "ngspice_ps": [104.0, 90.0]}
for order in ([small, large], [large, small]):
    worst = worst_of(order)
    check(f"worst pick, order {[item['name'] for item in order]}",
          worst.name == "large" and abs(worst.ratio - 4.0 / 5.2) < 1e-9, f"{worst}")

# Judge single items with and without `when`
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
    check(what, abs(found[0] - error) < 1e-9 and found[1] == reference,
          f"error {found[0]:.4g} ps against {found[1]:g} ps, expected {error:g} against {reference:g}")

# Pick the worst with and without `when` in both orders
# Against the nearest value the item with `when` would be worst (5 of 4.5 ps against 7 of 5 ps), but
# against its slowest state the item without `when` is (9 of 5.2 ps).
slowest = {"name": plain, "table_ps": 95.0, "ngspice_ps": [90.0, 104.0]}
bounded = {"name": stated, "table_ps": 107.0, "ngspice_ps": [100.0, 100.0]}
for order in ([slowest, bounded], [bounded, slowest]):
    worst = worst_of(order)
    check(f"worst pick with and without when, order {[item['name'].split('/')[3] for item in order]}",
          worst.name == plain and abs(worst.ratio - 9.0 / 5.2) < 1e-9 and abs(worst.error - 9.0) < 1e-9, f"{worst}")

# Pick the worst on each side of the 40 ps crossover of the bound
# At 39 ps the 2 ps floor holds, at 41 ps the 5 % share (2.05 ps), so 2 ps of error is 1.0 and 0.976.
below = {"name": "below", "table_ps": 41.0, "ngspice_ps": [39.0, 39.0]}
above = {"name": "above", "table_ps": 43.0, "ngspice_ps": [41.0, 41.0]}
for order in ([below, above], [above, below]):
    worst = worst_of(order)
    check(f"worst pick across the bound's crossover, order {[item['name'] for item in order]}",
          worst.name == "below" and abs(worst.ratio - 1.0) < 1e-9, f"{worst}")

# Give each corner its own median, count and worst, in both orders
fast = {"name": "c/ff/delay/A-Y/rise", "table_ps": 10.0, "ngspice_ps": [11.5, 11.5]}
fast_small = {"name": "c/ff/delay/A-Y/fall", "table_ps": 10.0, "ngspice_ps": [10.5, 10.5]}
slow = {"name": "c/ss/delay/A-Y/rise", "table_ps": 100.0, "ngspice_ps": [103.0, 103.0]}
medians = {"kit_median_error_ff_plain_pct": 7.0, "kit_median_error_ss_plain_pct": 12.0}
for order in ([fast, fast_small, slow], [slow, fast_small, fast]):
    rows = signoff_figures.by_corner(signoff_figures.summary(write(report(order) | {"figures": medians})))
    found = [(corner, median, count, worst.name) for corner, _, median, count, worst in rows]
    check(f"corners, order {[item['name'] for item in order]}",
          found == [("ff", 7.0, 2, fast["name"]), ("ss", 12.0, 1, slow["name"])], f"{found}")
refused("a corner with arcs items and no median",
        lambda: signoff_figures.main([write(report([fast, slow]) | {"figures": {"kit_median_error_ff_plain_pct": 7.0}})]), SystemExit)
refused("a median of a corner without arcs items",
        lambda: signoff_figures.main([write(report([fast]) | {"figures": medians})]), SystemExit)
refused("an arcs item that names no corner",
        lambda: signoff_figures.main([write(report([{"name": "c", "table_ps": 1.0, "ngspice_ps": [1.0, 1.0]}]))]), SystemExit)

# Refuse garbled and missing reports
for garbled in ({"name": "t"}, report([]) | {"checks": {}}):
    refused(f"garbled report {sorted(garbled)}", lambda: signoff_figures.summary(write(garbled)), (KeyError, TypeError))
refused("an arcs item without ngspice values",
        lambda: signoff_figures.summary(write(report([{"name": plain, "table_ps": 95.0, "ngspice_ps": []}]))), ValueError)
refused("a report without arcs items", lambda: signoff_figures.main([write(report([]))]), SystemExit)
refused("a report without a kit median figure",
        lambda: signoff_figures.main([write(report([{"name": "c/tt/delay/A-Y/rise", "table_ps": 10.0, "ngspice_ps": [11.0, 11.0]}]) | {"figures": {}})]),
        SystemExit)
refused("an arcs item with an ngspice value of zero",
        lambda: signoff_figures.main([write(report([{"name": "c/tt/delay/A-Y/rise", "table_ps": 1.0, "ngspice_ps": [0.0, 0.0]}]))]),
        SystemExit)
refused("a missing report", lambda: signoff_figures.main([os.path.join(folder, "no-such-report.json")]), SystemExit)
refused("a report that is not JSON", lambda: signoff_figures.main([write("{\"name\": ")]), SystemExit)

shutil.rmtree(folder)
print(f"signoff_figures: {passed} passed, {failures} failed")
sys.exit(1 if failures else 0)
