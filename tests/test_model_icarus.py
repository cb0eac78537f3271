import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL = os.path.join(ROOT, "model", "homrail.sv")
COUNTER = os.path.join(ROOT, "rtl", "hr_counter.sv")
sys.path.insert(0, os.path.join(ROOT, "model"))
import params  # noqa: E402

VDD = 3.3
K_LOOP = 0.015

# Round parameters whose delays can be worked out by hand. The pins reach the gates and the
# fold current reaches vo at once, vo carries no load between its clamps at -0.2 V and +0.3 V
# and a stiff one beyond, and the first inverter follows vo, so an edge takes
# C_FOLD * clamp / (GM * overdrive) + T_HV + T_LD.
LOAD_FIRST, LOAD_STEP = -0.3, 0.025
KNOWN = {
    "VDD": VDD, "VDDL": 1.2, "VCM_FIRST": 0.1, "VCM_STEP": 0.19375,
    "GM": [100e-6] * 17, "ITAIL": [1.0] * 17, "T_FOLD": [1e-13] * 17,
    "VOS": 0.0, "TAU_IN": 1e-13, "C_FOLD": 100e-15,
    "LOAD_FIRST": LOAD_FIRST, "LOAD_STEP": LOAD_STEP,
    "LOAD_I": [min(0.0, level + 0.2) + max(0.0, level - 0.3)
               for level in (LOAD_FIRST + k * LOAD_STEP for k in range(41))],
    "TAU_RISE": 1e-13, "TAU_FALL": 1e-13, "U_RISE": 1e-6, "U_FALL": 1e-6,
    "T_HV_RISE": 1e-9, "T_HV_FALL": 2e-9, "T_LD_RISE": 0.5e-9, "T_LD_FALL": 0.25e-9,
    "T_ENABLE": 100e-9,
}
RISE_NS = 1.5    # T_HV_RISE + T_LD_RISE
FALL_NS = 2.25

BENCH = """
`timescale 1ns / 1ps
module smoke;
    real vdd = %(vdd)g, vddl = 1.2, vss = 0.0, inp = 1.6, inn = 1.7, ibias = 10e-6;
    logic en = 1'b0, tm = 1'b0, clk = 1'b0, rst_n = 1'b0, meas = 1'b0;
    wire out, ovf, done;
    wire [11:0] count;

    homrail dut (.*);

    always @(out)
        $display("edge %%.4f %%b", $realtime, out);

    task automatic step(input real vid);
        inp = 1.65 + 0.5 * vid;
        inn = 1.65 - 0.5 * vid;
        $display("step %%.4f %%.4f", $realtime, vid);
    endtask

    task automatic mark(input string name);
        $display("%%s %%.4f", name, $realtime);
    endtask

    initial begin
%(body)s
        mark("end");
        $finish;
    end
endmodule
"""


def simulate(folder, body, values=KNOWN, vdd=VDD):
    params.write_include(os.path.join(folder, "known.svh"), values, "a hand-made test")
    bench = os.path.join(folder, "smoke.sv")
    with open(bench, "w") as handle:
        handle.write(BENCH % {"vdd": vdd, "body": body})
    binary = os.path.join(folder, "smoke.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, "-I", folder,
                             '-DHR_PARAMS="known.svh"', MODEL, COUNTER, bench],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stdout + result.stderr)
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    events = {"edge": [], "step": [], "end": []}
    for line in result.stdout.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "edge":
            events["edge"].append((float(fields[1]), fields[2]))
        elif fields[0] == "step":
            events["step"].append((float(fields[1]), float(fields[2])))
        elif len(fields) == 2:
            events.setdefault(fields[0], []).append(float(fields[1]))
    assert events["end"], result.stdout
    return events


def edges_between(events, start, stop):
    return [(t, level) for t, level in events["edge"] if start <= t < stop]


ENABLED = """
        #10 en = 1'b1;
        #200;
"""


# DELAYS
def test_step_delays_known_answer(tmp_path):
    body = ENABLED + """
        step(-0.1); #100 step(0.02); #100 step(0.1); #100 step(-0.05); #100;
    """
    events = simulate(str(tmp_path), body)
    steps = {round(vid, 3): t for t, vid in events["step"]}
    rise = edges_between(events, steps[0.02], steps[0.1])
    fall = edges_between(events, steps[-0.05], events["end"][0])
    assert [level for _, level in rise] == ["1"]
    assert [level for _, level in fall] == ["0"]
    # 100 fF * 0.2 V / (100 uS * 20 mV) and 100 fF * 0.3 V / (100 uS * 50 mV)
    assert rise[0][0] - steps[0.02] == pytest.approx(10.0 + RISE_NS, abs=0.03)
    assert fall[0][0] - steps[-0.05] == pytest.approx(6.0 + FALL_NS, abs=0.03)


def test_reversal_before_the_decision_cancels_it(tmp_path):
    body = ENABLED + """
        step(-0.1); #100 step(0.02); #5 step(-0.1); #100 mark("long"); step(0.02); #20 step(-0.1); #100;
    """
    events = simulate(str(tmp_path), body)
    assert not [level for _, level in edges_between(events, 0, events["long"][0]) if level != "0"]
    assert [level for _, level in edges_between(events, events["long"][0], events["end"][0])] == ["1", "0"]


def ramp_body(update_ns):
    steps = int(round(200 / update_ns))
    return ENABLED + f"""
        step(-0.1);
        #100 mark("ramp");
        for (int k = 1; k <= {steps}; k++) begin
            #({update_ns}) step(-0.1 + 0.2 * k / {steps});
        end
        #50;
    """


def test_ramp_trips_where_the_charge_says_whatever_the_input_step(tmp_path):
    # 1 mV/ns crosses zero 100 ns into the ramp; vo then climbs 0.2 V in sqrt(0.4 C / (gm s)) = 20 ns
    fine = simulate(str(tmp_path), ramp_body(0.01))
    start = fine["ramp"][0]
    trips = [t - start - 100.0 for t, level in fine["edge"] if level == "1" and t > start]
    assert trips[0] == pytest.approx(20.0 + RISE_NS, abs=0.05)

    # a staircase of 2 ns steps holds each value up to 2 ns late, and the trip moves by that
    coarse = simulate(str(tmp_path), ramp_body(2.0))
    start = coarse["ramp"][0]
    late = [t - start - 100.0 for t, level in coarse["edge"] if level == "1" and t > start]
    assert 0.0 <= late[0] - trips[0] <= 2.0


# ENABLE, POWER AND UNKNOWNS
def test_en_low_holds_out_low_and_enable_time(tmp_path):
    body = """
        step(0.1);
        #100 mark("enable"); en = 1'b1;
        #200 en = 1'b0; mark("disable");
        #100;
    """
    events = simulate(str(tmp_path), body)
    assert not [level for _, level in edges_between(events, 0, events["enable"][0]) if level != "0"]
    high = edges_between(events, events["enable"][0], events["disable"][0])
    # the enable time, then vo from its clamp at 100 mV: 100 fF * 0.2 V / 10 uA
    assert high[0][1] == "1"
    assert high[0][0] - events["enable"][0] == pytest.approx(100.0 + 2.0 + RISE_NS, abs=0.03)
    low = edges_between(events, events["disable"][0], events["end"][0])
    assert low and low[0] == (events["disable"][0], "0")


def test_out_low_until_both_supplies_are_up(tmp_path):
    body = """
        vdd = 0.0; vddl = 0.0;
        step(0.1); en = 1'b1;
        #300 mark("vddl"); vddl = 1.2;
        #300 mark("vdd"); vdd = 3.3;
        #300 mark("drop"); vdd = 2.0;
        #100;
    """
    events = simulate(str(tmp_path), body)
    assert not [level for _, level in edges_between(events, 0, events["vdd"][0]) if level != "0"]
    high = edges_between(events, events["vdd"][0], events["drop"][0])
    assert high[0][0] - events["vdd"][0] == pytest.approx(100.0 + 2.0 + RISE_NS, abs=0.03)
    assert edges_between(events, events["drop"][0], events["end"][0])[0] == (events["drop"][0], "0")


def test_unknowns_reach_out(tmp_path):
    body = ENABLED + """
        step(0.1); #50;
        mark("en_x"); en = 1'bx; #10;
        mark("tm_x"); en = 1'b1; tm = 1'bz; #10;
        mark("en_low"); en = 1'b0; #10;
        mark("inp_nan"); en = 1'b1; tm = 1'b0; inp = 0.0 / 0.0; #10;
        mark("loop"); tm = 1'b1; #10;
    """
    events = simulate(str(tmp_path), body)

    def level_at(t):
        return [level for time, level in events["edge"] if time <= t][-1]

    assert level_at(events["en_x"][0] + 1) == "x"
    assert level_at(events["tm_x"][0] + 1) == "x"
    assert level_at(events["en_low"][0] + 1) == "0"
    assert level_at(events["inp_nan"][0] + 1) == "x"
    # in test mode INP is cut off from the gates
    assert level_at(events["loop"][0] + 1) != "x"


# TEST LOOP
def test_loop_closes_at_out_hv(tmp_path):
    body = ENABLED + """
        step(0.0);
        tm = 1'b1;
        mark("loop");
        #300;
    """
    events = simulate(str(tmp_path), body)
    edges = edges_between(events, events["loop"][0] + 100, events["end"][0])
    assert len(edges) > 20
    high = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == "1"]
    low = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == "0"]
    # out_hv stays high for T_HV_RISE + T_HV_FALL, and OUT shifts each edge by its level-down
    assert min(high) == pytest.approx(3.0 + 0.25 - 0.5, abs=0.03)
    assert max(high) == pytest.approx(3.0 + 0.25 - 0.5, abs=0.03)
    assert min(low) == pytest.approx(3.0 - 0.25 + 0.5, abs=0.03)
    assert max(low) == pytest.approx(3.0 - 0.25 + 0.5, abs=0.03)


# PARAMETER SETS
def test_every_corner_set_compiles_and_decides(tmp_path):
    body = ENABLED + """
        step(-0.1); #100 step(0.02); #100;
    """
    for corner in params.CORNERS:
        include = os.path.join(ROOT, "model", f"homrail_{corner}.svh")
        assert os.path.isfile(include), corner
        folder = tmp_path / corner
        folder.mkdir()
        bench = folder / "smoke.sv"
        bench.write_text(BENCH % {"vdd": VDD, "body": body})
        binary = str(folder / "smoke.vvp")
        result = subprocess.run(["iverilog", "-g2012", "-o", binary, "-I", os.path.join(ROOT, "model"),
                                 f'-DHR_PARAMS="homrail_{corner}.svh"', MODEL, COUNTER, str(bench)],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
        rises = [line for line in result.stdout.splitlines() if line.startswith("edge") and line.endswith(" 1")]
        assert len(rises) == 1, (corner, result.stdout)


def test_missing_parameter_set_fails(tmp_path):
    with pytest.raises(RuntimeError):
        values = dict(KNOWN)
        del values["C_FOLD"]
        simulate(str(tmp_path), ENABLED, values)
