import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL = os.path.join(ROOT, "model", "homrail.sv")
COUNTER = os.path.join(ROOT, "rtl", "hr_counter.sv")
VDD = 3.3
K_LOOP = 0.015

# Round parameters for a delay that can be worked out by hand: C * swing / (gm * overdrive) + T_OUT.
KNOWN = {"VOS": 0.0, "TAU_IN": 0.0, "R_FOLD": 1e9, "C_FOLD": 100e-15, "SWING_RISE": 0.2,
         "SWING_FALL": 0.3, "T_OUT_RISE": 1e-9, "T_OUT_FALL": 2e-9, "T_ENABLE": 100e-9}
KNOWN.update({f"GM_{k}": 100e-6 for k in range(17)})
KNOWN.update({f"ITAIL_{k}": 1.0 for k in range(17)})
KNOWN.update({f"T_FOLD_{k}": 0.0 for k in range(17)})

BENCH = """
`timescale 1ns / 1ps
module smoke;
    real vdd = %(vdd)g, vddl = 1.2, vss = 0.0, inp = 1.7, inn = 1.6, ibias = 10e-6;
    logic en = 1'b0, tm = 1'b0, clk = 1'b0, rst_n = 1'b0, meas = 1'b0;
    wire out, ovf, done;
    wire [11:0] count;
    real changed = 0.0;

    homrail %(overrides)s dut (.*);

    always @(out) begin
        $display("edge %%.4f %%0d", $realtime, out);
        changed = $realtime;
    end

    task automatic step(input real vid);
        inp = 1.65 + 0.5 * vid;
        inn = 1.65 - 0.5 * vid;
        $display("step %%.4f %%.4f", $realtime, vid);
    endtask

    initial begin
        // EN LOW
        #50 step(-0.1);
        #50 step(0.02);
        #50 step(-0.02);
        #50 step(0.1);
        #100 en = 1'b1;
        $display("enable %%.4f", $realtime);
        #400;

        // OVERDRIVE
        step(-0.1);
        #200 step(0.01);
        #200 step(-0.1);
        #200 step(0.02);
        #200 step(-0.1);
        #200 step(0.05);

        // LOOP STEP, THEN THE LOOP
        #200 step(-%(loop)g);
        #200 step(%(loop)g);
        #200 step(-%(loop)g);
        #200 tm = 1'b1;
        $display("loop %%.4f", $realtime);
        #400 $display("end %%.4f", $realtime);
        $finish;
    end
endmodule
"""


def simulate(folder, overrides=None, include=True):
    text = ""
    if overrides:
        text = "#(" + ", ".join(f".{name}({value!r})" for name, value in overrides.items()) + ")"
    bench = os.path.join(folder, "smoke.sv")
    with open(bench, "w") as handle:
        handle.write(BENCH % {"vdd": VDD, "overrides": text, "loop": K_LOOP * VDD})
    binary = os.path.join(folder, "smoke.vvp")
    command = ["iverilog", "-g2012", "-o", binary]
    if include:
        command += ["-I", os.path.join(ROOT, "model")]
    result = subprocess.run(command + [MODEL, COUNTER, bench], cwd=folder, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stdout + result.stderr)
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0
    events = {"edge": [], "step": [], "enable": [], "loop": [], "end": []}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in events:
            events[fields[0]].append([float(f) for f in fields[1:]])
    assert events["end"], result.stdout
    return events


def step_delays(events):
    """Delay of each step with a change of sign, to the first OUT edge after it."""
    delays = []
    steps = events["step"]
    for k, (time, vid) in enumerate(steps):
        if k and (vid > 0) == (steps[k - 1][1] > 0):
            continue
        stop = steps[k + 1][0] if k + 1 < len(steps) else events["loop"][0][0]
        hits = [t for t, level in events["edge"] if time <= t < stop and level == (vid > 0)]
        delays.append((time, vid, hits[0] - time if hits else None))
    return delays


def loop_half_periods(events):
    start = events["loop"][0][0]
    edges = [(t, level) for t, level in events["edge"] if t > start]
    assert len(edges) > 10
    high = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 1]
    low = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 0]
    return high[2:], low[2:]


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return simulate(str(tmp_path_factory.mktemp("known")), KNOWN)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return simulate(str(tmp_path_factory.mktemp("typical")))


def test_en_low_holds_out_low(known, typical):
    for events in (known, typical):
        enable = events["enable"][0][0]
        assert not [t for t, level in events["edge"] if t < enable]
        assert [t for t, level in events["edge"] if t >= enable]
    # the input is positive from before EN, so OUT rises once the enable time has passed
    first = [t for t, level in known["edge"] if t >= known["enable"][0][0]][0]
    assert first - known["enable"][0][0] == pytest.approx(100.0, abs=0.01)


def test_delay_known_answer(known):
    delays = {round(vid, 4): delay for _, vid, delay in step_delays(known) if delay is not None}
    # rising: 100 fF * 0.2 V / (100 uS * Vod) + 1 ns
    assert delays[0.01] == pytest.approx(21.0, abs=0.01)
    assert delays[0.02] == pytest.approx(11.0, abs=0.01)
    assert delays[0.05] == pytest.approx(5.0, abs=0.01)
    # falling: vo starts from the 0.3 V clamp swing
    loop = round(K_LOOP * VDD, 4)
    assert delays[-loop] == pytest.approx(100e-15 * 0.3 / (100e-6 * loop) * 1e9 + 2.0, abs=0.01)


def test_delay_falls_as_overdrive_rises(typical):
    delays = {vid: delay for _, vid, delay in step_delays(typical) if delay is not None and vid > 0}
    assert delays[0.01] > delays[0.02] > delays[0.05] > 0


def test_loop_half_period_is_one_delay(known, typical):
    loop = round(K_LOOP * VDD, 4)
    for events in (known, typical):
        delays = {round(vid, 4): delay for _, vid, delay in step_delays(events) if delay is not None}
        high, low = loop_half_periods(events)
        # OUT stays high for one falling delay and low for one rising delay
        assert max(high) == pytest.approx(delays[-loop], abs=0.002)
        assert min(high) == pytest.approx(delays[-loop], abs=0.002)
        assert max(low) == pytest.approx(delays[loop], abs=0.002)
        assert min(low) == pytest.approx(delays[loop], abs=0.002)
    high, low = loop_half_periods(known)
    assert low[0] == pytest.approx(100e-15 * 0.2 / (100e-6 * K_LOOP * VDD) * 1e9 + 1.0, abs=0.01)


def test_missing_parameter_include_fails(tmp_path):
    with pytest.raises(RuntimeError):
        simulate(str(tmp_path), include=False)
