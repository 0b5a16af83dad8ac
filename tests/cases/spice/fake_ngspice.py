#!/usr/bin/env python3
# Stand-in for ngspice in runner tests: runs the control section of a pinor cell deck line by line
# and writes the log that ngspice would, with its markers, read-back lines, transient times and
# measurements. Delays and slews are fixed. An edge crosses its last threshold only when its stop
# time is at least FAKE_SETTLE_S seconds; otherwise its measurements fail inside their window, as
# ngspice's do. An alter of a source that the deck does not hold prints ngspice's error.
#
# FAKE_MODE: normal, silent (no point prints), no-log, crash, crash-once, unbinned (ngspice's error for a device that no
# model bin holds, then exit 1), error-outside (an Error line beside valid values
# outside any point), wrong-load (every read-back load is twice the plan), wrong-side (a side input
# reads back at the other rail), wrong-fixture (a three-state output's hold switch reads back the other way),
# wrong-ramp (the driven input's ramp reads back twice as long), wrong-start (the driven input's ramp
# reads back 1 ps late), wrong-from and wrong-to (the driven input's first or last level reads back
# at the other rail), wrong-stop (every transient's last time point is half its stop time), fixed-reltol
# (an `option reltol=` line changes nothing, so every options print gives the deck's own reltol)
# FAKE_SILENT_ARC: an arc such as B->Y whose points print nothing
# FAKE_SLEW_FIRST_S: output threshold-to-threshold time of the rising-input edge (30 ps unless set)
# FAKE_CAP_END_OFFSET: volts between the capacitance point's output and its rail at the end
# FAKE_CHARGE_BY_SIDES: scale the input charge by 1 + the side inputs high (rise) or low (fall)
# FAKE_CHARGE_SIGN: -1 turns the input charge round
# FAKE_ALLOCATE_MB: megabytes to hold while the deck runs
# FAKE_TRANSIENT_S: seconds that each transient adds to the printed transient time, in place of 20 ms
# and 10 fs over the maximum step
# FAKE_STEP_SCALE: the largest step of each transient as a multiple of its maximum step (1 unless set)
# FAKE_RELTOL: the reltol that the options print (the deck's own unless set)
# FAKE_TEMP: the temperature in kelvin that the options print (the deck's last .temp line unless set)
# FAKE_VDD: volts that the supply source reads back (the deck's own unless set)
# FAKE_TIME_POINTS: the time-point count that every transient reports, "none" for no number
# FAKE_OUTPUT_LEVEL: every output's operating point in the load deck, as a share of the supply (1 unless set)
# FAKE_BEGIN_FIRST, FAKE_BEGIN_SECOND: volts of a three-state output at the edge's start, in place of its
# hold source (enable) or its driven rail (disable)
# FAKE_STUCK_DISABLE: a disabled output keeps its level, so its measurements fail and it never moves
# FAKE_DISABLE_MOVE: volts that a disabled output has moved from its starting level at the end
# FAKE_CAP_END_OFFSET also moves the end of an enabling edge's output off its driven rail
# FAKE_DRIVER_CURRENT: amperes through the Z source at the end of an output capacitance point (0 unless set)
# FAKE_Q_BEGIN: volts between a flip-flop's output and the rail it must start at, toward mid-rail, when its measured edge starts
# FAKE_Q_EARLY: a flip-flop's output crosses before its input does, so its delay reads negative
# FAKE_Q_DELAY: seconds of every flip-flop delay, in place of the fixed ones
import os
import re
import sys

args = sys.argv[1:]
log_path = args[args.index("-o") + 1]
deck_path = args[-1]
deck = open(deck_path).read()
settle = float(os.environ.get("FAKE_SETTLE_S", "0"))
mode = os.environ.get("FAKE_MODE", "normal")
silent_arc = os.environ.get("FAKE_SILENT_ARC")
slew_first = float(os.environ.get("FAKE_SLEW_FIRST_S", "3e-11"))
cap_offset = float(os.environ.get("FAKE_CAP_END_OFFSET", "0"))
charge_sign = float(os.environ.get("FAKE_CHARGE_SIGN", "1"))
by_sides = os.environ.get("FAKE_CHARGE_BY_SIDES") == "1"
transient_each = os.environ.get("FAKE_TRANSIENT_S")
step_scale = float(os.environ.get("FAKE_STEP_SCALE", "1"))
time_points = os.environ.get("FAKE_TIME_POINTS")
output_level = float(os.environ.get("FAKE_OUTPUT_LEVEL", "1"))
out = []
held_memory = bytearray(int(float(os.environ.get("FAKE_ALLOCATE_MB", "0")) * 1024 * 1024))


def finish(code=0):
    with open(log_path, "w") as log:
        log.write("\n".join(out) + "\n")
    sys.exit(code)


if mode == "crash":
    sys.exit(3)
if mode == "unbinned":
    out.append("Error on line 770 or its substitute:")
    out.append("  m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model")
    out.append("could not find a valid modelname")
    finish(1)
if mode == "no-log":
    sys.exit(0)
if mode == "crash-once":
    marker = deck_path + ".crashed"
    if not os.path.exists(marker):
        open(marker, "w").close()
        sys.exit(3)
title = deck.splitlines()[0]
out.append("Circuit: " + title)
if mode == "error-outside":
    out.append("Error: no such device or model name vin_x")

# Read the circuit's sources and loads
vdd = float(re.search(r"^vpwr vpwr 0 (\S+)", deck, re.M).group(1))
reltol = os.environ.get("FAKE_RELTOL") or re.search(r"^\.option reltol=(\S+)", deck, re.M).group(1)
next_reltol = reltol
temp_kelvin = float(os.environ.get("FAKE_TEMP") or float(re.findall(r"^\.temp (\S+)", deck, re.M)[-1]) + 273.15)
supply = float(os.environ.get("FAKE_VDD") or vdd)
sources = {name: [0.0, 0.0, 1e-12, 0.0, 2e-12, 0.0] for name in re.findall(r"^(vin_\w+) ", deck, re.M)}
sources.update({name: [0.0, 0.0, 1.0, 0.0] for name in re.findall(r"^(vhold_\w+|vzsrc_\w+|vpull_\w+) ", deck, re.M)})
loads = {name: 1e-15 for name in re.findall(r"^(cload_\w+) ", deck, re.M)}
loads.update({name: 1e12 for name in re.findall(r"^(rpull_\w+) ", deck, re.M)})
driver_current = float(os.environ.get("FAKE_DRIVER_CURRENT", "0"))
begin_override = {"first": os.environ.get("FAKE_BEGIN_FIRST"), "second": os.environ.get("FAKE_BEGIN_SECOND")}
stuck_disable = os.environ.get("FAKE_STUCK_DISABLE") == "1"
disable_move = float(os.environ["FAKE_DISABLE_MOVE"]) if "FAKE_DISABLE_MOVE" in os.environ else None
q_begin = os.environ.get("FAKE_Q_BEGIN")
q_early = os.environ.get("FAKE_Q_EARLY") == "1"
q_delay = os.environ.get("FAKE_Q_DELAY")
control = deck.split(".control", 1)[1].split(".endc", 1)[0]

variables = {}
sense = ""
stop = 0.0
maxstep = 0.0
transient_total = 0.0
quiet = False


def value_of(expression):
    expression = expression.strip()
    if " + " in expression:
        left, right = expression.split(" + ", 1)
        return value_of(left) + value_of(right)
    if " - " in expression:
        left, right = expression.split(" - ", 1)
        return value_of(left) - value_of(right)
    match = re.fullmatch(r"@(\w+)\[(\w+)\]", expression)
    if match:
        name, field = match.groups()
        if field == "pwl" and mode == "wrong-fixture" and name.startswith("vhold_"):
            held = list(sources[name])
            return [v if i % 2 == 0 else 1.0 - v for i, v in enumerate(held)]
        if field == "pwl":
            return list(sources[name])
        if field == "dc" and name == "vpwr":
            return supply
        return loads[name] * (2 if mode == "wrong-load" else 1)
    match = re.fullmatch(r"(\w+)\[(\d+)\]", expression)
    if match:
        return variables[match.group(1)][int(match.group(2))]
    if expression in variables:
        return variables[expression]
    return float(expression)


def wave_at(wave, time):
    # Level of a pwl source at a time, from its (time, value) pairs
    pairs = list(zip(wave[0::2], wave[1::2]))
    level = pairs[0][1]
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if time >= t1:
            level = v1
        elif time > t0:
            level = v0 + (v1 - v0) * (time - t0) / (t1 - t0)
            break
    return level


def emit(line):
    if not quiet:
        out.append(line)


rising_by_edge = {}
capacitance_point = False
current_title = ""
for raw in control.splitlines():
    line = raw.strip()
    comment = re.match(r"\* point \d+: ", line)
    if comment:
        current_title = line
        sense = "negative" if "negative_unate" in line else "positive"
        quiet = mode == "silent" or (bool(silent_arc) and f" {silent_arc} " in f" {line} ")
        continue
    if not line or line.startswith("*") or line.split()[0] in ("set", "save", "destroy"):
        continue
    if line.startswith("echo "):
        if line.startswith('echo "pinor-begin'):
            capacitance_point = False
        text = line[len("echo "):].strip('"')
        text = re.sub(r"\$&(\w+)", lambda m: "" if variables.get(m.group(1)) is None else f"{variables[m.group(1)]:.6e}", text)
        # The supply line follows the points and a point's options follow its measurements, so a
        # silent point silences neither
        if text.startswith("pinor-supply ") or text.startswith("pinor-options "):
            out.append(text)
        else:
            emit(text)
        continue
    match = re.fullmatch(r"alter @(\w+)\[(\w+)\] = (.*)", line)
    if match:
        name, field, value = match.groups()
        table = sources if field == "pwl" else loads
        if name not in table:
            emit(f"Error: no such device or model name {name}")
            continue
        table[name] = [float(v) for v in value.strip("[] ").split()] if field == "pwl" else float(value)
        continue
    match = re.fullmatch(r"let (points|steps|largest|stop)_(first|second) = .*", line)
    if match:
        quantity, edge = match.groups()
        count = int(stop / maxstep) + 2
        if time_points:
            count = None if time_points == "none" else float(time_points)
        read = {"points": count, "steps": None, "largest": maxstep * step_scale, "stop": stop / 2 if mode == "wrong-stop" else stop}
        variables[f"{quantity}_{edge}"] = read[quantity]
        continue
    if re.fullmatch(r"let held_output = v\(\w+\)", line):
        variables["held_output"] = output_level * vdd
        continue
    match = re.fullmatch(r"let (\w+) = (.*)", line)
    if match:
        name, expression = match.groups()
        held = value_of(expression)
        if name in ("held_side", "held_wave") and mode == "wrong-side":
            held = [vdd - v if i % 2 == 1 else v for i, v in enumerate(held)]
        if name == "held_input":
            held = list(held)
            if mode == "wrong-ramp":
                held[4] = held[2] + 2 * (held[4] - held[2])
            elif mode == "wrong-start":
                held[2] += 1e-12
                held[4] += 1e-12
            elif mode == "wrong-from":
                held[1] = vdd - held[1]
            elif mode == "wrong-to":
                held[5] = vdd - held[5]
        variables[name] = held
        continue
    if line.startswith("tran "):
        reltol = next_reltol
        fields = line.split()
        stop = float(fields[2])
        maxstep = float(fields[4])
        transient_total += float(transient_each) if transient_each else 0.02 + 1e-14 / maxstep
        continue
    # As in ngspice, a reltol set in the control section reaches the options print at the next analysis
    match = re.fullmatch(r"option reltol=(\S+)", line)
    if match:
        if mode != "fixed-reltol" and not os.environ.get("FAKE_RELTOL"):
            next_reltol = match.group(1)
        continue
    if line == "op":
        continue
    if line == "option":
        out.append("Temperatures:")
        out.append(f"temp = {temp_kelvin:.6f}")
        out.append("tnom = 300.150000")
        out.append("Tolerances (relative):")
        out.append(f"reltol      (current) = {reltol}")
        continue
    if line.startswith("rusage trantime"):
        emit(f"Transient analysis time = {transient_total:.6g}")
        continue
    match = re.match(r"meas tran (\w+)_(first|second) ", line)
    if not match:
        raise SystemExit(f"fake ngspice cannot run: {line}")
    quantity, edge = match.groups()
    stuck = stuck_disable and "disable" in current_title
    late = stop < settle or stuck
    if quantity in ("d", "s"):
        rising_by_edge[edge] = line.split()[-1].startswith("rise")
        if late:
            emit(f"Error: measure  {quantity}_{edge}  trig(TARG) : out of interval")
            variables[f"{quantity}_{edge}"] = None
            continue
        values = {("d", "first"): 2e-11, ("s", "first"): slew_first, ("d", "second"): 4e-11, ("s", "second"): 5e-11}
        variables[f"{quantity}_{edge}"] = values[(quantity, edge)]
        if quantity == "d" and q_early and "on the measured edge" in current_title:
            variables[f"{quantity}_{edge}"] = -values[(quantity, edge)]
        if quantity == "d" and q_delay is not None and "on the measured edge" in current_title:
            variables[f"{quantity}_{edge}"] = float(q_delay)
    elif quantity == "q" and "and its return edge" in current_title:
        # A flip-flop pin draws charge on its rising edge and returns it on its falling one
        capacitance_point = True
        driven = re.search(r"i\((\w+)\)", line).group(1)
        start = float(re.search(r"from=(\S+)", line).group(1))
        end = float(re.search(r"to=(\S+)", line).group(1))
        rising = wave_at(sources[driven], end) > wave_at(sources[driven], start)
        variables[f"q_{edge}"] = (-9e-15 if rising else 9e-15) * charge_sign
    elif quantity == "q":
        capacitance_point = True
        driven = re.search(r"i\((\w+)\)", line).group(1)
        levels = [held[1] for name, held in sources.items() if name != driven and name.startswith("vin_")]
        high = sum(1 for level in levels if level > vdd / 2)
        low = len(levels) - high
        scale = (1 + (high if edge == "first" else low)) if by_sides else 1
        variables[f"q_{edge}"] = (-9e-15 if edge == "first" else 9e-15) * scale * charge_sign
    elif quantity == "begin" and "on the measured edge" in current_title:
        # A flip-flop's output starts at the rail opposite its edge
        offset = float(q_begin) if q_begin is not None else 0.0
        variables[f"begin_{edge}"] = offset if " rises on " in current_title else vdd - offset
    elif quantity == "begin":
        # A held output sits at its hold source, a driven one at its rail
        hold = [name for name in sources if name.startswith("vhold_")]
        held_closed = bool(hold) and sources[hold[0]][1] > 0.5
        if begin_override[edge] is not None:
            variables[f"begin_{edge}"] = float(begin_override[edge])
        elif held_closed:
            variables[f"begin_{edge}"] = sources[hold[0].replace("vhold_", "vzsrc_")][1]
        else:
            variables[f"begin_{edge}"] = 0.0 if edge == "first" else vdd
    elif quantity == "end" and "and its return edge" in current_title:
        # The clock's capacitance point leaves the output at the data, the others cleared
        level = wave_at(sources["vin_d"], 1.0) if " pin CLK " in current_title else 0.0
        variables[f"end_{edge}"] = vdd / 2 if late else level + (cap_offset if level == 0.0 else -cap_offset)
    elif quantity == "end" and " i(" in line:
        variables[f"end_{edge}"] = driver_current
    elif quantity == "end" and stuck:
        variables[f"end_{edge}"] = variables[f"begin_{edge}"]
    elif quantity == "end" and disable_move is not None and "disable" in current_title:
        sign = 1.0 if edge == "first" else -1.0
        variables[f"end_{edge}"] = variables[f"begin_{edge}"] + sign * disable_move
    elif quantity == "end":
        hold = [name for name in sources if name.startswith("vhold_")]
        released = bool(hold) and sources[hold[0]][1] > 0.5 and sources[hold[0]][-1] < 0.5
        if capacitance_point and released:
            rail = vdd - sources[hold[0].replace("vhold_", "vzsrc_")][1]
            settled = rail + (cap_offset if rail == 0.0 else -cap_offset)
        elif capacitance_point and hold and "enable source" in current_title:
            settled = vdd / 2
        elif capacitance_point:
            rail = vdd if (edge == "first") == (sense == "positive") else 0.0
            settled = rail + (cap_offset if rail == 0.0 else -cap_offset)
        else:
            settled = vdd if rising_by_edge[edge] else 0.0
        variables[f"end_{edge}"] = vdd / 2 if late else settled

finish()
