"""Prints each bench's wall time at each corner of one or more signoff run folders."""

import argparse
import re
import sys
from pathlib import Path

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

ROOT = Path(__file__).resolve().parent.parent

CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


class TimesError(Exception):
    pass


# READING A RUN FOLDER

def step_seconds(command_file):
    """Wall time of one tool step: from its command file to the last write of its log."""
    log = command_file.with_suffix("")
    if not log.is_file():
        raise TimesError(f"{command_file}: no {log.name} beside it")
    seconds = log.stat().st_mtime - command_file.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"{log}: older than {command_file.name}")
    return seconds


def run_seconds(run_dir):
    """A bench run is its deck or command step plus its post script, where it has one."""
    steps = sorted(run_dir.glob("*.log.cmd"))
    if not steps:
        raise TimesError(f"{run_dir}: no command file of any step")
    return sum(step_seconds(step) for step in steps)


def bench_times(folder):
    """{bench: {corner: (longest run in seconds, runs)}} from FOLDER/spec/BENCH/RUN."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise TimesError(f"{folder}: no spec folder")
    times = {}
    for run_dir in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        match = SAMPLE.match(run_dir.name)
        corner = match.group(1) if match else run_dir.name
        seconds = run_seconds(run_dir)
        longest, runs = times.setdefault(run_dir.parent.name, {}).get(corner, (0.0, 0))
        times[run_dir.parent.name][corner] = (max(longest, seconds), runs + 1)
    if not times:
        raise TimesError(f"{spec}: no bench runs")
    return times


def core_minutes(folder):
    """Every step in the folder, checks and faults included, each counted as one core."""
    steps = list(Path(folder).rglob("*.log.cmd"))
    if not steps:
        raise TimesError(f"{folder}: no command file of any step")
    return sum(step_seconds(step) for step in steps) / 60


def timeouts(config):
    """{bench: minutes} of a configuration's own benches; None where it sets no minutes."""
    try:
        text = Path(config).read_text()
        benches = tomllib.loads(text).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TimesError(f"{config}: {error}") from None
    return {bench["name"]: bench.get("minutes") for bench in benches}


# WRITING

def corners_of(times):
    found = {corner for by_corner in times.values() for corner in by_corner}
    return [c for c in CORNER_ORDER if c in found] + sorted(found - set(CORNER_ORDER))


def rst_table(times, limits=None):
    """Seconds at each corner; with the configuration's time-outs, each one over the slowest."""
    corners = corners_of(times)
    header = ["Bench"] + [f"{corner} (s)" for corner in corners] + ["Slowest (min)"]
    if limits is not None:
        header += ["Time-out (min)", "Time-out over slowest"]
    rows = []
    for bench in sorted(times):
        by_corner = times[bench]
        cells = [bench]
        for corner in corners:
            if corner not in by_corner:
                cells.append("")
                continue
            longest, runs = by_corner[corner]
            cells.append(f"{longest:.0f}" + (f" ({runs} runs)" if runs > 1 else ""))
        slowest = max(longest for longest, _ in by_corner.values())
        cells.append(f"{slowest / 60:.1f}")
        if limits is not None:
            limit = limits.get(bench)
            if limit is None:
                cells += ["not set", ""]
            else:
                ratio = limit * 60 / max(slowest, 1.0)
                cells += [f"{limit:g}", f"{ratio:.1f}" + (" (under 3)" if ratio < 3 else "")]
        rows.append(cells)
    widths = [max(len(row[k]) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", type=Path, help="run folders, such as build/signoff/homrail")
    args = parser.parse_args(argv)
    parts = []
    total = 0.0
    try:
        for folder in args.folders:
            config = ROOT / "signoff" / f"{folder.name}.toml"
            limits = timeouts(config) if config.is_file() else None
            table = rst_table(bench_times(folder), limits)
            used = core_minutes(folder)
            total += used
            parts.append(f"{folder}: wall time of the longest run of each bench at each corner, "
                         f"{used:.1f} core-minutes in all its steps\n\n{table}\n")
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("\n".join(parts))
    if len(args.folders) > 1:
        print(f"All folders: {total:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
