"""Runs the crossings and mismatch records outside CI and writes them to doc/crossings.rst."""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "crossings.rst"
OUT = ROOT / "build" / "crossings"

# Each block's shortest bench: gm for hr_inpairs with hr_gmeq, loop for the equalizer,
# delay for the fold, output path, bias and input gates, enable for the level-up, hr_valid
# and start-up, recovery for hr_tailslew.
CROSSING_BENCHES = ["gm", "loop", "delay", "enable", "recovery"]

# The gm bench again with IBIAS off its nominal 10 uA, at every corner of the lock and of
# the crossings. Each is a copy of the gm deck written into the build folder.
IBIAS_UA = [8, 12]
IBIAS_LINE = "ib vdd ibias 10u"
IBIAS_BENCHES = [f"gm_ib{current}" for current in IBIAS_UA]

# Bench figures printed beside the rows.
EXTRA_FIGURES = {
    "gm": ["gm_min_us", "in_hi_ua"],
    "loop": [],
    "delay": ["tpd_max_ns", "ppair_margin_mv", "nsink_margin_mv"],
    "enable": ["enable_edges"],
    "recovery": ["overload_ratio"],
}
EXTRA_FIGURES.update({bench: ["gm_min_us", "gm_max_us", "vcm_at_min_v"] for bench in IBIAS_BENCHES})

# bench, corners, figures, samples, and a leading subset summed again on its own
OFFSETS = ["vos_lo_mv", "vos_mid_mv", "vos_hi_mv"]
MISMATCH_RUNS = [
    ("gm", "tt", ["spread", "gm_min_us", "gm_max_us"], 40, None),
    ("delay", "tt", ["tpd_ratio", "tpd_ratio_all", "tpd_max_ns"], 40, None),
    ("offset", "ss_hot,ff_hot", OFFSETS, 40, None),
    # The first 40 samples carry the seeds of the locked offset rows, so they repeat the draw
    # that CI judges, and the 200 show how far that draw lies from the circuit's sigma.
    ("offset", "tt", OFFSETS, 200, 40),
]
SAMPLE_DIR = re.compile(r"_sample_(\d+)$")

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
SECTION_MARK = ".. section: {}"


class RecordError(Exception):
    pass


# READING RUN FOLDERS

def shown(path):
    """A path as the notes may print it, relative to the project where it lies inside."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def number(text, where):
    """A finite number, or a RecordError that names where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{where} is {text}")
    return value


def read_figures(log_path):
    """Returns the "name = value" figures of one ngspice log; a garbled value fails."""
    path = Path(log_path)
    if not path.is_file():
        raise RecordError(f"no log at {shown(path)}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        figures[name] = number(text, f"{shown(path)}: {name}")
    if not figures:
        raise RecordError(f"{shown(path)}: no figures printed")
    return figures


def bench_figures(run_dir):
    """Figures of one run: the deck's log, and the post script's where the bench has one."""
    run_dir = Path(run_dir)
    post = run_dir / "post.log"
    if post.is_file():
        figures = {}
        try:
            figures.update(read_figures(run_dir / "run.log"))
        except RecordError:
            pass
        figures.update(read_figures(post))
        return figures
    return read_figures(run_dir / "run.log")


def summary(values):
    """Count, mean, sample sigma, least and greatest of a list of figures."""
    if len(values) < 2:
        raise RecordError(f"a spread needs two values or more, got {len(values)}")
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1))
    return {"n": count, "mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values)}


def read_values(spec_dir):
    """Rows that signoff judged, from values.csv, with the status from table.md."""
    values_csv = Path(spec_dir) / "values.csv"
    table_md = Path(spec_dir) / "table.md"
    for path in (values_csv, table_md):
        if not path.is_file():
            raise RecordError(f"no {path.name} in {shown(spec_dir)}")
    with values_csv.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "row" not in rows[0]:
        raise RecordError(f"{shown(values_csv)}: no rows")
    status = {}
    for line in table_md.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = cells[7]
    return rows, status


def extracted_cells(out):
    """Cells that the runs simulated from an extraction, by the first line of each netlist."""
    cells = set()
    for netlist in Path(out).glob("*/netlists/*.spice"):
        with netlist.open() as handle:
            if "extracted" in handle.readline():
                cells.add(netlist.stem)
    return sorted(cells)


def netlist_view(out):
    extracted = extracted_cells(out)
    if not extracted:
        return "the schematic of every block"
    return f"the extracted layout of {', '.join(extracted)} and the schematic of every other block"


def load_config(path):
    """The configuration with its includes merged, for corner names and row texts."""
    config = tomllib.loads(Path(path).read_text())
    merged = {"corner": [], "spec": []}
    include = config.get("include")
    if include:
        inner = load_config(ROOT / include)
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += config.get(key, [])
    merged["own_corner"] = [corner["name"] for corner in config.get("corner", [])]
    return merged


# RUNNING

def run_signoff(config, bench, corner, out, samples, jobs, schematic=False):
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    out.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode, log


def git_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            f":!{DOC.relative_to(ROOT)}"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    commit = result.stdout.strip() or "unknown"
    return commit + (" with uncommitted changes" if dirty else "")


def ibias_deck(gm_deck, current_ua):
    """The gm deck with its IBIAS source set to another current."""
    text = Path(gm_deck).read_text()
    if text.count(IBIAS_LINE) != 1:
        raise RecordError(f"{shown(gm_deck)}: '{IBIAS_LINE}' found {text.count(IBIAS_LINE)} times, once expected")
    return text.replace(IBIAS_LINE, f"ib vdd ibias {current_ua}u")


def ibias_config(folder, base_config):
    """A configuration that adds the IBIAS copies of the gm bench, each with its spread row."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f'include = "{Path(base_config).relative_to(ROOT)}"', ""]
    for current, bench in zip(IBIAS_UA, IBIAS_BENCHES):
        deck = folder / f"{bench}.spice"
        deck.write_text(ibias_deck(ROOT / "bench" / "gm.spice", current))
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{deck.relative_to(ROOT)}"', "",
                  "[[spec]]", f'name = "gm_spread_ib{current}"', f'figure = "{bench}.spread"',
                  "max = 1.15", f'about = "gm spread with IBIAS at {current} uA"', ""]
    path = folder / "ibias.toml"
    path.write_text("\n".join(lines))
    return path


def crossing_rows(config_path, jobs, schematic=False, ibias=False):
    config = load_config(config_path)
    about = {spec["name"]: spec.get("about", spec["name"]) for spec in config["spec"]}
    if ibias:
        path = ibias_config(OUT / "ibias", config_path)
        for current in IBIAS_UA:
            about[f"gm_spread_ib{current}"] = f"gm spread with IBIAS at {current} uA"
        every_corner = [corner["name"] for corner in config["corner"]]
        runs = [(bench, corner, path) for corner in every_corner for bench in IBIAS_BENCHES]
    else:
        runs = [(bench, corner, config_path) for corner in config["own_corner"] for bench in CROSSING_BENCHES]

    def one(run):
        bench, corner, path = run
        out = (OUT / "ibias_runs" if bench in IBIAS_BENCHES else OUT) / f"{bench}_{corner}"
        code, log = run_signoff(path, bench, corner, out, 0, 1, schematic)
        lines = []
        try:
            rows, status = read_values(out / "spec")
            figures = bench_figures(out / "spec" / bench / corner)
        except RecordError as error:
            return [(corner, bench, "run", "", f"failed (exit {code}): {error}")]
        for row in rows:
            verdict = status.get(about.get(row["row"], ""), "no status in table.md")
            value = f"{float(row['value']):.4g} {row['unit']}".strip() if row["value"] else "none"
            lines.append((corner, bench, row["row"], value, verdict))
        for name in EXTRA_FIGURES[bench]:
            if name in figures:
                lines.append((corner, bench, name, f"{figures[name]:.4g}", "printed"))
        if code != 0 and not lines:
            lines.append((corner, bench, "run", "", f"failed (exit {code}), see {log.name}"))
        return lines

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, runs))
    return [line for lines in results for line in lines]


def sample_dirs(bench_dir, corner):
    """The sample folders of one corner in the order of their numbers."""
    found = []
    for path in bench_dir.glob(f"{corner}_sample_*"):
        match = SAMPLE_DIR.search(path.name)
        if match is None:
            raise RecordError(f"{shown(path)}: not a sample folder")
        found.append((int(match.group(1)), path))
    return [path for _, path in sorted(found)]


def spread_line(corner, bench, name, values, note, failure):
    try:
        stats = summary(values)
    except RecordError as error:
        return (corner, bench, name, "", "", "", "", f"{failure}: {error}")
    return (corner, bench, name, str(stats["n"]), f"{stats['mean']:.4g}", f"{stats['sigma']:.3g}",
            f"{stats['least']:.4g} to {stats['greatest']:.4g}", note)


def sample_lines(bench_dir, corner, bench, names, code, first=None):
    """One line a figure over every sample, and over the first samples again where asked."""
    samples = sample_dirs(bench_dir, corner)
    per_name = {name: [] for name in names}
    failed = 0
    for sample in samples:
        try:
            figures = read_figures(sample / "run.log")
        except RecordError:
            failed += 1
            figures = {}
        for name in names:
            per_name[name].append(figures.get(name))
    note = f"{failed} of {len(samples)} runs failed" if failed else ""
    failure = f"failed (exit {code})"
    lines = []
    for name in names:
        values = [value for value in per_name[name] if value is not None]
        lines.append(spread_line(corner, bench, name, values, note, failure))
    if first:
        if len(samples) < first:
            return lines + [(corner, bench, "run", "", "", "", "",
                             f"{failure}: {len(samples)} samples, {first} expected")]
        for name in names:
            values = [value for value in per_name[name][:first] if value is not None]
            lines.append(spread_line(corner, bench, name, values,
                                     f"samples 1 to {first}, the locked rows' draw", failure))
    return lines


def chosen_runs(only):
    """The mismatch runs named by BENCH:CORNERS, or all of them; an unknown name fails."""
    if only is None:
        return MISMATCH_RUNS
    runs = [run for run in MISMATCH_RUNS if f"{run[0]}:{run[1]}" == only]
    if not runs:
        known = ", ".join(f"{run[0]}:{run[1]}" for run in MISMATCH_RUNS)
        raise RecordError(f"no mismatch run {only!r}; the runs are {known}")
    return runs


def mismatch_rows(config_path, jobs, schematic=False, scale=1, only=None):
    """scale shrinks every sample count, for a quick check of the record itself."""
    lines = []
    for bench, corners, names, samples, first in chosen_runs(only):
        count = max(2, samples // scale)
        subset = max(2, first // scale) if first else None
        out = OUT / f"mismatch_{bench}_{corners.replace(',', '_')}"
        code, log = run_signoff(config_path, bench, corners, out, count, jobs, schematic)
        for corner in corners.split(","):
            lines += sample_lines(out / "spec" / bench, corner, bench, names, code, subset)
    return lines


# WRITING

def rst_table(header, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append("   * - " + (row[0] or " "))
        out += ["     - " + (cell or " ") for cell in row[1:]]
    return "\n".join(out)


def bench_tables(rows, benches):
    """One table a bench: a line a corner, a column a row or figure, each value with its status."""
    tables = []
    for bench in benches:
        mine = [row for row in rows if row[1] == bench]
        names = list(dict.fromkeys(row[2] for row in mine))
        corners = list(dict.fromkeys(row[0] for row in mine))
        cells = {(row[0], row[2]): row for row in mine}
        lines = []
        for corner in corners:
            line = [corner]
            for name in names:
                row = cells.get((corner, name))
                if row is None:
                    line.append("")
                elif row[4] == "printed":
                    line.append(row[3])
                else:
                    verdict = row[4].split(" on the ")[0]
                    line.append(f"{row[3]} ({verdict})" if row[3] else verdict)
            lines.append(line)
        tables.append(f"``{bench}``\n\n" + rst_table(["Corner"] + names, lines))
    return "\n\n".join(tables)


def replace_section(text, name, body):
    mark = SECTION_MARK.format(name)
    end = SECTION_MARK.format(name + " end")
    block = f"{mark}\n\n{body}\n\n{end}"
    if mark in text and end in text:
        head, rest = text.split(mark, 1)
        tail = rest.split(end, 1)[1]
        return head + block + tail
    return text.rstrip("\n") + "\n\n" + block + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["crossings", "mismatch", "ibias"])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the drawn cells' schematics instead of their extraction")
    parser.add_argument("--scale", type=int, default=1,
                        help="divide every mismatch sample count by this, for a quick check")
    parser.add_argument("--only", metavar="BENCH:CORNERS",
                        help="one mismatch run, written to a section of its own")
    args = parser.parse_args(argv)
    if args.only and args.record != "mismatch":
        parser.error("--only names a mismatch run")

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    commit = git_commit()
    if args.record == "crossings":
        rows = crossing_rows(ROOT / "bench" / "crossings.toml", args.jobs, args.schematic)
        view = netlist_view(OUT)
        body = (f"`make crossings` on {stamp}, commit {commit}: each bench at each corner of\n"
                f"``bench/crossings.toml`` as one run of ``signoff sim``, nominal devices, on\n"
                f"{view}. A status is signoff's own verdict on the row, and signoff words it\n"
                f"\"on the schematic\" whenever any block of the run is a schematic.\n\n"
                + bench_tables(rows, CROSSING_BENCHES))
    elif args.record == "ibias":
        rows = crossing_rows(ROOT / "bench" / "crossings.toml", args.jobs, args.schematic, ibias=True)
        view = netlist_view(OUT / "ibias_runs")
        body = (f"``bench/crossings.py ibias`` on {stamp}, commit {commit}: the gm bench with IBIAS at\n"
                f"{' and '.join(str(c) for c in IBIAS_UA)} uA at the lock's five corners and every corner of\n"
                f"``bench/crossings.toml``, one run of ``signoff sim`` each, nominal devices, on\n"
                f"{view}. The limit is the gm spread row's 1.15.\n\n"
                + bench_tables(rows, IBIAS_BENCHES))
    else:
        try:
            rows = mismatch_rows(ROOT / "bench" / "mismatch.toml", args.jobs, args.schematic,
                                 args.scale, args.only)
        except RecordError as error:
            print(f"mismatch: {error}", file=sys.stderr)
            return 1
        view = netlist_view(OUT)
        scaled = f", every sample count divided by {args.scale}" if args.scale > 1 else ""
        body = (f"`make mismatch` on {stamp}, commit {commit}{scaled}: fixed-seed mismatch samples\n"
                f"through ``signoff sim``, on {view}. Sigma is the sample standard\n"
                f"deviation.\n\n"
                + rst_table(["Corner", "Bench", "Figure", "Samples", "Mean", "Sigma", "Range", "Note"],
                            [list(row) for row in rows]))
    section = f"{args.record} {args.only}" if args.only else args.record
    text = DOC.read_text() if DOC.exists() else ""
    DOC.write_text(replace_section(text, section, body))
    failed = [row for row in rows if str(row[-1]).startswith("failed")]
    print(f"{args.record}: {len(rows)} lines written to {DOC.relative_to(ROOT)}, {len(failed)} failed runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
