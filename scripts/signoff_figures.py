#!/usr/bin/env python3
# Sign-off figures report
import json
import subprocess
import sys
from collections import namedtuple

# Arcs bound, whichever is larger
BOUND_SHARE = 0.05
BOUND_FLOOR_PS = 2.0

Worst = namedtuple("Worst", "ratio share error name")
Summary = namedtuple("Summary", "report arcs worst medians statuses")


def first_line(path):
    with open(path) as handle:
        return handle.readline().strip()


def has_when(name):
    # Signoff names an arc with `when` IN-OUT@WHEN (B1-Y@!A1&!A2) in the fourth field
    parts = name.split("/")
    return len(parts) > 3 and "@" in parts[3]


def judged(item):
    """(error in ps, ngspice value it is taken against) of an arcs item"""
    table, values = item["table_ps"], item["ngspice_ps"]
    if not values:
        raise ValueError(f"arcs item {item['name']} has no ngspice values")
    low, high = min(values), max(values)

    # Judge an arc without `when` against its slowest side state
    if not has_when(item["name"]) or table >= high:
        return abs(table - high), high

    # Judge an arc with `when` by how far it lies outside its values
    if table <= low:
        return low - table, low
    return 0.0, min((low, high), key=lambda value: abs(value - table))


def measure(item):
    error, reference = judged(item)
    if not reference > 0.0:
        raise ValueError(f"arcs item {item['name']} has an ngspice value of {reference} ps")
    share = 100.0 * error / reference
    ratio = error / max(BOUND_SHARE * abs(reference), BOUND_FLOOR_PS)
    return Worst(ratio, share, error, item["name"])


def summary(path):
    with open(path) as handle:
        report = json.load(handle)
    checks = report["checks"]
    arcs = [item for item in checks["arcs"]["items"] if "table_ps" in item]

    # Pick the largest share of the bound, the first of equals
    worst = max(map(measure, arcs), key=lambda figures: figures.ratio, default=None)

    medians = {key: value for key, value in report["figures"].items() if key.startswith("kit_median_error")}
    statuses = {name: check["status"] for name, check in checks.items()}
    return Summary(report, arcs, worst, medians, statuses)


def corner_of(name):
    # Signoff names an arcs item CELL/CORNER/...
    parts = name.split("/")
    if len(parts) < 3 or not parts[1]:
        raise ValueError(f"arcs item {name} names no corner")
    return parts[1]


def by_corner(found):
    """Rows of (corner, median key, median, arcs items, worst) for each corner of a summary"""
    corners = {}
    for item in found.arcs:
        corners.setdefault(corner_of(item["name"]), []).append(item)
    rows = []
    for corner in sorted(corners):
        keys = [key for key in found.medians if key.startswith(f"kit_median_error_{corner}_")]
        if len(keys) != 1:
            raise ValueError(f"corner {corner} has {len(keys)} kit median error figures")
        worst = max(map(measure, corners[corner]), key=lambda figures: figures.ratio)
        rows.append((corner, keys[0], found.medians[keys[0]], len(corners[corner]), worst))
    judged_corners = {row[0] for row in rows}
    for key in found.medians:
        corner = key.removeprefix("kit_median_error_").split("_")[0]
        if corner not in judged_corners:
            raise ValueError(f"kit median figure {key} has no arcs items at its corner")
    return rows


def read(path):
    try:
        found = summary(path)
    except OSError as error:
        raise SystemExit(f"{path}: cannot read the report ({error.strerror or error})")
    except json.JSONDecodeError as error:
        raise SystemExit(f"{path}: the report is not JSON ({error})")
    except KeyError as error:
        raise SystemExit(f"{path}: the report has no {error}")
    except TypeError as error:
        raise SystemExit(f"{path}: the report is garbled ({error})")
    except ValueError as error:
        raise SystemExit(f"{path}: {error}")
    if found.worst is None:
        raise SystemExit(f"{path}: no arcs items with table values")
    if not found.medians:
        raise SystemExit(f"{path}: the report has no kit median error figure")
    try:
        by_corner(found)
    except ValueError as error:
        raise SystemExit(f"{path}: {error}")
    return found


def tree_version():
    # Name the commit of the tree that signoff ran in, and whether its tracked files held changes
    def git(*args):
        try:
            done = subprocess.run(["git", *args], capture_output=True, text=True, check=True)
        except (OSError, subprocess.CalledProcessError):
            return None
        return done.stdout.strip()
    commit, changes = git("rev-parse", "--short=12", "HEAD"), git("status", "--porcelain", "--untracked-files=no")
    if commit is None or changes is None:
        return "a tree outside git"
    return f"commit {commit}" + (" with uncommitted changes" if changes else "")


def main(paths):
    summaries = [read(path) for path in paths]

    # Print the method
    print("# Sign-off figures")
    print()
    versions = ", ".join(sorted({str(found.report.get("version", "of unknown version")) for found in summaries}))
    print("Generated by `scripts/signoff_figures.py` from the report.json that `signoff run` wrote for each")
    print(f"configuration (signoff {versions}, in a tree at {tree_version()}). The arcs error of an arc without `when` is its table value against the slowest side")
    print("state's ngspice value, the largest of the item. The error of an arc with `when`, which Pinor writes")
    print("for one side state, is how far the table value lies outside the item's lowest to highest ngspice")
    print(f"value. The worst item is the one with the largest share of its bound ({100 * BOUND_SHARE:g} % or"
          f" {BOUND_FLOOR_PS:g} ps, whichever is larger) at that value.")
    print()

    # Print the figures
    print("| configuration | verdict | kit median error (%) | arcs items | worst arcs share of bound"
          " | worst arcs error (%) | worst arcs error (ps) | worst arcs item |")
    print("|---|---|---|---|---|---|---|---|")
    for found in summaries:
        report, worst = found.report, found.worst
        median = ", ".join(f"{key.replace('kit_median_error_', '').replace('_pct', '')} {value:.1f}"
                           for key, value in found.medians.items())
        print(f"| {report['name']} | {report['verdict']} | {median} | {len(found.arcs)} | {worst.ratio:.2f}"
              f" | {worst.share:.2f} | {worst.error:.2f} | {worst.name} |")
    print()

    # Print the figures of each corner
    print("| configuration | corner | kit median error (%) | arcs items | worst arcs share of bound"
          " | worst arcs error (%) | worst arcs error (ps) | worst arcs item |")
    print("|---|---|---|---|---|---|---|---|")
    for found in summaries:
        for corner, key, median, count, worst in by_corner(found):
            print(f"| {found.report['name']} | {corner} | {median:.1f} | {count} | {worst.ratio:.2f}"
                  f" | {worst.share:.2f} | {worst.error:.2f} | {worst.name} |")
    print()

    # Print the inputs
    print("| configuration | input | its first line |")
    print("|---|---|---|")
    for found in summaries:
        for name in sorted(found.report["inputs"]):
            print(f"| {found.report['name']} | {name} | {first_line(name)} |")
    print()

    # Print the check statuses
    names = sorted(summaries[0].statuses)
    print("| configuration | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for found in summaries:
        print(f"| {found.report['name']} | " + " | ".join(found.statuses[name] for name in names) + " |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: signoff_figures.py REPORT.json ...")
    main(sys.argv[1:])
