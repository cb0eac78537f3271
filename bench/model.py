#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402
import params  # noqa: E402

# Steps of the transistor deck, as placed in it: (name, rising, start, window). The ramps cross
# zero 100 ns after they start.
TRAN_STEPS = [
    ("lo", True, 650.2e-9, 100e-9), ("lo", False, 850.2e-9, 100e-9),
    ("mid", True, 1100.2e-9, 100e-9), ("mid", False, 1300.2e-9, 100e-9),
    ("hi", True, 1550.2e-9, 100e-9), ("hi", False, 1750.2e-9, 100e-9),
    ("5mv", True, 2000.2e-9, 80e-9), ("5mv", False, 2160.2e-9, 80e-9),
    ("100mv", True, 2320.2e-9, 80e-9), ("100mv", False, 2400.2e-9, 80e-9),
    ("ramp", True, 2480e-9, 200e-9), ("ramp", False, 2720e-9, 200e-9),
]
COMMON_MODES = ["lo", "mid", "hi"]
CASES = {"5mv": "err_5mv_pct", "mid": "err_pct", "100mv": "err_100mv_pct", "ramp": "err_ramp_pct"}

# Replay of the pins into the model: a sample is kept when an input moves by this much or when
# this long has passed, so the file stays small and the ramps stay smooth.
REPLAY_STEP_V = 20e-6
REPLAY_GAP_S = 1e-9


class BenchError(Exception):
    pass


# SPICE RUNS
def run_deck(name, folder, header, netlist):
    """Runs bench/NAME.spice under the corner's header and netlist; returns its log."""
    with open(os.path.join(ROOT, "bench", f"{name}.spice")) as handle:
        title, body = handle.read().split("\n", 1)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n")
        handle.write(f".include {os.path.join(ROOT, 'spice', 'homrail.spice')}\n{body}")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.match(r"^\s*Error", line)]
    # An operating point that converged only as a transient leaves latches undecided.
    errors += [line for line in text.splitlines() if re.search(r"transient op", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({errors[0].strip() if errors else result.returncode}); see {log}")
    return text


# DELAYS
def read_tran(path):
    return measure.read_wrdata(path, ["time", "vin", "v(out)", "v(vdd)", "v(vddl)", "v(en)", "v(inp)", "v(inn)"])


def input_crossings(data):
    """Time at which the pins' difference crosses zero for each step."""
    found = {}
    for name, rising, start, window in TRAN_STEPS:
        crossing = params.first_crossing(data["time"], data["vin"], 0.0, rising, start - 1e-9, start + window)
        if crossing is None:
            raise BenchError(f"no input crossing for the {name} step at {start * 1e9:.1f} ns")
        found[(name, rising)] = (crossing, start + window)
    return found


def transistor_delays(data, crossings):
    """Delay of each step, from the pins' crossing to OUT at VDDL/2."""
    times = data["time"]
    half = measure.value_at(times, data["v(vddl)"], TRAN_STEPS[0][2]) / 2
    delays = {}
    for key, (crossing, stop) in crossings.items():
        edge = params.first_crossing(times, data["v(out)"], half, key[1], crossing, stop)
        if edge is None:
            raise BenchError(f"no transistor OUT edge after the {key[0]} step at {crossing * 1e9:.1f} ns")
        delays[key] = edge - crossing
    return delays


def replay_lines(data):
    """The pins, supplies and EN of the transistor run as lines for the model's testbench."""
    lines, last = [], None
    for k, t in enumerate(data["time"]):
        en = 1 if data["v(en)"][k] > data["v(vddl)"][k] / 2 and data["v(vddl)"][k] > 0.5 else 0
        row = (t, data["v(vdd)"][k], data["v(vddl)"][k], en, data["v(inp)"][k], data["v(inn)"][k])
        if last is not None and k + 1 < len(data["time"]) and en == last[3] \
                and t - last[0] < REPLAY_GAP_S \
                and max(abs(row[i] - last[i]) for i in (1, 2, 4, 5)) < REPLAY_STEP_V:
            continue
        lines.append(f"{t * 1e9:.4f} {row[1]:.6f} {row[2]:.6f} {en} {row[4]:.7f} {row[5]:.7f}")
        last = row
    return lines


def model_edges(text):
    """OUT edges printed by the model's testbench, as (time, level)."""
    edges, ended = [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "error:":
            raise BenchError(f"model testbench: {line.strip()}")
        try:
            if fields[0] == "edge" and len(fields) == 3:
                if fields[2] not in ("0", "1"):
                    raise BenchError(f"model OUT unknown at {fields[1]} ns")
                edges.append((float(fields[1]) * 1e-9, int(fields[2])))
            elif fields[0] == "end" and len(fields) == 2:
                float(fields[1])
                ended = True
            elif fields[0] in ("edge", "end"):
                raise ValueError
        except ValueError:
            raise BenchError(f"garbled model line: {line.strip()}")
    if not ended:
        raise BenchError("the model's testbench did not reach its end")
    return edges


def model_delays(edges, crossings):
    """Delay of each step, from the pins' crossing to the model's OUT edge of the right level."""
    delays = {}
    for key, (crossing, stop) in crossings.items():
        hits = [t for t, level in edges if level == (1 if key[1] else 0) and crossing <= t < stop]
        if not hits:
            raise BenchError(f"no model OUT edge after the {key[0]} step at {crossing * 1e9:.1f} ns")
        delays[key] = hits[0] - crossing
    return delays


def worst(delays, name):
    return max(delays[(name, True)], delays[(name, False)])


def error_pct(model, transistors):
    if transistors <= 0:
        raise BenchError("transistor delay not positive")
    return (model - transistors) / transistors * 100


def ratio(delays):
    """Largest over smallest delay across the common modes for each edge; the worse edge."""
    ratios = []
    for rising in (True, False):
        values = [delays[(name, rising)] for name in COMMON_MODES]
        ratios.append(max(values) / min(values))
    return max(ratios)


# MODEL RUN
def run_model(folder, param_values, corner, lines):
    """Writes the parameters beside a copy of the model and replays the pins into it in Icarus."""
    model_dir = os.path.join(folder, "model")
    os.makedirs(model_dir, exist_ok=True)
    shutil.copy(os.path.join(ROOT, "model", "homrail.sv"), model_dir)
    include = f"homrail_{corner}.svh"
    params.write_include(os.path.join(model_dir, include), param_values, corner)
    pins = os.path.join(folder, "model_pins.txt")
    with open(pins, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    binary = os.path.join(folder, "model_tb.vvp")
    compile_log = os.path.join(folder, "model_compile.log")
    with open(compile_log, "w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-o", binary, "-I", model_dir,
                                 f'-DHR_PARAMS="{include}"',
                                 os.path.join(model_dir, "homrail.sv"),
                                 os.path.join(ROOT, "rtl", "hr_counter.sv"),
                                 os.path.join(ROOT, "bench", "model_tb.sv")],
                                cwd=model_dir, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed; see {compile_log}")
    result = subprocess.run(["vvp", "-n", binary, f"+pins={pins}"], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "model_tb.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("vvp failed; see model_tb.log")
    return result.stdout


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError) as error:
        print(f"model: no corner from signoff ({error})", file=sys.stderr)
        return 2

    try:
        with open(os.path.join(folder, "supplies"), "w") as handle:
            handle.write(f"{corner} {vdd} {vddl}\n")

        # BLOCK RUNS
        run_deck("model_gm", folder, header, netlist)
        run_deck("model_fold", folder, header, netlist)
        run_deck("model_path", folder, header, netlist)
        values, fit = params.extract(folder, vdd, vddl)

        # TRANSISTORS, THEN THE MODEL ON THE SAME PINS
        run_deck("model_tran", folder, header, netlist)
        data = read_tran(os.path.join(folder, "model_tran.dat"))
        crossings = input_crossings(data)
        transistors = transistor_delays(data, crossings)
        model = model_delays(model_edges(run_model(folder, values, corner, replay_lines(data))), crossings)
    except (OSError, BenchError, params.ParamError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # FIGURES
    figures = {}
    for name, figure in CASES.items():
        figures[figure] = error_pct(worst(model, name), worst(transistors, name))
    figures["tpd_ratio"] = ratio(model)
    figures["tran_ratio"] = ratio(transistors)
    for name, _, _, _ in TRAN_STEPS[::2]:
        figures[f"tpd_{name}_ns"] = worst(model, name) * 1e9
        figures[f"tran_{name}_ns"] = worst(transistors, name) * 1e9
    for (name, rising), value in model.items():
        edge = "rise" if rising else "fall"
        figures[f"tpd_{name}_{edge}_ns"] = value * 1e9
        figures[f"tran_{name}_{edge}_ns"] = transistors[(name, rising)] * 1e9
    middle = params.GRID // 2
    figures.update({
        "gm_mid_us": values["GM"][middle] * 1e6,
        "t_fold_mid_ns": values["T_FOLD"][middle] * 1e9,
        "c_fold_ff": values["C_FOLD"] * 1e15,
        "load_low_mv": values["LOAD_FIRST"] * 1e3,
        "tau_in_ps": values["TAU_IN"] * 1e12,
        "tau_rise_ns": values["TAU_RISE"] * 1e9,
        "tau_fall_ns": values["TAU_FALL"] * 1e9,
        "u_rise_mv": values["U_RISE"] * 1e3,
        "u_fall_mv": values["U_FALL"] * 1e3,
        "t_hv_rise_ns": values["T_HV_RISE"] * 1e9,
        "t_hv_fall_ns": values["T_HV_FALL"] * 1e9,
        "t_ld_rise_ns": values["T_LD_RISE"] * 1e9,
        "t_ld_fall_ns": values["T_LD_FALL"] * 1e9,
        "fit_spread_rise_ps": fit["fit_spread_rise"] * 1e12,
        "fit_spread_fall_ps": fit["fit_spread_fall"] * 1e12,
        "t_enable_ns": values["T_ENABLE"] * 1e9,
        "vos_mv": values["VOS"] * 1e3,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
