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

# Steps of the transistor deck, as placed in it: (common mode, rising step, falling step).
TRAN_STEPS = [("lo", 650.2e-9, 850.2e-9), ("mid", 1100.2e-9, 1300.2e-9), ("hi", 1550.2e-9, 1750.2e-9)]
TRAN_WINDOW_S = 100e-9
COMMON_MODES = ["lo", "mid", "hi"]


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
def transistor_delays(path):
    """Delay of each edge at each common mode, from the pins' crossing to OUT at VDDL/2."""
    data = measure.read_wrdata(path, ["time", "vin", "v(out)", "v(vddl)"])
    times, vin, out = data["time"], data["vin"], data["v(out)"]
    half = measure.value_at(times, data["v(vddl)"], TRAN_STEPS[0][1]) / 2
    delays = {}
    for name, rise, fall in TRAN_STEPS:
        for rising, start in ((True, rise), (False, fall)):
            delays[(name, rising)] = params.edge_delay(times, vin, out, half, start - 1e-9,
                                                       start + TRAN_WINDOW_S, rising)
    return delays


def model_delays(text):
    """Delay of each step printed by the model's testbench, from the step to the OUT edge."""
    steps, edges, ended = [], [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "step" and len(fields) == 4:
                steps.append((fields[1], float(fields[2]) * 1e-9, int(fields[3])))
            elif fields[0] == "edge" and len(fields) == 3:
                edges.append((float(fields[1]) * 1e-9, int(fields[2])))
            elif fields[0] == "end" and len(fields) == 2:
                ended = True
            elif fields[0] in ("step", "edge", "end"):
                raise ValueError
        except ValueError:
            raise BenchError(f"garbled model line: {line.strip()}")
    if not ended:
        raise BenchError("the model's testbench did not reach its end")
    delays = {}
    for k, (name, time, level) in enumerate(steps):
        stop = steps[k + 1][1] if k + 1 < len(steps) else float("inf")
        hits = [t for t, value in edges if value == level and time <= t < stop]
        if not hits:
            raise BenchError(f"no model OUT edge after the {name} step at {time * 1e9:.1f} ns")
        delays[(name, level == 1)] = hits[0] - time
    missing = [(n, r) for n in COMMON_MODES for r in (True, False) if (n, r) not in delays]
    if missing:
        raise BenchError(f"model steps missing: {missing}")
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
def run_model(folder, param_values, corner, vdd, vddl):
    """Writes the parameters beside a copy of the model and runs its testbench in Icarus."""
    model_dir = os.path.join(folder, "model")
    os.makedirs(model_dir, exist_ok=True)
    shutil.copy(os.path.join(ROOT, "model", "homrail.sv"), model_dir)
    params.write_include(os.path.join(model_dir, "homrail_tt.svh"), param_values, corner)
    binary = os.path.join(folder, "model_tb.vvp")
    compile_log = os.path.join(folder, "model_compile.log")
    with open(compile_log, "w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-o", binary, "-I", model_dir,
                                 os.path.join(model_dir, "homrail.sv"),
                                 os.path.join(ROOT, "rtl", "hr_counter.sv"),
                                 os.path.join(ROOT, "bench", "model_tb.sv")],
                                cwd=model_dir, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed; see {compile_log}")
    result = subprocess.run(["vvp", "-n", binary, f"+vdd={vdd}", f"+vddl={vddl}"], cwd=folder,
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
        values = params.extract(folder, vdd, vddl)

        # MODEL AND TRANSISTORS
        model = model_delays(run_model(folder, values, corner, vdd, vddl))
        run_deck("model_tran", folder, header, netlist)
        transistors = transistor_delays(os.path.join(folder, "model_tran.dat"))
    except (OSError, BenchError, params.ParamError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # FIGURES
    figures = {"err_pct": error_pct(worst(model, "mid"), worst(transistors, "mid"))}
    for name in COMMON_MODES:
        figures[f"tpd_{name}_ns"] = worst(model, name) * 1e9
    for name in COMMON_MODES:
        figures[f"tran_{name}_ns"] = worst(transistors, name) * 1e9
    figures["tpd_ratio"] = ratio(model)
    figures["tran_ratio"] = ratio(transistors)
    for name in COMMON_MODES:
        for rising, edge in ((True, "rise"), (False, "fall")):
            figures[f"tpd_{name}_{edge}_ns"] = model[(name, rising)] * 1e9
            figures[f"tran_{name}_{edge}_ns"] = transistors[(name, rising)] * 1e9
    middle = params.GRID // 2
    figures.update({
        "gm_mid_us": values[f"GM_{middle}"] * 1e6,
        "t_fold_mid_ns": values[f"T_FOLD_{middle}"] * 1e9,
        "r_fold_kohm": values["R_FOLD"] * 1e-3,
        "c_fold_ff": values["C_FOLD"] * 1e15,
        "swing_rise_mv": values["SWING_RISE"] * 1e3,
        "swing_fall_mv": values["SWING_FALL"] * 1e3,
        "tau_in_ps": values["TAU_IN"] * 1e12,
        "t_out_rise_ns": values["T_OUT_RISE"] * 1e9,
        "t_out_fall_ns": values["T_OUT_FALL"] * 1e9,
        "t_enable_ns": values["T_ENABLE"] * 1e9,
        "vos_mv": values["VOS"] * 1e3,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
