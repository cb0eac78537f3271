"""Draws the datasheet's plots from the runs of `make characterise`."""

import argparse
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import RecordError, read_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan",
           "ff_hot": "tab:orange"}
VIEW = "extracted core, other blocks schematic"


# READING RUNS
def run_log(runs, bench, corner):
    return runs / f"{bench}.{corner}" / "spec" / bench / corner / "run.log"


def vcm_sweep(runs, corner):
    figures = read_figures(run_log(runs, "vcm_sweep", corner))
    points = sorted(int(name.split("_")[1]) for name in figures if name.startswith("vcm_"))
    if not points:
        raise RecordError(f"vcm_sweep {corner}: no common modes printed")
    try:
        vcm = [figures[f"vcm_{k}_v"] for k in points]
        loop = [figures[f"tpd_loop_{k}_ns"] for k in points]
        fixed = [figures[f"tpd_fixed_{k}_ns"] for k in points]
    except KeyError as missing:
        raise RecordError(f"vcm_sweep {corner}: {missing} not printed") from None
    return vcm, loop, fixed


def overdrive(runs, corner):
    figures = read_figures(run_log(runs, "overdrive", corner))
    steps = sorted({int(name.split("_")[2][:-2]) for name in figures if name.startswith("tpd_rise_")})
    if not steps:
        raise RecordError(f"overdrive {corner}: no steps printed")
    worse = [max(figures[f"tpd_rise_{mv}mv_ns"], figures[f"tpd_fall_{mv}mv_ns"]) for mv in steps]
    return steps, worse


def gm_curve(runs, corner):
    path = runs / f"gm.{corner}" / "spec" / "gm" / corner / "gm_curve.dat"
    if not path.is_file():
        raise RecordError(f"no gm curve at {path}")
    lines = path.read_text().split("\n")
    vcm, gm = [], []
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RecordError(f"{path}: garbled line {line!r}")
        vcm.append(float(fields[0]))
        gm.append(float(fields[1]))
    if len(vcm) < 2:
        raise RecordError(f"{path}: fewer than two points")
    return vcm, gm


def offset_samples(runs, corner):
    folder = runs / f"offset.{corner}" / "spec" / "offset"
    samples = sorted(folder.glob(f"{corner}_sample_*"))
    if not samples:
        raise RecordError(f"no offset samples in {folder}")
    values = {"lo": [], "mid": [], "hi": []}
    for sample in samples:
        figures = read_figures(sample / "run.log")
        for key in values:
            values[key].append(figures[f"vos_{key}_mv"])
    return values


# PLOTS
def save(figure, text, path):
    """Names the run at the foot of the figure and writes it."""
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_vcm(runs, made, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        vcm, loop, fixed = vcm_sweep(runs, corner)
        axes.plot(vcm, loop, "o-", color=COLOURS[corner], markersize=3, label=f"{corner}, loop")
        if corner in ("tt", "ss_hot"):
            axes.plot(vcm, fixed, "s--", color=COLOURS[corner], markersize=3,
                      label=f"{corner}, fixed n tail")
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("delay, worse edge (ns)")
    axes.set_title("Delay against VCM, 20 mV overdrive after 100 mV, 100 fF", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, f"{made}, bench vcm_sweep; {VIEW}; fixed-tail fixture schematic", out / "delay_vcm.png")


def plot_overdrive(runs, made, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in ("tt", "ss_hot"):
        steps, worse = overdrive(runs, corner)
        axes.semilogx(steps, worse, "o-", color=COLOURS[corner], label=corner)
    axes.set_xlabel("overdrive after 100 mV underdrive (mV)")
    axes.set_ylabel("delay, worse edge (ns)")
    axes.set_title("Delay against overdrive, mid-rail, 100 fF", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, f"{made}, bench overdrive; {VIEW}", out / "delay_overdrive.png")


def plot_gm(runs, made, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        vcm, gm = gm_curve(runs, corner)
        axes.plot(vcm, gm, color=COLOURS[corner], label=corner)
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("summed gm (uS)")
    axes.set_title("Summed gm of both pairs with the equalizer", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, f"{made}, bench gm; {VIEW}", out / "gm_vcm.png")


def plot_offset(runs, made, out):
    values = offset_samples(runs, "tt")
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    labels = {"lo": "VCM = 0.1 V", "mid": "VCM = VDD/2", "hi": "VCM = VDD - 0.1 V"}
    every = [value for key in labels for value in values[key]]
    low, high = min(every), max(every)
    edges = [low + (high - low) * i / 16 for i in range(17)]
    for key, label in labels.items():
        sigma = statistics.stdev(values[key])
        axes.hist(values[key], bins=edges, histtype="step", linewidth=1.5,
                  label=f"{label}, sigma {sigma:.2f} mV")
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Input offset, {len(values['mid'])} mismatch samples at tt", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, f"{made}, bench offset; {VIEW}", out / "offset_tt.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the folder that make characterise writes")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    stamp = args.runs / "commit"
    if not stamp.is_file():
        print(f"plots: no {stamp}; run make characterise first", file=sys.stderr)
        return 1
    made = f"make characterise at commit {stamp.read_text().strip()}"
    try:
        for plot in (plot_vcm, plot_overdrive, plot_gm, plot_offset):
            plot(args.runs, made, args.out)
    except (RecordError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
