#!/usr/bin/env python3
# Stand-in for ngspice in runner tests: reads a pinor table deck and writes the log that ngspice
# would, with its markers, read-back lines and measurements. Delays and slews are fixed. An edge
# crosses its last threshold only when its stop time is at least FAKE_SETTLE_S seconds; otherwise
# its measurements fail inside their window, as ngspice's do.
#
# FAKE_MODE: normal, silent, no-log, crash, crash-once, error-outside (an Error line beside valid values
# outside any point), wrong-load (every read-back load is twice the plan), wrong-side (a side input
# reads back at the other rail)
# FAKE_SILENT_ARC: an arc such as B->Y whose decks print nothing
# FAKE_CAP_END_OFFSET: volts between the capacitance point's output and its rail at the end
# FAKE_CHARGE_BY_SIDES: scale the input charge by 1 + the side inputs high (rise) or low (fall)
# FAKE_CHARGE_SIGN: -1 turns the input charge round
import os
import re
import sys

args = sys.argv[1:]
log_path = args[args.index("-o") + 1]
deck_path = args[-1]
deck = open(deck_path).read()
settle = float(os.environ.get("FAKE_SETTLE_S", "0"))
mode = os.environ.get("FAKE_MODE", "normal")
out = []


def finish(code=0):
    with open(log_path, "w") as log:
        log.write("\n".join(out) + "\n")
    sys.exit(code)


if mode == "crash":
    sys.exit(3)
if mode == "no-log":
    sys.exit(0)
if mode == "crash-once":
    marker = deck_path + ".crashed"
    if not os.path.exists(marker):
        open(marker, "w").close()
        sys.exit(3)
title = deck.splitlines()[0]
silent_arc = os.environ.get("FAKE_SILENT_ARC")
if mode == "silent" or (silent_arc and f" {silent_arc} " in title + " "):
    finish()

vdd = float(re.search(r"^vpwr vpwr 0 (\S+)", deck, re.M).group(1))
sides = {node: float(value) for node, value in re.findall(r"^v(side_\S+) \S+ 0 (\S+)", deck, re.M)}
negative = title.split()[-1] == "negative_unate"
cap_offset = float(os.environ.get("FAKE_CAP_END_OFFSET", "0"))
charge_sign = float(os.environ.get("FAKE_CHARGE_SIGN", "1"))
high = sum(1 for value in sides.values() if value > vdd / 2)
low = len(sides) - high
by_sides = os.environ.get("FAKE_CHARGE_BY_SIDES") == "1"

out.append("Circuit: " + title)
if mode == "error-outside":
    out.append("Error: parameter 'lod' not found,")
held = {"ramp": 0.0, "load": 0.0, "vfrom": 0.0, "vto": 0.0}
for block in re.split(r"^(?=echo \"pinor-begin )", deck, flags=re.M)[1:]:
    index = int(re.match(r'echo "pinor-begin point=(\d+)"', block).group(1))
    for name, value in re.findall(r"^alterparam (\w+)=(\S+)", block, re.M):
        held[name] = float(value)
    which = "first" if "ramp_first" in block else "second"
    load = held["load"] * (2 if mode == "wrong-load" else 1)
    readback = f"pinor point={index} ramp_{which}={held['ramp']:.5e} vfrom_{which}={held['vfrom']:.5e} vto_{which}={held['vto']:.5e} load_{which}={load:.5e}"
    if which == "first":
        for node, value in sides.items():
            if mode == "wrong-side":
                value = vdd - value
            readback += f" {node}={value:.5e}"
    out.append(f"pinor-begin point={index}")
    out.append("Reset re-loads circuit " + title)
    out.append(readback)
    stop = float(re.search(r"^tran \S+ (\S+)", block, re.M).group(1))
    rising_output = (which == "first") != negative
    rail = vdd if rising_output else 0.0
    out.append(f"pinor-measure point={index}")
    if "q_" + which in block:
        end = rail + (cap_offset if rail == 0.0 else -cap_offset) if stop >= settle else vdd / 2
        scale = (1 + (high if which == "first" else low)) if by_sides else 1
        charge = (-9e-15 if which == "first" else 9e-15) * scale * charge_sign
        out.append(f"pinor point={index} q_{which}={charge:.5e} end_{which}={end}")
        continue
    if stop >= settle:
        delay, slew = (2e-11, 3e-11) if which == "first" else (4e-11, 5e-11)
        out.append(f"pinor point={index} d_{which}={delay} s_{which}={slew} end_{which}={rail}")
    else:
        out.append(f"Error: measure  d_{which}  trig(TARG) : out of interval")
        out.append(f"Error: &d_{which}: no such variable.")
        out.append(f"pinor point={index} d_{which}= s_{which}= end_{which}={vdd / 2}")
finish()
