#!/usr/bin/env python3
# Stand-in for ngspice that widens every transient's maximum step tenfold, then runs ngspice on the
# rewritten deck with the same arguments
import os
import re
import sys

deck_path = sys.argv[-1]
text = open(deck_path).read()


def widen(match):
    return f"{match.group(1)}{float(match.group(2)) * 10:.6e}"


text = re.sub(r"^(tran \S+ \S+ 0 )(\S+)$", widen, text, flags=re.M)
with open(deck_path, "w") as deck:
    deck.write(text)
os.execvp("ngspice", ["ngspice"] + sys.argv[1:])
