#!/usr/bin/env python3
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]

GRID = 17                  # common modes in the model's tables
GRID_FIRST = 0.1           # V, the specification's lowest VCM
GM_DIFF = 2e-3             # V, between the gm run's +1 mV and -1 mV sweeps
FOLD_CURRENT_FREQ = 10e6   # Hz, of the fold output current's AC run
FOLD_FREQ_HIGH = 20e6      # Hz, fold node capacitance
INPUT_FREQ = 100e6         # Hz, pin to gate transfer
LOAD_POINTS = 41           # vo levels in the load table

# Path run's steps, as placed in its deck: (rising, overdrive, start of the step).
PATH_STEPS = [(True, 0.003, 560.2e-9), (False, 0.003, 680.2e-9), (True, 0.01, 800.2e-9),
              (False, 0.01, 920.2e-9), (True, 0.05, 1040.2e-9), (False, 0.05, 1160.2e-9),
              (True, 0.2, 1280.2e-9), (False, 0.2, 1400.2e-9)]
PATH_WINDOW_S = 60e-9
PATH_ENABLE_END_S = 500e-9

# First inverter fit
FIT_STEP_S = 10e-12        # the model's own integration step
FIT_LEAD_S = 2e-9          # integration starts this long before the input crossing
FIT_TAUS = [0.2e-9 * 1.25 ** k for k in range(28)]      # 0.2 to 82 ns
FIT_SPANS = [1e-3 * 1.25 ** k for k in range(26)]       # 1 mV to 0.26 V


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
def node_capacitance(z_high, f_high):
    """C of a node from its impedance (complex) at a frequency where C dominates."""
    if z_high == 0:
        raise ParamError("zero impedance")
    capacitance = (1 / z_high).imag / (2 * math.pi * f_high)
    if capacitance <= 0:
        raise ParamError(f"node C {capacitance} F")
    return capacitance


def load_table(path):
    """Current into vo against vo's level (vov) on an even grid, from the DC sweep of the probe."""
    data = measure.read_wrdata(path, ["i-sweep", "vov"])
    current, level = data["i-sweep"], data["vov"]
    if any(b <= a for a, b in zip(level, level[1:])):
        raise ParamError(f"{path}: vo does not rise with the current into it")
    if not current[0] < 0 < current[-1]:
        raise ParamError(f"{path}: the sweep does not span both signs")
    first, last = level[0], level[-1]
    step = (last - first) / (LOAD_POINTS - 1)
    points = [measure.value_at(level, current, first + k * step) for k in range(LOAD_POINTS)]
    return first, step, points


def network_tau(h, frequency):
    """Time constant of a first-order low pass from its transfer at one frequency."""
    if h.real <= 0:
        raise ParamError(f"transfer {h} has no low-pass phase")
    tau = -h.imag / h.real / (2 * math.pi * frequency)
    if tau <= 0:
        raise ParamError(f"transfer {h} leads")
    return tau


# DELAYS ON WAVEFORMS
def first_crossing(times, values, level, rising, start, stop):
    sense = 1 if rising else -1
    found = [t for t, s in measure.crossings(times, values, level) if s == sense and start <= t < stop]
    return found[0] if found else None


def edge_delay(times, reference, out, level, start, stop, rising):
    """From the reference crossing zero after start to out crossing level the same way, before stop."""
    crossing = first_crossing(times, reference, 0.0, rising, start, stop)
    if crossing is None:
        raise ParamError(f"no {'rising' if rising else 'falling'} input crossing in {start:.4g} to {stop:.4g} s")
    edge = first_crossing(times, out, level, rising, crossing, stop)
    if edge is None:
        raise ParamError(f"no output edge after the input crossing at {crossing:.4g} s")
    return edge - crossing


# FIRST INVERTER
def resample(times, values, start, stop, step):
    """values on an even grid from start to stop, linear between samples."""
    grid_times, grid_values = [], []
    k, t = 0, start
    while t <= stop:
        while k + 1 < len(times) and times[k + 1] <= t:
            k += 1
        if k + 1 < len(times) and times[k + 1] > times[k]:
            share = (t - times[k]) / (times[k + 1] - times[k])
            value = values[k] + (values[k + 1] - values[k]) * max(0.0, min(1.0, share))
        else:
            value = values[k]
        grid_times.append(t)
        grid_values.append(value)
        t += step
    return grid_times, grid_values


def inverter_crossing(vov, tau, span, rising, step=FIT_STEP_S):
    """Index at which the clamped single pole u (tau du/dt = vov - u, |u| <= span) crosses zero."""
    sense = 1 if rising else -1
    keep = math.exp(-step / tau)
    u = -sense * span
    for k, x in enumerate(vov):
        u = x + (u - x) * keep
        u = min(max(u, -span), span)
        if sense * u > 0:
            return k
    return None


def fit_inverter(edges, step=FIT_STEP_S):
    """tau, span and the fixed delay to out_hv that best place each edge's out_hv crossing.

    edges: for one direction, (rising, vov samples on the even grid, index of the out_hv crossing).
    The fixed delay takes the middle of the residuals, so the figure of merit is their spread.
    """
    def spread(tau, span):
        residuals = []
        for rising, vov, target in edges:
            k = inverter_crossing(vov, tau, span, rising, step)
            if k is None:
                return None
            residuals.append((target - k) * step)
        return max(residuals) - min(residuals), (max(residuals) + min(residuals)) / 2

    best = None
    for tau in FIT_TAUS:
        for span in FIT_SPANS:
            found = spread(tau, span)
            if found is not None and found[1] > 0 and (best is None or found[0] < best[0]):
                best = (found[0], tau, span, found[1])

    # finer grid about the best point
    if best is None:
        raise ParamError("no inverter time constant places every edge")
    for _ in range(2):
        _, tau0, span0, _ = best
        for a in range(-4, 5):
            for b in range(-4, 5):
                tau, span = tau0 * 1.05 ** a, span0 * 1.05 ** b
                found = spread(tau, span)
                if found is not None and found[1] > 0 and found[0] < best[0]:
                    best = (found[0], tau, span, found[1])
    return best[1], best[2], best[3], best[0]


def path_transient(path, vdd, vddl):
    """Output path (first inverter, to out_hv, level-down) and the enable time from the path run."""
    data = measure.read_wrdata(path, ["time", "vin", "vov", "out_hv", "v(out)", "v(en)"])
    times, vin, vov = data["time"], data["vin"], data["vov"]
    out_hv, out = data["out_hv"], data["v(out)"]

    path_params = {}
    for rising, edge in ((True, "RISE"), (False, "FALL")):
        edges, level_down = [], []
        for step_rising, _, start in PATH_STEPS:
            if step_rising != rising:
                continue
            stop = start + PATH_WINDOW_S
            crossing = first_crossing(times, vin, 0.0, rising, start - 1e-9, stop)
            if crossing is None:
                raise ParamError(f"{path}: no input crossing after {start:.4g} s")
            high = first_crossing(times, out_hv, vdd / 2, rising, crossing, stop)
            low = first_crossing(times, out, vddl / 2, rising, crossing, stop)
            if high is None or low is None or low < high:
                raise ParamError(f"{path}: no out_hv and OUT edge in order after {crossing:.4g} s")
            begin = crossing - FIT_LEAD_S
            _, samples = resample(times, vov, begin, high + 1e-9, FIT_STEP_S)
            edges.append((rising, samples, round((high - begin) / FIT_STEP_S)))
            level_down.append(low - high)
        tau, span, delay, spread = fit_inverter(edges)
        path_params.update({f"TAU_{edge}": tau, f"U_{edge}": span, f"T_HV_{edge}": delay,
                            f"T_LD_{edge}": sum(level_down) / len(level_down)})
        path_params[f"fit_spread_{edge.lower()}"] = spread

    # enable window: +20 mV until the underdrive starts
    count = sum(1 for t in times if t < PATH_ENABLE_END_S)
    en_edges = [t for t, s in measure.crossings(times[:count], data["v(en)"][:count], vddl / 2) if s > 0]
    if len(en_edges) != 1:
        raise ParamError(f"{path}: {len(en_edges)} EN rising edges before the steps, one expected")
    enable = measure.valid_time(times[:count], out[:count], en_edges[0], 0.9 * vddl, 1.1 * vddl)
    if enable >= PATH_ENABLE_END_S - en_edges[0] - 1e-9:
        raise ParamError(f"{path}: OUT never settled after EN")
    path_params["T_ENABLE"] = enable
    return path_params


# PARAMETERS
FOLD_NAMES = ["vos_v", "vov_at_offset_v", "z_high_re", "z_high_im", "h_in_re", "h_in_im"]


def extract(folder, vdd, vddl):
    """Every model parameter from the block runs' files in folder."""
    with open(os.path.join(folder, "model_gm.log")) as handle:
        gm_log = handle.read()
    with open(os.path.join(folder, "model_fold.log")) as handle:
        fold_log = handle.read()

    points, gm, tail = gm_table(os.path.join(folder, "model_gm.dat"), vdd)
    delays = fold_delay_table(gm_log, vdd)

    fold = log_figures(fold_log, FOLD_NAMES)
    load_first, load_step, load = load_table(os.path.join(folder, "model_load.dat"))
    if abs(fold["vov_at_offset_v"]) > 0.25 * min(-load_first, load_first + (LOAD_POINTS - 1) * load_step):
        raise ParamError("the offset's operating point is not near the threshold")
    capacitance = node_capacitance(complex(fold["z_high_re"], fold["z_high_im"]), FOLD_FREQ_HIGH)
    tau_in = network_tau(complex(fold["h_in_re"], fold["h_in_im"]), INPUT_FREQ)
    output = path_transient(os.path.join(folder, "model_path.dat"), vdd, vddl)

    params = {
        "VDD": vdd,
        "VDDL": vddl,
        "VCM_FIRST": points[0],
        "VCM_STEP": points[1] - points[0],
        "GM": gm,
        "ITAIL": tail,
        "T_FOLD": delays,
        "VOS": fold["vos_v"],
        "TAU_IN": tau_in,
        "C_FOLD": capacitance,
        "LOAD_FIRST": load_first,
        "LOAD_STEP": load_step,
        "LOAD_I": load,
    }
    for edge in ("RISE", "FALL"):
        for name in ("TAU", "U", "T_HV", "T_LD"):
            params[f"{name}_{edge}"] = output[f"{name}_{edge}"]
    params["T_ENABLE"] = output["T_ENABLE"]
    return params, {"fit_spread_rise": output["fit_spread_rise"], "fit_spread_fall": output["fit_spread_fall"]}


def write_include(path, params, corner):
    lines = [f"// Generated by model/params.py (make model) from the model bench's block runs at {corner}; do not edit."]
    for name, value in params.items():
        if isinstance(value, list):
            lines.append(f"`define HR_{name} '{{{', '.join(f'{v:.6g}' for v in value)}}}")
        else:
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
        params, _ = extract(folder, float(vdd), float(vddl))
    except (OSError, ValueError, ParamError, measure.MeasureError) as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    write_include(include, params, corner)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
