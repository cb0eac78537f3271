#!/usr/bin/env python3
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import measure  # noqa: E402

GRID = 17                  # common modes in the model's tables
GRID_FIRST = 0.1           # V, the specification's lowest VCM
GM_DIFF = 2e-3             # V, between the gm run's +1 mV and -1 mV sweeps
FOLD_CURRENT_FREQ = 10e6   # Hz, of the fold output current's AC run
FOLD_FREQ_LOW = 1e3        # Hz, fold node resistance
FOLD_FREQ_HIGH = 20e6      # Hz, fold node capacitance
INPUT_FREQ = 100e6         # Hz, pin to gate transfer

# Fold run's transient: the rising step, the falling step, and the underdrive that ends the
# enable window, as placed in its deck.
FOLD_RISE_S = 650.2e-9
FOLD_FALL_S = 1000.2e-9
FOLD_ENABLE_END_S = 500e-9


class ParamError(Exception):
    pass


# FIGURES IN LOGS
def log_figures(text, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ParamError(f"{match.group(1)}: not a number ({match.group(2)})")
            if math.isnan(value) or math.isinf(value):
                raise ParamError(f"{match.group(1)}: {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ParamError(f"not printed: {', '.join(missing)}")
    return found


def grid(vdd):
    step = (vdd - 2 * GRID_FIRST) / (GRID - 1)
    return [GRID_FIRST + k * step for k in range(GRID)]


# INPUT STAGE
def gm_table(path, vdd):
    """Summed gm and In + Ip at the grid's common modes, from the gm run's two sweeps."""
    data = measure.read_wrdata(path, ["v-sweep", "dplus", "dminus", "itail"])
    vcm = data["v-sweep"]
    gm = [(p - m) / GM_DIFF for p, m in zip(data["dplus"], data["dminus"])]
    points = grid(vdd)
    if points[0] < vcm[0] or points[-1] > vcm[-1]:
        raise ParamError(f"{path}: sweep from {vcm[0]} to {vcm[-1]} V misses the table")
    gm_points = [measure.value_at(vcm, gm, v) for v in points]
    tail_points = [measure.value_at(vcm, data["itail"], v) for v in points]
    if min(gm_points) <= 0 or min(tail_points) <= 0:
        raise ParamError(f"{path}: gm or tail current not positive")
    return points, gm_points, tail_points


def fold_delay_table(text, vdd):
    """Delay of the fold's output current at each grid point, from the phase of its transfer."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "fold":
            if len(fields) != 4:
                raise ParamError(f"garbled fold line: {line.strip()}")
            try:
                rows.append([float(f) for f in fields[1:]])
            except ValueError:
                raise ParamError(f"garbled fold line: {line.strip()}")
    points = grid(vdd)
    if len(rows) != len(points):
        raise ParamError(f"{len(rows)} fold lines, {len(points)} expected")
    delays = []
    for (vcm, real, imag), point in zip(rows, points):
        if abs(vcm - point) > 1e-3:
            raise ParamError(f"fold line at {vcm} V, {point:.4f} V expected")
        if real <= 0:
            raise ParamError(f"fold current at {vcm} V has the wrong sign")
        delay = -imag / real / (2 * math.pi * FOLD_CURRENT_FREQ)
        if delay <= 0:
            raise ParamError(f"fold current at {vcm} V leads its input")
        delays.append(delay)
    return delays


# FOLD NODE
def node_rc(z_low, z_high, f_high):
    """R and C of a node from its impedance at a low and a high frequency (complex)."""
    if z_low == 0 or z_high == 0:
        raise ParamError("zero impedance")
    resistance = 1 / (1 / z_low).real
    capacitance = (1 / z_high).imag / (2 * math.pi * f_high)
    if resistance <= 0 or capacitance <= 0:
        raise ParamError(f"node R {resistance} Ohm, C {capacitance} F")
    return resistance, capacitance


def network_tau(h, frequency):
    """Time constant of a first-order low pass from its transfer at one frequency."""
    if h.real <= 0:
        raise ParamError(f"transfer {h} has no low-pass phase")
    tau = -h.imag / h.real / (2 * math.pi * frequency)
    if tau <= 0:
        raise ParamError(f"transfer {h} leads")
    return tau


# DELAYS ON WAVEFORMS
def edge_delay(times, reference, out, level, start, stop, rising):
    """From the reference crossing zero after start to out crossing level the same way, before stop."""
    sense = 1 if rising else -1
    ref = [t for t, s in measure.crossings(times, reference, 0.0) if s == sense and start <= t < stop]
    if not ref:
        raise ParamError(f"no {'rising' if rising else 'falling'} input crossing in {start:.4g} to {stop:.4g} s")
    edges = [t for t, s in measure.crossings(times, out, level) if s == sense and ref[0] <= t < stop]
    if not edges:
        raise ParamError(f"no output edge after the input crossing at {ref[0]:.4g} s")
    return edges[0] - ref[0]


def fold_transient(path, vddl):
    """Output path delays (vo at the threshold to OUT) and the enable time from the fold run."""
    data = measure.read_wrdata(path, ["time", "vin", "vov", "v(out)", "v(en)"])
    times, out = data["time"], data["v(out)"]
    half = vddl / 2
    path_rise = edge_delay(times, data["vov"], out, half, FOLD_RISE_S, FOLD_RISE_S + 100e-9, True)
    path_fall = edge_delay(times, data["vov"], out, half, FOLD_FALL_S, FOLD_FALL_S + 100e-9, False)

    # enable window: +20 mV until the underdrive starts
    count = sum(1 for t in times if t < FOLD_ENABLE_END_S)
    en_edges = [t for t, s in measure.crossings(times[:count], data["v(en)"][:count], half) if s > 0]
    if len(en_edges) != 1:
        raise ParamError(f"{path}: {len(en_edges)} EN rising edges before the steps, one expected")
    enable = measure.valid_time(times[:count], out[:count], en_edges[0], 0.9 * vddl, 1.1 * vddl)
    if enable >= FOLD_ENABLE_END_S - en_edges[0] - 1e-9:
        raise ParamError(f"{path}: OUT never settled after EN")
    return path_rise, path_fall, enable


# PARAMETERS
FOLD_NAMES = ["swing_rise_v", "swing_fall_v", "vos_v", "vov_at_offset_v", "z_low_re", "z_low_im",
              "z_high_re", "z_high_im", "h_in_re", "h_in_im"]


def extract(folder, vdd, vddl):
    """Every model parameter from the block runs' files in folder."""
    with open(os.path.join(folder, "model_gm.log")) as handle:
        gm_log = handle.read()
    with open(os.path.join(folder, "model_fold.log")) as handle:
        fold_log = handle.read()

    points, gm, tail = gm_table(os.path.join(folder, "model_gm.dat"), vdd)
    delays = fold_delay_table(gm_log, vdd)

    fold = log_figures(fold_log, FOLD_NAMES)
    if min(fold["swing_rise_v"], fold["swing_fall_v"]) <= 0:
        raise ParamError("vo does not reach past the threshold with 100 mV in")
    if abs(fold["vov_at_offset_v"]) > 0.25 * min(fold["swing_rise_v"], fold["swing_fall_v"]):
        raise ParamError("the offset's operating point is not near the threshold")
    resistance, capacitance = node_rc(complex(fold["z_low_re"], fold["z_low_im"]),
                                      complex(fold["z_high_re"], fold["z_high_im"]), FOLD_FREQ_HIGH)
    tau_in = network_tau(complex(fold["h_in_re"], fold["h_in_im"]), INPUT_FREQ)
    path_rise, path_fall, enable = fold_transient(os.path.join(folder, "model_fold.dat"), vddl)

    params = {"VCM_FIRST": points[0], "VCM_STEP": points[1] - points[0]}
    for k in range(GRID):
        params[f"GM_{k}"] = gm[k]
    for k in range(GRID):
        params[f"ITAIL_{k}"] = tail[k]
    for k in range(GRID):
        params[f"T_FOLD_{k}"] = delays[k]
    params.update({
        "VOS": fold["vos_v"],
        "TAU_IN": tau_in,
        "R_FOLD": resistance,
        "C_FOLD": capacitance,
        "SWING_RISE": fold["swing_rise_v"],
        "SWING_FALL": fold["swing_fall_v"],
        "T_OUT_RISE": path_rise,
        "T_OUT_FALL": path_fall,
        "T_ENABLE": enable,
    })
    return params


def write_include(path, params, corner):
    lines = [f"// Generated by model/params.py (make model) from the model bench's block runs at {corner}; do not edit."]
    for name, value in params.items():
        lines.append(f"`define HR_{name} {value:.6g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 3:
        print("usage: params.py RUN_FOLDER INCLUDE", file=sys.stderr)
        return 2
    folder, include = argv[1], argv[2]
    try:
        with open(os.path.join(folder, "supplies")) as handle:
            corner, vdd, vddl = handle.read().split()
        params = extract(folder, float(vdd), float(vddl))
    except (OSError, ValueError, ParamError, measure.MeasureError) as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    write_include(include, params, corner)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
