#!/usr/bin/env python3
"""Waveform measurements that the function and enable benches hand to Python."""

import math
import os
import sys

# DECISION WINDOW
OFFSET_ALLOWANCE_V = 0.015   # three sigma of the 5 mV offset limit
DELAY_LIMIT_S = 10e-9
ENABLE_LIMIT_S = 1e-6
CMSLEW_START_S = 450e-9      # the cmslew bench's first ramp starts at 500 ns


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty file")
        missing = [name for name in columns if name not in header]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")
        index = [header.index(name) for name in columns]
        data = {name: [] for name in columns}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
            try:
                values = [float(fields[i]) for i in index]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if any(math.isnan(v) for v in values):
                raise MeasureError(f"{path}:{number}: nan")
            for name, value in zip(columns, values):
                data[name].append(value)
    if len(data[columns[0]]) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    times = data[columns[0]]
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return data


def crossings(times, values, level):
    """Times where values cross level, each with +1 for rising and -1 for falling."""
    found = []
    for i in range(1, len(times)):
        a, b = values[i - 1] - level, values[i] - level
        if a < 0 <= b or a >= 0 > b:
            if b == a:
                t = times[i]
            else:
                t = times[i - 1] + (times[i] - times[i - 1]) * (-a) / (b - a)
            found.append((t, 1 if b > a else -1))
    return found


def value_at(times, values, t):
    if t <= times[0]:
        return values[0]
    if t >= times[-1]:
        return values[-1]
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    span = times[hi] - times[lo]
    if span == 0:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - times[lo]) / span


def slope_at(times, values, t, span=5e-9):
    return (value_at(times, values, t + span) - value_at(times, values, t - span)) / (2 * span)


# ENABLE
def valid_time(times, out, t_enable, low, high):
    """Last time after t_enable that out lay outside [low, high], counted from t_enable; 0 if never.

    An output still outside its band at the end gives the whole span after t_enable.
    """
    if low >= high:
        raise MeasureError("empty band")
    if t_enable < times[0] or t_enable > times[-1]:
        raise MeasureError("enable edge outside the waveform")
    last = None
    for i, t in enumerate(times):
        if t >= t_enable and not low <= out[i] <= high:
            last = i
    if last is None:
        return 0.0
    if last == len(times) - 1:
        # never settled: the whole span after EN is a lower bound, large enough to fail
        return times[-1] - t_enable

    # the band is entered between the last outside point and the next one
    value, after = out[last], out[last + 1]
    edge = high if value > high else low
    t_leave = times[last] + (times[last + 1] - times[last]) * (edge - value) / (after - value)
    return max(0.0, t_leave - t_enable)


def enable_case(path, vddl, expect_high):
    data = read_wrdata(path, ["time", "v(en)", "v(out)"])
    times, en, out = data["time"], data["v(en)"], data["v(out)"]
    rises = [t for t, sense in crossings(times, en, vddl / 2) if sense > 0]
    if len(rises) != 1:
        raise MeasureError(f"{path}: {len(rises)} EN rising edges, one expected")
    if expect_high:
        low, high = 0.9 * vddl, 1.1 * vddl
    else:
        low, high = -0.1 * vddl, 0.1 * vddl
    return valid_time(times, out, rises[0], low, high)


def enable_edges(path, vddl, expect_high):
    """OUT edges after EN rises other than the one that takes OUT from its level at EN to its final level."""
    data = read_wrdata(path, ["time", "v(en)", "v(out)"])
    times, en, out = data["time"], data["v(en)"], data["v(out)"]
    rises = [t for t, sense in crossings(times, en, vddl / 2) if sense > 0]
    if len(rises) != 1:
        raise MeasureError(f"{path}: {len(rises)} EN rising edges, one expected")
    edges = [t for t, _ in crossings(times, out, vddl / 2) if t > rises[0]]
    start_high = value_at(times, out, rises[0]) > vddl / 2
    end_high = out[-1] > vddl / 2
    if end_high == expect_high and start_high != expect_high:
        return len(edges) - 1
    return len(edges)


# POWER-UP
def supply_up_time(times, supply, final):
    """First time the supply comes within 1 mV of its final value."""
    for t, value in zip(times, supply):
        if value >= final - 1e-3:
            return t
    raise MeasureError("supply never reaches its final value")


def powerup_edges(times, vddl, out, vddl_final):
    """OUT edges against half the present VDDL, from the time VDDL can run logic.

    OUT found high at that time counts as an edge.
    """
    live = 0.4 * vddl_final
    states = [o > v / 2 for v, o in zip(vddl, out) if v >= live]
    if not states:
        raise MeasureError("VDDL never reaches a logic level")
    return int(states[0]) + sum(1 for a, b in zip(states, states[1:]) if a != b)


def powerup_case(path, vdd_final, vddl_final, expect_high):
    data = read_wrdata(path, ["time", "v(vdd)", "v(vddl)", "v(out)"])
    times, vdd, vddl, out = data["time"], data["v(vdd)"], data["v(vddl)"], data["v(out)"]
    t_up = max(supply_up_time(times, vdd, vdd_final), supply_up_time(times, vddl, vddl_final))
    if times[-1] < t_up + ENABLE_LIMIT_S:
        raise MeasureError(f"{path}: waveform ends {times[-1] - t_up:.3g} s after the last supply is up")
    edges = powerup_edges(times, vddl, out, vddl_final)
    if not expect_high:
        return edges, 0.0
    return edges - 1, valid_time(times, out, t_up, 0.9 * vddl_final, 1.1 * vddl_final)


# RECOVERY
RECOVERY_STEP_S = 2e-9       # every recovery case moves its input at 2 ns

# The cases of each recovery deck: name, rising decision, and the plain step of the same edge.
RECOVERY_CASES = {
    "low": [("lo_rise", True, "pl_rise"), ("lo_fall", False, "pl_fall")],
    "top": [("hi_fall", False, "pl_fall"), ("hi_rise", True, "pl_rise")],
}


def recovery_vcms(vdd):
    """VCM from 0.1 V in 0.2 V steps, the last one at VDD - 0.1 V."""
    top = vdd - 0.1
    if top < 0.1:
        raise MeasureError(f"no common mode fits VDD = {vdd}")
    levels = []
    k = 0
    while 0.1 + 0.2 * k <= top - 0.01:
        levels.append(0.1 + 0.2 * k)
        k += 1
    levels.append(top)
    return levels


def decision_delay(times, vid, out, vddl, t_step, rising):
    """From vid crossing zero after t_step to OUT last crossing VDDL/2 the same way."""
    half = vddl / 2
    if t_step <= times[0] or t_step >= times[-1]:
        raise MeasureError("step outside the waveform")
    if (value_at(times, out, t_step) > half) == rising:
        raise MeasureError("OUT already on the decided side before the step")
    sense = 1 if rising else -1
    inputs = [t for t, s in crossings(times, vid, 0.0) if t > t_step and s == sense]
    if not inputs:
        raise MeasureError("the input never crosses")
    edges = [(t, s) for t, s in crossings(times, out, half) if t > t_step]
    if not edges or edges[-1][1] != sense:
        raise MeasureError("OUT does not end on the decided side")
    if edges[-1][0] <= inputs[0]:
        raise MeasureError("OUT switches before the input crosses")
    return edges[-1][0] - inputs[0]


def recovery_case(path, vddl, rising):
    data = read_wrdata(path, ["time", "v(inp)", "v(inn)", "v(out)"])
    vid = [p - n for p, n in zip(data["v(inp)"], data["v(inn)"])]
    return decision_delay(data["time"], vid, data["v(out)"], vddl, RECOVERY_STEP_S, rising)


def recovery_figures(folder, vdd, vddl, deck):
    worst = ratio = 0.0
    for k, vcm in enumerate(recovery_vcms(vdd)):
        label = f"{vcm:.1f}".replace(".", "p")
        plain = {}
        for name, rising in (("pl_rise", True), ("pl_fall", False)):
            delay = recovery_case(os.path.join(folder, f"recovery_{name}_{k}.dat"), vddl, rising) * 1e9
            print(f"{name}_{label}_ns = {delay:.4g}")
            plain[name] = delay
        for name, rising, reference in RECOVERY_CASES[deck]:
            delay = recovery_case(os.path.join(folder, f"recovery_{name}_{k}.dat"), vddl, rising) * 1e9
            print(f"{name}_{label}_ns = {delay:.4g}")
            worst = max(worst, delay)
            ratio = max(ratio, delay / plain[reference])
    print(f"overload_max_ns = {worst:.4g}")
    print(f"overload_ratio = {ratio:.4g}")


# FUNCTION
def decision_errors(times, vid, out, en, vddl):
    """Count wrong, missing and extra OUT decisions against the differential input."""
    half = vddl / 2
    en_edges = crossings(times, en, half)
    rises = [t for t, sense in en_edges if sense > 0]
    if len(rises) != 1 or [t for t, sense in en_edges if sense < 0]:
        raise MeasureError("one EN rising edge and no falling edge expected")
    t_en = rises[0]
    t_live = t_en + ENABLE_LIMIT_S
    if t_live >= times[-1]:
        raise MeasureError("waveform ends before the enable time has passed")

    wrong = missing = extra = 0
    out_edges = crossings(times, out, half)

    # EN low holds OUT low
    if any(out[i] > half for i, t in enumerate(times) if t < t_en):
        wrong += 1
    extra += sum(1 for t, _ in out_edges if t < t_en)

    # expected edges after the enable time
    expected = [(t, sense) for t, sense in crossings(times, vid, 0.0) if t > t_live]
    matched = set()
    for t_cross, sense in expected:
        slope = abs(slope_at(times, vid, t_cross))
        early = OFFSET_ALLOWANCE_V / slope if slope > 0 else math.inf
        late = early + DELAY_LIMIT_S
        hit = None
        for k, (t_out, out_sense) in enumerate(out_edges):
            if k in matched or out_sense != sense:
                continue
            if t_cross - early <= t_out <= t_cross + late:
                hit = k
                break
        if hit is None:
            missing += 1
        else:
            matched.add(hit)
    extra += sum(1 for k, (t, _) in enumerate(out_edges) if t >= t_en and k not in matched
                 and t > t_live)

    # level between decisions
    marks = [t_live] + [t for t, _ in expected] + [times[-1]]
    for a, b in zip(marks, marks[1:]):
        t = (a + b) / 2
        if b - a < 4 * DELAY_LIMIT_S:
            continue
        want_high = value_at(times, vid, t) > 0
        is_high = value_at(times, out, t) > half
        if want_high != is_high:
            wrong += 1
    return {"errors": wrong + missing + extra, "wrong": wrong, "missing": missing,
            "extra": extra, "edges_expected": len(expected),
            "edges_seen": sum(1 for t, _ in out_edges if t > t_live)}


def function_run(path, vddl):
    data = read_wrdata(path, ["time", "v(inp)", "v(inn)", "v(out)", "v(en)"])
    vid = [p - n for p, n in zip(data["v(inp)"], data["v(inn)"])]
    return decision_errors(data["time"], vid, data["v(out)"], data["v(en)"], vddl)


# COMMON-MODE SLEW
def false_edges(times, vid, out, vddl, t_start):
    """OUT edges after t_start that no sign change of vid accounts for, plus sign changes that OUT misses.

    A sign change of vid is answered by the first OUT edge of the same sense within the delay limit.
    OUT on the wrong side at t_start counts once.
    """
    half = vddl / 2
    if t_start <= times[0] or t_start >= times[-1]:
        raise MeasureError("start of the count outside the waveform")
    edges = [(t, sense) for t, sense in crossings(times, out, half) if t > t_start]
    expected = [(t, sense) for t, sense in crossings(times, vid, 0.0) if t > t_start]
    used = set()
    missing = 0
    for t_cross, sense in expected:
        hit = next((k for k, (t, s) in enumerate(edges)
                    if k not in used and s == sense and t_cross <= t <= t_cross + DELAY_LIMIT_S), None)
        if hit is None:
            missing += 1
        else:
            used.add(hit)
    wrong_start = (value_at(times, out, t_start) > half) != (value_at(times, vid, t_start) > 0)
    return len(edges) - len(used) + missing + int(wrong_start)


def cmslew_figures(folder, vddl):
    data = read_wrdata(os.path.join(folder, "cmslew.dat"), ["time", "v(sp)", "v(sn)", "v(out)"])
    vid = [p - n for p, n in zip(data["v(sp)"], data["v(sn)"])]
    print(f"cm_slew_edges = {false_edges(data['time'], vid, data['v(out)'], vddl, CMSLEW_START_S)}")


def enable_figures(folder, vddl):
    worst = 0.0
    edges = 0
    for vcm in ("lo", "mid", "hi"):
        for sign, high in (("pos", True), ("neg", False)):
            path = os.path.join(folder, f"enable_{vcm}_{sign}.dat")
            t_valid = enable_case(path, vddl, high) * 1e9
            count = enable_edges(path, vddl, high)
            print(f"t_valid_{vcm}_{sign}_ns = {t_valid:.4g}")
            print(f"enable_edges_{vcm}_{sign} = {count}")
            worst = max(worst, t_valid)
            edges += count
    print(f"t_valid_ns = {worst:.4g}")
    print(f"enable_edges = {edges}")
    print(f"out_extra_edges = {edges}")  # the datasheet's name for the same count


def slow_ramp_edges(path, vdd_final, vddl_final, falling, bottom=1.6, t_fall=3e-6):
    """OUT edges in a slow-ramp case, and how far they are from the one edge each ramp must give.

    A rising ramp must give one rising edge. A falling ramp must give the edge of the power-up
    and one falling edge, with OUT high when VDD starts to fall.
    """
    data = read_wrdata(path, ["time", "v(vdd)", "v(vddl)", "v(out)"])
    times, vdd, vddl, out = data["time"], data["v(vdd)"], data["v(vddl)"], data["v(out)"]
    edges = powerup_edges(times, vddl, out, vddl_final)
    if falling:
        if vdd[-1] > bottom + 0.01:
            raise MeasureError(f"{path}: VDD ends at {vdd[-1]:.3g} V, above {bottom} V")
        wrong_start = value_at(times, out, t_fall) < vddl_final / 2
        return edges, abs(edges - 2) + int(wrong_start)
    t_up = supply_up_time(times, vdd, vdd_final)
    if times[-1] < t_up + ENABLE_LIMIT_S:
        raise MeasureError(f"{path}: waveform ends {times[-1] - t_up:.3g} s after VDD is up")
    return edges, abs(edges - 1)


def powerup_figures(folder, vdd, vddl):
    edges_low = edges_high = 0
    worst = 0.0
    for ramp in ("1e-6", "1e-4"):
        for order, name in (("0", "vddl_first"), ("1", "vdd_first"), ("2", "together")):
            label = f"{name}_{'1us' if ramp == '1e-6' else '100us'}"
            for mv, high in (("-20", False), ("20", True)):
                path = os.path.join(folder, f"powerup_{order}_{ramp}_{mv}.dat")
                edges, t_valid = powerup_case(path, vdd, vddl, high)
                if high:
                    print(f"t_high_{label}_ns = {t_valid * 1e9:.4g}")
                    edges_high += max(edges, 0)
                    worst = max(worst, t_valid * 1e9)
                else:
                    print(f"edges_{label} = {edges}")
                    edges_low += edges
    deviation = 0
    for ramp, label in (("2e-5", "20us"), ("4e-5", "40us")):
        for slow, name in (("1", "rise"), ("-1", "fall")):
            path = os.path.join(folder, f"powerup_slow_{slow}_{ramp}.dat")
            edges, off = slow_ramp_edges(path, vdd, vddl, slow == "-1")
            print(f"slow_{name}_{label}_edges = {edges}")
            deviation += off
    print(f"powerup_slow_edges = {deviation}")
    print(f"powerup_edges = {edges_low}")
    print(f"powerup_extra_edges_high = {edges_high}")
    print(f"powerup_t_high_ns = {worst:.4g}")


def main(argv):
    benches = ("function", "enable", "powerup", "cmslew")
    recovery = len(argv) == 3 and argv[1] == "recovery" and argv[2] in RECOVERY_CASES
    if not recovery and (len(argv) != 2 or argv[1] not in benches):
        print("usage: measure.py function|enable|powerup|cmslew|recovery low|recovery top", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vddl = float(os.environ["SIGNOFF_VDDL"])
        if recovery:
            recovery_figures(folder, float(os.environ["SIGNOFF_VDD"]), vddl, argv[2])
        elif argv[1] == "function":
            for name, value in function_run(os.path.join(folder, "function.dat"), vddl).items():
                print(f"{name} = {value}")
        elif argv[1] == "enable":
            enable_figures(folder, vddl)
        elif argv[1] == "cmslew":
            cmslew_figures(folder, vddl)
        else:
            powerup_figures(folder, float(os.environ["SIGNOFF_VDD"]), vddl)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
