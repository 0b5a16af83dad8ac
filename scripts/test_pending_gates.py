#!/usr/bin/env python3
# Pending list gate check tests
import os
import shutil
import subprocess
import sys
import tempfile

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
import pending_gates  # noqa: E402

folder = tempfile.mkdtemp(prefix="test_pending_gates.")
project_list = os.path.join(here, "..", "signoff", "pending")


def write(data):
    # Write text as UTF-8 and bytes as they are
    handle = tempfile.NamedTemporaryFile("wb", suffix=".pending", dir=folder, delete=False)
    handle.write(data.encode("utf-8") if isinstance(data, str) else data)
    handle.close()
    return handle.name


HEADER = "# Open items\n\n"

# Cases as (what, file, passes)
cases = [
    # Gate rows with a figure
    ("a timed-paths row with its figure", write(HEADER + "pinor:paths:timed  12 % against 10 %\n"), False),
    ("a driver-and-wire row with its figure", write(HEADER + "pinor:wire:driver-and-wire  worst 7 %\n"), False),
    ("a driver-and-wire row with a figure and not yet", write("pinor:wire:driver-and-wire  not met yet: worst 7 %\n"), False),
    ("an arcs item between points with a figure",
     write("hd:arcs:sky130_fd_sc_hd__inv_1/tt/delay/A-Y/rise/between  not met yet, 5.3 % off\n"), False),
    ("a solver item row with a figure", write("pinor:wire:solver:pi  not met yet at 3 ps\n"), False),

    # Gate rows that say not built yet
    ("an arcs item between points, not built yet",
     write("hd:arcs:sky130_fd_sc_hd__inv_1/tt/delay/A-Y/rise/between  not characterised yet\n"), True),
    ("a solver row saying not built yet", write("pinor:wire:solver  the transient solver is not built yet\n"), True),
    ("a key that holds unseen, not yet built", write("pinor:bench:unseen-grid  not built yet\n"), True),

    # Gate rows with a wrong reason
    ("a solver row saying tool:", write("pinor:wire:solver  tool: signoff cannot simulate the nets yet, not built\n"), False),
    ("a reason that says not but not yet", write("pinor:paths:timed  not built\n"), False),
    ("a reason with notyet run together", write("pinor:paths:timed  notyet built\n"), False),

    # Rows without a reason
    ("a row without a reason", write(HEADER + "pinor:bench:runs\n"), False),
    ("a gate row without a reason", write("pinor:wire:solver   \n"), False),

    # Stars in NAME and ITEM
    ("a wildcard row that covers the solver, with a figure", write("pinor:wire:*  2 nets not built yet\n"), False),
    ("a wildcard name on timed paths, with a figure", write("*:paths:timed  12 %\n"), False),
    ("a name p*r on the Elmore gate, with a figure", write("p*r:wire:elmore  12 %\n"), False),
    ("a name hd* on the Elmore gate's key, with a figure", write("hd*:wire:elmore  12 %\n"), True),
    ("an item ti* that covers timed paths, with a figure", write("pinor:paths:ti*  12 %\n"), False),
    ("an item solver* that covers the solver, with a figure", write("pinor:wire:solver*  3 nets\n"), False),
    ("an item *:pi that covers a solver item, with a figure", write("pinor:wire:*:pi  3 nets\n"), False),
    ("an item solver-* beside the solver, with a figure", write("pinor:wire:solver-*  12 %\n"), True),
    ("an item x* beside every wire gate, with a figure", write("pinor:wire:x*  12 %\n"), True),
    ("an item solverx beside the solver, with a figure", write("pinor:wire:solverx  12 %\n"), True),

    # Stars in CHECK
    ("a row on every check of pinor, with a figure", write("pinor:*  12 %\n"), False),
    ("a row on every check of hd, not built yet", write("hd:*  not characterised yet\n"), True),

    # Digits in names and figures with units
    ("a gate row naming a cell with digits, not built yet",
     write("hd:arcs:sky130_fd_sc_hd__inv_1/tt/delay/A-Y/rise  sky130 inv_1 is not characterised yet\n"), True),
    ("a gate row with a figure run into its unit", write("pinor:paths:timed  worst 5ps, not met yet\n"), False),
    ("a gate row with a decimal figure", write("pinor:wire:solver  not built yet, 0.5 apart\n"), False),

    # Figures in other forms
    ("a gate row with a leading-dot decimal", write("pinor:paths:timed  not built yet, within .5 %\n"), False),
    ("a gate row with an exponent and a word for its unit", write("pinor:wire:solver  not built yet, 1e3 points\n"), False),
    ("a gate row with a unit glued on", write("pinor:wire:opensta  not compared yet, 2ms a net\n"), False),
    ("a gate row with a negative exponent", write("pinor:wire:solver  not built yet, reltol 1e-3\n"), False),
    ("a gate row with a capital exponent", write("pinor:wire:solver  not built yet, 2E3 steps\n"), False),
    ("a gate row with femtofarads glued on", write("pinor:wire:solver  not built yet, 5fF a node\n"), False),
    ("a gate row with nanoseconds glued on", write("pinor:paths:timed  not compared yet, 3ns a path\n"), False),
    ("a gate row with kilohms glued on", write("pinor:wire:solver  not built yet, 10kohm a net\n"), False),
    ("a gate row with a minus sign", write("pinor:wire:elmore  not computed yet, -3 ps off\n"), False),
    ("a gate row with a plus sign", write("pinor:paths:timed  not compared yet, +2 % off\n"), False),
    ("a gate row with a thousands comma", write("pinor:wire:solver  not built yet, 1,000 nets\n"), False),
    ("a gate row with a temperature glued on", write("pinor:paths:timed  not compared yet at -40C\n"), False),

    # Figures with any letters glued on
    ("a gate row with a ratio glued on", write("pinor:paths:timed  not compared yet, 3x over\n"), False),
    ("a gate row with decibels glued on", write("pinor:probe:reproduced  not reproduced yet, 6dB short\n"), False),
    ("a gate row with gigabytes glued on", write("pinor:wire:solver  not built yet, 4GB a run\n"), False),
    ("a gate row with megabytes alone", write("pinor:wire:solver  not built yet, 12MB\n"), False),
    ("a gate row with minutes glued on", write("pinor:paths:timed  not compared yet, 5min a cell\n"), False),
    ("a gate row with hours glued on", write("pinor:wire:opensta  not compared yet, 2h a run\n"), False),
    ("a gate row with an ordinal", write("pinor:wire:solver  the 2nd solver is not built yet\n"), False),

    # Figure-like parts of names
    ("a gate row naming nand2_1, not built yet",
     write("pinor:paths:timed  paths through nand2_1 are not compared yet\n"), True),
    ("a gate row naming cellx1e3, not built yet", write("pinor:wire:solver  the net of cellx1e3 is not solved yet\n"), True),
    ("a gate row naming the ss_n40C_1v44 corner, not built yet",
     write("pinor:paths:timed  paths at ss_n40C_1v44 are not compared yet\n"), True),
    ("a gate row naming a21oi_4, not built yet", write("pinor:paths:timed  paths through a21oi_4 are not compared yet\n"), True),
    ("a gate row naming x1e3, not built yet", write("pinor:wire:solver  the net of x1e3 is not solved yet\n"), True),
    ("a gate row naming a cell v1.5 with a dot, not built yet",
     write("pinor:wire:solver  the solver of v1.5 is not built yet\n"), True),

    # Keys that name a gate by a word
    ("a key that holds median, with a figure", write("hdll:goals:kit_median_error  16.5 %\n"), False),
    ("a key that holds reproduc, with a figure", write("pinor:bench:reproducible  within 1 %\n"), False),

    # Rows off the gates
    ("a presence row of a cell left out with its error",
     write("hd:liberty:sky130_fd_sc_hd__a21oi_4/tt/present  left out: unseen-point error 6.2 % (3.1 ps) on B1->Y\n"), True),
    ("an other row with a figure", write("pinor:wire:two-pole  12 % against 10 %\n"), True),
    ("a row on every check of omitted, which covers its arcs", write("omitted:*  an arc left out of a written library, with its measured error\n"), False),

    # Files without rows
    ("an empty file", write(""), True),
    ("a file of comments and blank lines", write(HEADER + "   \n# nothing open\n"), True),

    # Files that can't be read or parsed
    ("a missing file", os.path.join(folder, "no-such-pending"), False),
    ("a folder given as the file", folder, False),
    ("an unreadable (not UTF-8) file", write(b"pinor:wire:solver  not built \xff\xfe yet\n"), False),
    ("a garbled file with no rows", write("this is not a pending list\n"), False),
    ("a file with a NUL byte", write(b"# open items\n\x00\x00\n"), False),
    ("a key with an empty check", write("pinor:  not built yet\n"), False),

    # Project list
    ("the project's own signoff/pending", project_list, True),
]

passed = 0
failures = 0

# Judge each file
for what, path, passes in cases:
    lines, failing = pending_gates.judge(path)
    if (not failing) == passes:
        passed += 1
        print(f"ok   {what}: {'passes' if passes else 'fails'}" + (f" ({failing[0]})" if failing else ""))
    else:
        failures += 1
        print(f"FAIL {what}: expected it to {'pass' if passes else 'fail'}, got {failing or 'no failures'}")
        for line in lines:
            print(f"     {line}")

# Run the command
# It must exit 0 on a good file, 1 naming every failing row and no other, and 2 without a file.
two_bad = write("pinor:paths:timed  12 % against 10 %\npinor:wire:solver\npinor:wire:elmore  not computed yet\n")
for what, argv, code, named in (
        ("the command on the project's list", [project_list], 0, []),
        ("the command on two failing rows", [two_bad], 1, ["pinor:paths:timed", "pinor:wire:solver"]),
        ("the command without a file", [], 2, [])):
    run = subprocess.run([sys.executable, os.path.join(here, "pending_gates.py"), *argv], capture_output=True, text=True)
    failing = run.stdout.split("failing rows:")[-1] if "failing rows:" in run.stdout else ""
    if run.returncode == code and all(key in failing for key in named) and "pinor:wire:elmore" not in failing:
        passed += 1
        print(f"ok   {what}: exit {run.returncode}" + (f", names {', '.join(named)}" if named else ""))
    else:
        failures += 1
        print(f"FAIL {what}: exit {run.returncode}, expected {code} naming {named}\n{run.stdout}{run.stderr}")

shutil.rmtree(folder)
print(f"pending_gates: {passed} passed, {failures} failed")
sys.exit(1 if failures else 0)
