"""Runs the datasheet sweeps outside CI, one bench at one corner a signoff run."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sweeps import SLEWS_V_NS, slew_name

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/characterise.toml"
OUT = ROOT / "build" / "characterise"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]

# bench, corners, mismatch samples
RUNS = [("vcm_sweep", CORNERS, 0),
        ("gm", CORNERS, 0),
        ("overdrive", ["tt", "ss_hot"], 0),
        ("offset", ["tt"], 40)]
RUNS += [(slew_name(slew), ["tt", "ss_hot"], 0) for slew in SLEWS_V_NS]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def run(bench, corner, samples):
    out = OUT / f"{bench}.{corner}"
    log = OUT / f"{bench}.{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "-j", "1", "--out", str(out)]
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return bench, corner, result.returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", help="one bench of the list")
    parser.add_argument("--corner", help="one corner of the list, for a quick check")
    args = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "commit").write_text(commit() + "\n")
    jobs = [(bench, corner, samples) for bench, corners, samples in RUNS
            if args.only in (None, bench) for corner in corners if args.corner in (None, corner)]
    if not jobs:
        print(f"characterise: no run of bench {args.only} at corner {args.corner}", file=sys.stderr)
        return 2

    failed = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for bench, corner, code in pool.map(lambda job: run(*job), jobs):
            print(f"{bench} {corner}: {'done' if code == 0 else f'failed (exit {code})'}")
            failed += code != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
