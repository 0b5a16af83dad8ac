#!/usr/bin/env python3
# Stand-in for ngspice in runner tests: reads a pinor table deck and prints its echo lines.
# An edge crosses its last threshold only when its stop time is at least FAKE_SETTLE_S
# seconds; delays and slews are fixed.
import os
import re
import sys

deck = open(sys.argv[-1]).read()
settle = float(os.environ.get("FAKE_SETTLE_S", "0"))
mode = os.environ.get("FAKE_MODE", "normal")
if mode == "silent":
    sys.exit(0)
if mode == "crash":
    sys.exit(3)
if mode == "crash-once":
    marker = sys.argv[-1] + ".crashed"
    if not os.path.exists(marker):
        open(marker, "w").close()
        sys.exit(3)

vdd = float(re.search(r"^vpwr vpwr 0 (\S+)", deck, re.M).group(1))
edge = re.search(r"meas tran d_first trig v\(in\) val=\S+ rise=1 targ v\(out\) val=\S+ (rise|fall)=1", deck)
negative = edge is not None and edge.group(1) == "fall"
for block in re.split(r"^\* point ", deck, flags=re.M)[1:]:
    index = int(block.split()[0].rstrip(":"))
    stops = [float(stop) for stop in re.findall(r"^tran \S+ (\S+)", block, re.M)]
    first_rail, second_rail = (0.0, vdd) if negative else (vdd, 0.0)
    end = lambda stop, rail: rail if stop >= settle else vdd / 2
    if "q_first" in block:
        print(f"pinor point={index} q_first=-9e-15 end_first={end(stops[0], first_rail)}")
        print(f"pinor point={index} q_second=9e-15 end_second={end(stops[1], second_rail)}")
    elif "d_first" in block:
        print(f"pinor point={index} d_first=2e-11 s_first=3e-11 end_first={end(stops[0], first_rail)}")
    else:
        print(f"pinor point={index} d_second=4e-11 s_second=5e-11 end_second={end(stops[0], second_rail)}")
