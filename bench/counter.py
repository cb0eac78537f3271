#!/usr/bin/env python3
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
BUILD = ROOT / "build" / "cocotb"
SEED = 20261225

# Every case of tests/cocotb/counter_cases.py, as the results file names them. A case missing
# from the results, or one not listed here, fails the run.
CASES = [
    *(f"loop_count/freq_mhz={freq}" for freq in ("60.0", "97.3", "150.0", "233.6", "300.0", "375.0")),
    "slow_clock",
    "saturation",
    "two_windows",
    "meas_within_window",
    "reset_within_window",
    "dead_loop",
    "stalled_loop",
    *(f"slow_loop/freq_mhz={freq}" for freq in ("15.0", "7.0", "3.0", "1.1")),
    "test_mode",
]


class ResultsError(Exception):
    pass


def read_results(path, cases=CASES):
    """Failed cases in a cocotb results file, each listed case counted once."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise ResultsError(f"cannot read {path}: {error}") from error

    outcome = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"{path}: a test case without a name")
        if name in outcome:
            raise ResultsError(f"{path}: case {name} appears twice")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcome[name] = failed

    missing = [name for name in cases if name not in outcome]
    unknown = [name for name in outcome if name not in cases]
    if missing or unknown:
        raise ResultsError(f"{path}: missing cases {missing}, unlisted cases {unknown}")
    return sorted(name for name, failed in outcome.items() if failed)


def ensure_cocotb():
    # CI installs cocotb in a venv under build/, so rerun there when this Python lacks it.
    try:
        import cocotb_tools.runner  # noqa: F401
        return
    except ImportError:
        pass
    if VENV_PYTHON.exists() and Path(sys.executable) != VENV_PYTHON:
        os.execv(VENV_PYTHON, [str(VENV_PYTHON), *sys.argv])
    sys.exit("cocotb is not installed (.ci/run puts it in build/venv)")


def run():
    from cocotb_tools.runner import get_runner

    results = BUILD / "results.xml"
    for stale in (results, BUILD / "build.log", BUILD / "test.log"):
        stale.unlink(missing_ok=True)

    sources = [ROOT / "model" / "homrail.sv", ROOT / "rtl" / "hr_counter.sv"]
    for source in sources:
        if not source.exists():
            sys.exit(f"missing source {source.relative_to(ROOT)}")

    runner = get_runner("icarus")
    runner.build(
        sources=sources,
        includes=[ROOT / "model"],
        hdl_toplevel="homrail",
        build_dir=BUILD,
        build_args=["-g2012"],
        timescale=("1ns", "1ps"),
        always=True,
        log_file=BUILD / "build.log",
    )
    runner.test(
        test_module="counter_cases",
        test_dir=ROOT / "tests" / "cocotb",
        hdl_toplevel="homrail",
        build_dir=BUILD,
        seed=SEED,
        results_xml=str(results),
        extra_env={"COCOTB_ANSI_OUTPUT": "0"},
        log_file=BUILD / "test.log",
    )
    return results


def main():
    ensure_cocotb()
    try:
        results = run()
    except (Exception, SystemExit) as error:
        for log in ("build.log", "test.log"):
            if (BUILD / log).exists():
                print("".join((BUILD / log).read_text(errors="replace").splitlines(True)[-20:]),
                      file=sys.stderr)
        print(f"counter bench did not run: {error}", file=sys.stderr)
        return 1

    try:
        failed = read_results(results)
    except ResultsError as error:
        print(error, file=sys.stderr)
        return 1

    for name in failed:
        print(f"failed case: {name}")
    print(f"cases = {len(CASES)}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
