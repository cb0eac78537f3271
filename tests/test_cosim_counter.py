import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
VDDL = 1.2
THRESHOLD = VDDL / 2


def counter_subckt(object_path):
    with open(os.path.join(ROOT, "bench", "testmode.spice")) as handle:
        deck = handle.read()
    match = re.search(r"^\.subckt hr_counter_cosim.*?^\.ends hr_counter_cosim", deck,
                      re.DOTALL | re.MULTILINE)
    assert match, "no hr_counter_cosim in the testmode bench"
    return match.group(0).replace("$ROOT/build/rtl/hr_counter_cosim.vvp", object_path)


@pytest.fixture(scope="module")
def counter_object(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("cosim") / "hr_counter_cosim.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", path,
                    os.path.join(ROOT, "rtl", "hr_counter_cosim.sv"),
                    os.path.join(ROOT, "rtl", "hr_counter.sv")], check=True)
    return path


def count_edges(tmp_path, object_path, out_period_ns, timeout=300, clk_ns=25):
    if out_period_ns:
        half = out_period_ns / 2 - 0.2
        out_source = f"vout out 0 pulse(0 {VDDL} 0 0.2n 0.2n {half}n {out_period_ns}n)"
    else:
        out_source = "vout out 0 0"
    bits = " ".join(f"count{i}" for i in range(12))
    reads = "\n".join(f"meas tran c{i} find v(count{i}) at=$&t_read" for i in range(12))
    weights = " + ".join(f"{2 ** i}*(c{i} gt {THRESHOLD})" for i in range(12))
    deck = f"""cosim counter known answer
.param vddl={VDDL}
vclk clk 0 pulse(0 {VDDL} 0 2n 2n {clk_ns / 2 - 2}n {clk_ns}n)
{out_source}
vrst rst_n 0 pwl(0 0 150n 0 151n {VDDL})
vmeas meas 0 pwl(0 0 262.5n 0 263.5n {VDDL})
xcount clk rst_n meas out {bits} ovf done hr_counter_cosim
{counter_subckt(object_path)}
.control
set num_threads=1
tran 0.1n 1275n
meas tran t_done when v(done)={THRESHOLD} rise=1
let t_read = t_done + 10n
{reads}
let count = {weights}
echo "count = $&count"
.endc
.end
"""
    path = tmp_path / "counter.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, stdin=subprocess.DEVNULL, timeout=timeout)
    log = result.stdout + result.stderr
    found = re.search(r"^count = (\d+)", log, re.MULTILINE)
    return (int(found.group(1)) if found and "Error" not in log else None), log


# A 32-cycle window of a 25 ns CLK lasts 800 ns, so COUNT is 800 ns over the OUT period,
# give or take the edge where the window closes.
@pytest.mark.parametrize("period_ns, expected", [(6.25, 128), (2.6667, 300), (10.0, 80)])
def test_counts_out_edges(tmp_path, counter_object, period_ns, expected):
    count, log = count_edges(tmp_path, counter_object, period_ns)
    assert count is not None, log
    assert abs(count - expected) <= 1


# The testmode bench runs CLK at 50 MHz, so its window lasts 640 ns.
def test_counts_at_the_benchs_clock(tmp_path, counter_object):
    count, log = count_edges(tmp_path, counter_object, 6.25, clk_ns=20)
    assert count is not None, log
    assert abs(count - 102) <= 1


def test_dead_loop_counts_zero_and_finishes(tmp_path, counter_object):
    count, log = count_edges(tmp_path, counter_object, None)
    assert count == 0, log


# Without its object, ngspice either reports errors or hangs in the transient.
def test_missing_object_fails(tmp_path):
    try:
        count, log = count_edges(tmp_path, str(tmp_path / "missing.vvp"), 6.25, timeout=30)
    except subprocess.TimeoutExpired:
        return
    assert count is None, log
