"""Writes the datasheet's electrical table from one signoff run of signoff/homrail.toml."""

import argparse
import csv
import json
import textwrap
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import FIGURE_LINE, RecordError, number, read_figures  # noqa: E402
from sweeps import SLEWS_V_NS, slew_name  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "datasheet.rst"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
MARK = ".. section: {}"

CORE = "extracted core"
# label, source, unit, limit, view; a source is ("row", NAME) from the values, or
# ("log", BENCH, FIGURE) from each corner's bench log
PARAMETERS = [
    ("Propagation delay, VCM = 0.1 V", ("row", "delay_vcm_lo"), "ns", "10 max", CORE),
    ("Propagation delay, VCM = VDD/2", ("row", "delay_vcm_mid"), "ns", "10 max", CORE),
    ("Propagation delay, VCM = VDD - 0.1 V", ("row", "delay_vcm_hi"), "ns", "10 max", CORE),
    ("Delay ratio over the three VCMs", ("row", "delay_ratio"), "", "1.4 max", CORE),
    ("Offset sigma, VCM = 0.1 V, 40 samples", ("row", "offset_vcm_lo"), "mV", "5 max", CORE),
    ("Offset sigma, VCM = VDD/2, 40 samples", ("row", "offset_vcm_mid"), "mV", "5 max", CORE),
    ("Offset sigma, VCM = VDD - 0.1 V, 40 samples", ("row", "offset_vcm_hi"), "mV", "5 max", CORE),
    ("Systematic offset, largest of three VCMs", ("row", "offset_systematic"), "mV", "5 max", CORE),
    ("Supply current, +-20 mV at the three VCMs", ("row", "supply_current"), "uA", "400 max", CORE),
    ("Supply current, worst input state, one input at a rail included", ("row", "supply_worst_state"),
     "uA", "400 max", CORE),
    ("Enable time, EN to valid OUT", ("row", "enable_time"), "ns", "1000 max", CORE),
    ("Extra OUT edges after EN, six cases", ("row", "enable_edges"), "", "0", CORE),
    ("OUT edges during power-up, -20 mV, six ramps", ("row", "powerup_edges"), "", "0", CORE),
    ("OUT high after the last supply, +20 mV", ("row", "powerup_time"), "ns", "1000 max", CORE),
    ("Delay after an input held at 0 V, worst VCM", ("row", "overload_recovery"), "ns", "10 max",
     CORE),
    ("Delay after an input held at VDD, worst VCM", ("row", "overload_recovery_top"), "ns",
     "10 max", CORE),
    ("Delay 30 ns after a common-mode jump", ("row", "cm_jump_recovery"), "ns", "10 max", CORE),
    ("False OUT edges, 1 V/ns common-mode ramps", ("row", "cm_slew_edges"), "", "0", CORE),
    ("Input capacitance, INP", ("log", "cmslew", "cin_inp_ff"), "fF", "", CORE),
    ("Input capacitance, INN", ("log", "cmslew", "cin_inn_ff"), "fF", "", CORE),
    ("Test-mode COUNT, 50 MHz CLK, VCM = VDD/2", ("log", "testmode", "count"), "", "", CORE),
    ("Test-mode delay error", ("row", "testmode_error"), "%", "-20 to 20", CORE),
    ("Summed gm, least over VCM", ("log", "gm", "gm_min_us"), "uS", "", CORE),
    ("Summed gm spread over VCM", ("row", "gm_spread"), "", "1.15 max", CORE),
    ("Equalizer phase margin, worst VCM", ("row", "equalizer_stability"), "deg", "45 min", CORE),
    ("Decision errors, whole circuit", ("row", "function"), "", "0", CORE),
    ("Model delay error, VCM = VDD/2", ("row", "model_agreement"), "%", "-15 to 15",
     "model against extracted core"),
]


def read_values(path):
    """Row name to {corner: value}; a sampled row is filed under its corner."""
    if not path.is_file():
        raise RecordError(f"no values at {path}")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: no row, where and value columns")
        for line in reader:
            if not line["value"]:
                continue
            corner = line["where"].split(",")[0].strip()
            if corner not in CORNERS:
                raise RecordError(f"{path}: unknown corner in {line['where']!r}")
            values.setdefault(line["row"], {})[corner] = number(line["value"], f"{path} {line['row']}")
    return values


def bench_figures(folder):
    """Figures of a deck's log and of its post script's log; one of them may print none."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        if any(datasheet_line(line) for line in text.splitlines()):
            figures.update(read_figures(path))
    if not figures:
        raise RecordError(f"{folder}: no figures printed")
    return figures


def datasheet_line(line):
    return FIGURE_LINE.match(line.strip()) is not None


def spread(by_corner):
    """(least, typical, greatest) over the corners present; typical is tt."""
    if "tt" not in by_corner:
        raise RecordError("no typical-corner value")
    figures = list(by_corner.values())
    if len(figures) == 1:
        return None, by_corner["tt"], None
    return min(figures), by_corner["tt"], max(figures)


def missed(limit, figures):
    """Whether any figure breaks a limit written as "N max", "N min", "A to B" or "N"."""
    words = limit.split()
    try:
        if not words:
            return False
        if len(words) == 2 and words[1] == "max":
            least, greatest = None, float(words[0])
        elif len(words) == 2 and words[1] == "min":
            least, greatest = float(words[0]), None
        elif len(words) == 3 and words[1] == "to":
            least, greatest = float(words[0]), float(words[2])
        elif len(words) == 1:
            least = greatest = float(words[0])
        else:
            raise ValueError
    except ValueError:
        raise RecordError(f"unreadable limit {limit!r}") from None
    present = [figure for figure in figures if figure is not None]
    if not present:
        raise RecordError(f"no figure to hold against {limit!r}")
    return any((least is not None and figure < least) or (greatest is not None and figure > greatest)
               for figure in present)


def collect(run):
    values = read_values(run / "spec" / "values.csv")
    table = []
    for label, source, unit, limit, view in PARAMETERS:
        if source[0] == "row":
            if source[1] not in values:
                raise RecordError(f"row {source[1]} has no value in this run")
            by_corner = values[source[1]]
        else:
            _, bench, figure = source
            by_corner = {}
            for corner in CORNERS:
                figures = bench_figures(run / "spec" / bench / corner)
                if figure not in figures:
                    raise RecordError(f"{bench} at {corner}: {figure} not printed")
                by_corner[corner] = figures[figure]
        figures = spread(by_corner)
        if missed(limit, figures):
            limit += ", missed"
        table.append((label, figures, unit, limit, view))
    return table


def shown(value):
    return "" if value is None else f"{value:.4g}"


def rst_table(table):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Limit", "     - View"]
    for label, (least, typical, greatest), unit, limit, view in table:
        lines += [f"   * - {label}", f"     - {shown(least)}", f"     - {shown(typical)}",
                  f"     - {shown(greatest)}", f"     - {unit}", f"     - {limit}", f"     - {view}"]
    return "\n".join(lines)


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def testmode_table(run):
    rows = []
    for corner in CORNERS:
        figures = read_figures(run / "spec" / "testmode" / corner / "run.log")
        try:
            rows.append([corner, f"{figures['count']:.0f}", f"{figures['t_inferred_ns']:.3f}",
                         f"{figures['t_direct_ns']:.3f}", f"{figures['err_pct']:.1f}",
                         f"{figures['tld_rise_ns']:.3f}"])
        except KeyError as missing:
            raise RecordError(f"testmode at {corner}: {missing} not printed") from None
    return simple_table(["Corner", "COUNT", "Inferred delay (ns)", "Direct delay (ns)", "Error (%)",
                         "Level-down rise (ns)"], rows)


def vcm_table(runs):
    """Least, greatest and ratio of the worse-edge delay over the sweep, loop and fixed tail."""
    rows = []
    for corner in CORNERS:
        log = runs / f"vcm_sweep.{corner}" / "spec" / "vcm_sweep" / corner / "run.log"
        figures = read_figures(log)
        row = [corner]
        for tag in ("loop", "fixed"):
            delays = [value for name, value in figures.items()
                      if name.startswith(f"tpd_{tag}_") and name.endswith("_ns")]
            if len(delays) < 2:
                raise RecordError(f"vcm_sweep at {corner}: fewer than two {tag} delays")
            row += [f"{min(delays):.2f} to {max(delays):.2f}", f"{max(delays) / min(delays):.3f}"]
        rows.append(row)
    return simple_table(["Corner", "Loop (ns)", "Loop ratio", "Fixed tail (ns)", "Fixed-tail ratio"],
                        rows)


def model_table(run):
    figures = read_figures(run / "spec" / "model" / "tt" / "command.log")
    try:
        rows = [[view] + [f"{figures[f'{prefix}_{vcm}_ns']:.3f}" for vcm in ("lo", "mid", "hi")]
                + [f"{figures[f'{prefix}_ratio']:.3f}"]
                for view, prefix in (("model", "tpd"), ("transistors", "tran"))]
        error = figures["err_pct"]
    except KeyError as missing:
        raise RecordError(f"model: {missing} not printed") from None
    return (f"The model's delay at mid-rail is {error:+.1f}% against the transistors' "
            f"(model_agreement, within 15%).\n\n"
            + simple_table(["Delay, worse edge (ns)", "VCM = 0.1 V", "VCM = VDD/2", "VCM = VDD - 0.1 V",
                            "Ratio"], rows))


FLOW_REPORT = Path("logs") / "ihp-sg13g2" / "hr_counter" / "base" / "6_report.json"
FLOW_KEYS = {"die": "finish__design__die__area", "core": "finish__design__core__area",
             "cells": "finish__design__instance__count__stdcell",
             "flops": "finish__design__instance__count__class:sequential_cell",
             "utilisation": "finish__design__instance__utilization"}


def flow_text(run, flow, made="run above"):
    figures = {}
    log = run / "spec" / "flow" / "tt" / "command.log"
    for name, value in read_figures(log).items():
        figures[name] = value
    wanted = ["route_violations"] + [f"{check}_slack_{corner}_ns" for check in ("setup", "hold")
                                     for corner in ("slow", "fast")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise RecordError(f"flow: {', '.join(missing)} not printed")
    report = flow / FLOW_REPORT
    try:
        metrics = json.loads(report.read_text())
        area = {key: float(metrics[name]) for key, name in FLOW_KEYS.items()}
    except (OSError, ValueError, KeyError) as error:
        raise RecordError(f"flow report {report}: {error}") from None
    rows = [[corner, f"{figures[f'setup_slack_{corner}_ns']:.3f}",
             f"{figures[f'hold_slack_{corner}_ns']:.3f}"] for corner in ("slow", "fast")]
    return (textwrap.fill(
            f"The counter is placed and routed by the kit's stock OpenROAD flow (CLK at 20 ns, OUT "
            f"at 2.5 ns, a 5% derate, slow and fast corners). In the {made} it takes "
            f"{area['cells']:.0f} cells ({area['flops']:.0f} flip-flops) on a core of "
            f"{area['core']:.0f} um2 at {100 * area['utilisation']:.1f}% utilisation, in a die of "
            f"{area['die']:.0f} um2, with {figures['route_violations']:.0f} routing violations.", 96)
            + "\n\n" + simple_table(["Corner", "Setup slack (ns)", "Hold slack (ns)"], rows))


def replace_section(text, body, name="electrical"):
    start, end = f"{MARK.format(name)}\n", f"{MARK.format(name)} end\n"
    if text.count(start) != 1 or text.count(end) != 1:
        raise RecordError(f"the datasheet needs exactly one {name} section mark and its end")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return f"{head}{start}\n{body}\n\n{end}{tail}"


def sweep_body(characterise):
    """The delay-against-VCM table of a make characterise run, with the commit it ran at."""
    stamp = characterise / "commit"
    if not stamp.is_file():
        raise RecordError(f"no {stamp}: run make characterise first")
    body = textwrap.fill(f"make characterise at commit {stamp.read_text().strip()}, bench vcm_sweep, "
                         f"worse edge over the eleven common modes:", 96)
    return body + f"\n\n{vcm_table(characterise)}"


SLEW_CORNERS = ["tt", "ss_hot"]


def slew_edges(characterise):
    """{slew: {corner: false edges}} from the cmslew sweep of a make characterise run."""
    edges = {}
    for slew in SLEWS_V_NS:
        bench = slew_name(slew)
        for corner in SLEW_CORNERS:
            log = characterise / f"{bench}.{corner}" / "spec" / bench / corner / "post.log"
            figures = read_figures(log)
            if "cm_slew_edges" not in figures:
                raise RecordError(f"{bench} at {corner}: cm_slew_edges not printed")
            edges.setdefault(slew, {})[corner] = figures["cm_slew_edges"]
    return edges


def fastest_clean(edges):
    """The fastest ramp that, with every slower one, makes no false edge at any corner."""
    fastest = None
    for slew in sorted(edges):
        if any(count != 0 for count in edges[slew].values()):
            break
        fastest = slew
    return fastest


def slew_body(characterise):
    stamp = characterise / "commit"
    if not stamp.is_file():
        raise RecordError(f"no {stamp}: run make characterise first")
    edges = slew_edges(characterise)
    fastest = fastest_clean(edges)
    if fastest is None:
        verdict = f"Even the slowest ramp, {min(edges):g} V/ns, makes false edges."
    else:
        verdict = (f"The fastest ramp with no false edge at either corner, and none at any slower "
                   f"ramp, is {fastest:g} V/ns (bench {slew_name(fastest)}).")
    rows = [[f"{slew:g}", slew_name(slew)] + [f"{edges[slew][corner]:.0f}" for corner in SLEW_CORNERS]
            for slew in sorted(edges)]
    text = textwrap.fill(f"make characterise at commit {stamp.read_text().strip()}, the cmslew bench "
                         f"with its ramps at each rate, +-20 mV held. {verdict}", 96)
    return text + "\n\n" + simple_table(["Ramp (V/ns)", "Bench"] + [f"False edges, {corner}"
                                                                     for corner in SLEW_CORNERS], rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="a signoff run folder of signoff/homrail.toml")
    parser.add_argument("--made", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--characterise", type=Path, default=ROOT / "build" / "characterise",
                        help="the folder that make characterise writes")
    parser.add_argument("--flow", type=Path, help="the flow's work folder (default: beside the run)")
    parser.add_argument("--keep-sweeps", action="store_true",
                        help="leave the delay-against-VCM section as it stands, with the commit it names")
    args = parser.parse_args()
    if args.flow is None:
        args.flow = args.run.resolve().parents[2] / "build" / "flow"
    try:
        table = collect(args.run)
        body = textwrap.fill(f"{args.made}. Min and max span the five corners, and typ is tt. Rows run "
                             f"at tt alone give typ only.", 96) + f"\n\n{rst_table(table)}"
        text = replace_section(DOC.read_text(), body)
        body = f"{args.made}, testmode bench:\n\n{testmode_table(args.run)}"
        text = replace_section(text, body, "testmode")
        if not args.keep_sweeps:
            text = replace_section(text, sweep_body(args.characterise), "vcm")
            body = slew_body(args.characterise)
            if MARK.format("cmslew") + "\n" in text:
                text = replace_section(text, body, "cmslew")
            else:
                print(f"datasheet: no cmslew section in {DOC.name}, so the sweep is printed here\n\n{body}")
        body = f"{args.made}, model bench at tt:\n\n{model_table(args.run)}"
        text = replace_section(text, body, "model")
        body = flow_text(args.run, args.flow, args.made)
        DOC.write_text(replace_section(text, body, "flow"))
    except RecordError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
