import cmath
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import model  # noqa: E402
import params  # noqa: E402

VDDL = 1.2


def write(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


# TRANSISTOR WAVEFORM
def pwl_at(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1] if t > points[-1][0] else points[0][1]


def tran_data(delays, wrong=None):
    """Pins cross zero 0.1 ns after each step starts (the ramps 100 ns after), and OUT crosses
    VDDL/2 the given delay later; wrong names a step whose OUT edge goes the other way."""
    vin, out = [(0.0, -0.05)], [(0.0, 0.0)]
    level = 0.0
    for name, rising, start, _ in model.TRAN_STEPS:
        sense = 1 if rising else -1
        cross = start + (100e-9 if name == "ramp" else 0.1e-9)
        vin += [(cross - 0.1e-9, -sense * 0.05), (cross + 0.1e-9, sense * 0.05)]
        edge = cross + delays[(name, rising)]
        new = VDDL if rising != (name == wrong) else 0.0
        out += [(edge - 0.05e-9, level), (edge + 0.05e-9, new)]
        level = new
    times = sorted({t for t, _ in vin + out} | {3000e-9})
    return {"time": times, "vin": [pwl_at(vin, t) for t in times], "v(out)": [pwl_at(out, t) for t in times],
            "v(vdd)": [3.3] * len(times), "v(vddl)": [VDDL] * len(times), "v(en)": [VDDL] * len(times),
            "v(inp)": [1.65 + 0.5 * pwl_at(vin, t) for t in times],
            "v(inn)": [1.65 - 0.5 * pwl_at(vin, t) for t in times]}


DELAYS = {("lo", True): 4.0e-9, ("lo", False): 4.5e-9, ("mid", True): 4.2e-9,
          ("mid", False): 3.9e-9, ("hi", True): 5.2e-9, ("hi", False): 5.0e-9,
          ("5mv", True): 6.0e-9, ("5mv", False): 6.5e-9, ("100mv", True): 2.8e-9,
          ("100mv", False): 2.9e-9, ("ramp", True): 6.7e-9, ("ramp", False): 7.1e-9}


def test_transistor_delays_known_answer():
    data = tran_data(DELAYS)
    found = model.transistor_delays(data, model.input_crossings(data))
    for key, value in DELAYS.items():
        assert found[key] == pytest.approx(value, abs=2e-12), key


def test_transistor_delays_ignore_the_wrong_edge():
    # OUT falls where it should rise: the rising delay must not be read from it
    data = tran_data(DELAYS, wrong="5mv")
    with pytest.raises(model.BenchError):
        model.transistor_delays(data, model.input_crossings(data))


def test_input_crossing_missing():
    data = tran_data(DELAYS)
    data["vin"] = [-0.05] * len(data["time"])
    with pytest.raises(model.BenchError):
        model.input_crossings(data)


def test_read_tran_missing_and_garbled(tmp_path):
    with pytest.raises(model.measure.MeasureError):
        model.read_tran(str(tmp_path / "none.dat"))
    path = tmp_path / "t.dat"
    path.write_text("time vin v(out) v(vdd) v(vddl) v(en) v(inp) v(inn)\n0 0 0 3.3 1.2 0 1.6 1.7\n"
                    "1e-9 x 0 3.3 1.2 0 1.6 1.7\n")
    with pytest.raises(model.measure.MeasureError):
        model.read_tran(str(path))


# REPLAY
def test_replay_keeps_moves_en_and_the_last_point():
    times = [k * 0.1e-9 for k in range(50)]
    data = {"time": times, "v(vdd)": [3.3] * 50, "v(vddl)": [1.2] * 50,
            "v(en)": [0.0] * 20 + [1.2] * 30, "v(inp)": [1.6] * 40 + [1.7] * 10, "v(inn)": [1.7] * 50}
    lines = model.replay_lines(data)
    assert lines[0] == "0.0000 3.300000 1.200000 0 1.6000000 1.7000000"
    kept = {round(float(line.split()[0]), 1): line.split() for line in lines}
    # EN rising at 2 ns, INP moving at 4 ns, the last point, and a point at least every 1.1 ns
    assert kept[2.0][3] == "1"
    assert all(fields[3] == "0" for time, fields in kept.items() if time < 2.0)
    assert kept[4.0][4] == "1.7000000"
    assert 4.9 in kept
    times = sorted(kept)
    assert max(b - a for a, b in zip(times, times[1:])) <= 1.1 + 1e-6
    assert len(lines) <= 8


# MODEL OUTPUT
def model_log(delays, crossings):
    lines = ["edge 0.0000 0"]
    for key, (crossing, _) in sorted(crossings.items(), key=lambda item: item[1][0]):
        lines.append(f"edge {(crossing + delays[key]) * 1e9:.4f} {1 if key[1] else 0}")
    return "\n".join(lines + ["end 3000.0000"]) + "\n"


def test_model_delays_known_answer():
    data = tran_data(DELAYS)
    crossings = model.input_crossings(data)
    found = model.model_delays(model.model_edges(model_log(DELAYS, crossings)), crossings)
    for key, value in DELAYS.items():
        assert found[key] == pytest.approx(value, abs=1e-12), key


def test_model_delays_skip_an_edge_of_the_wrong_level():
    data = tran_data(DELAYS)
    crossings = model.input_crossings(data)
    start = crossings[("mid", True)][0]
    text = model_log(DELAYS, crossings).replace("end", f"edge {(start + 1e-9) * 1e9:.4f} 0\nend")
    edges = sorted(model.model_edges(text))
    assert model.model_delays(edges, crossings)[("mid", True)] == pytest.approx(4.2e-9, abs=1e-12)


def test_model_delays_missing_edge():
    data = tran_data(DELAYS)
    crossings = model.input_crossings(data)
    lines = model_log(DELAYS, crossings).splitlines()
    wanted = f"{(crossings[('ramp', False)][0] + DELAYS[('ramp', False)]) * 1e9:.4f}"
    text = "\n".join(line for line in lines if wanted not in line) + "\n"
    with pytest.raises(model.BenchError):
        model.model_delays(model.model_edges(text), crossings)


def test_model_edges_unknown_garbled_and_unfinished():
    with pytest.raises(model.BenchError):
        model.model_edges("edge 10.0000 x\nend 20.0000\n")
    with pytest.raises(model.BenchError):
        model.model_edges("edge 1o.0000 1\nend 20.0000\n")
    with pytest.raises(model.BenchError):
        model.model_edges("edge 10.0000 1\n")
    with pytest.raises(model.BenchError):
        model.model_edges("error: cannot open pins\nend 20.0000\n")


# WORST, ERROR AND RATIO
def test_worst_edge_both_orders():
    assert model.worst({("mid", True): 4e-9, ("mid", False): 3e-9}, "mid") == 4e-9
    assert model.worst({("mid", True): 3e-9, ("mid", False): 4e-9}, "mid") == 4e-9


def test_error_sign():
    assert model.error_pct(4.4e-9, 4.0e-9) == pytest.approx(10.0)
    assert model.error_pct(3.6e-9, 4.0e-9) == pytest.approx(-10.0)
    with pytest.raises(model.BenchError):
        model.error_pct(3.6e-9, 0.0)


def test_ratio_worse_edge_both_orders():
    rises = {("lo", True): 4e-9, ("mid", True): 4e-9, ("hi", True): 6e-9}
    falls = {("lo", False): 4e-9, ("mid", False): 5e-9, ("hi", False): 4e-9}
    assert model.ratio({**rises, **falls}) == pytest.approx(1.5)
    swapped = {(n, not r): v for (n, r), v in {**rises, **falls}.items()}
    assert model.ratio(swapped) == pytest.approx(1.5)


# GM RUN
def gm_of(vcm):
    return 300e-6 + 20e-6 * vcm


def test_gm_table_known_answer(tmp_path):
    vdd = 3.3
    sweep = [k * 0.01 for k in range(331)]
    rows = []
    for v in sweep:
        dplus = 0.5 * gm_of(v) * params.GM_DIFF + 1e-7
        dminus = -0.5 * gm_of(v) * params.GM_DIFF + 1e-7
        rows.append((v, dplus, dminus, 60e-6 - 1e-6 * v))
    path = tmp_path / "gm.dat"
    write(path, ["v-sweep", "dplus", "dminus", "itail"], rows)
    points, gm, tail = params.gm_table(str(path), vdd)
    assert points[0] == pytest.approx(0.1)
    assert points[8] == pytest.approx(1.65)
    assert points[-1] == pytest.approx(3.2)
    for v, g, i in zip(points, gm, tail):
        assert g == pytest.approx(gm_of(v), rel=1e-6)
        assert i == pytest.approx(60e-6 - 1e-6 * v, rel=1e-6)


def test_gm_table_short_sweep(tmp_path):
    path = tmp_path / "gm.dat"
    write(path, ["v-sweep", "dplus", "dminus", "itail"],
          [(k * 0.01, 3e-7, -3e-7, 6e-5) for k in range(200)])
    with pytest.raises(params.ParamError):
        params.gm_table(str(path), 3.3)


def test_gm_table_missing_column(tmp_path):
    path = tmp_path / "gm.dat"
    write(path, ["v-sweep", "dplus", "itail"], [(k * 0.01, 3e-7, 6e-5) for k in range(331)])
    with pytest.raises(params.measure.MeasureError):
        params.gm_table(str(path), 3.3)


def fold_log(vdd, delay, gm=340e-6, skip=None):
    """The gm run's fold lines for a current that lags its input by delay(vcm)."""
    lines = []
    for k, v in enumerate(params.grid(vdd)):
        if k != skip:
            h = gm * cmath.exp(-2j * math.pi * params.FOLD_CURRENT_FREQ * delay(v))
            lines.append(f"fold {v:.6g} {h.real:.9g} {h.imag:.9g}")
    return "\n".join(lines) + "\n"


def test_fold_delay_table_known_answer():
    delays = params.fold_delay_table(fold_log(3.3, lambda v: 0.6e-9 if v < 2 else 0.95e-9), 3.3)
    assert delays[0] == pytest.approx(0.6e-9, rel=2e-3)
    assert delays[8] == pytest.approx(0.6e-9, rel=2e-3)
    assert delays[-1] == pytest.approx(0.95e-9, rel=5e-3)


def test_fold_delay_table_missing_garbled_and_leading():
    with pytest.raises(params.ParamError):
        params.fold_delay_table(fold_log(3.3, lambda v: 0.6e-9, skip=4), 3.3)
    with pytest.raises(params.ParamError):
        params.fold_delay_table(fold_log(3.3, lambda v: 0.6e-9).replace("fold 0.1 ", "fold 0.1 x", 1), 3.3)
    with pytest.raises(params.ParamError):
        params.fold_delay_table(fold_log(3.3, lambda v: -0.6e-9), 3.3)
    with pytest.raises(params.ParamError):
        params.fold_delay_table(fold_log(3.3, lambda v: 0.6e-9, gm=-340e-6), 3.3)


# FOLD RUN
def test_node_capacitance_known_answer():
    resistance, capacitance = 33e3, 39e-15
    z = 1 / (1 / resistance + 2j * math.pi * 20e6 * capacitance)
    assert params.node_capacitance(z, 20e6) == pytest.approx(capacitance, rel=1e-9)
    with pytest.raises(params.ParamError):
        params.node_capacitance(complex(3e4, 5e3), 20e6)


def test_load_table_known_answer(tmp_path):
    # vo = 10 kOhm * I, so the table reads back I = vo / 10 kOhm
    currents = [k * 1e-6 for k in range(-100, 101)]
    path = tmp_path / "load.dat"
    write(path, ["i-sweep", "vov"], [(i, 1e4 * i) for i in currents])
    first, step, load = params.load_table(str(path))
    assert first == pytest.approx(-1.0)
    assert step == pytest.approx(2.0 / (params.LOAD_POINTS - 1))
    for k, value in enumerate(load):
        assert value == pytest.approx((first + k * step) / 1e4, abs=1e-12)


def test_load_table_rejects_a_falling_or_one_sided_sweep(tmp_path):
    path = tmp_path / "load.dat"
    write(path, ["i-sweep", "vov"], [(k * 1e-6, -1e4 * k * 1e-6) for k in range(-100, 101)])
    with pytest.raises(params.ParamError):
        params.load_table(str(path))
    write(path, ["i-sweep", "vov"], [(k * 1e-6, 1e4 * k * 1e-6) for k in range(1, 101)])
    with pytest.raises(params.ParamError):
        params.load_table(str(path))


def test_network_tau_known_answer():
    tau, f = 80e-12, 100e6
    h = 1 / (1 + 2j * math.pi * f * tau)
    assert params.network_tau(h, f) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(params.ParamError):
        params.network_tau(cmath.rect(1, 0.1), f)


def test_edge_delay_from_the_threshold():
    times = [k * 1e-10 for k in range(200)]
    vov = [(t - 5e-9) * 1e8 for t in times]                 # rises through zero at 5 ns
    out = [VDDL if t > 7.55e-9 else 0.0 for t in times]     # crosses VDDL/2 between 7.5 and 7.6 ns
    delay = params.edge_delay(times, vov, out, VDDL / 2, 1e-9, 19e-9, True)
    assert delay == pytest.approx(2.55e-9, abs=1e-12)
    with pytest.raises(params.ParamError):
        params.edge_delay(times, vov, out, VDDL / 2, 1e-9, 19e-9, False)


# FIRST INVERTER
def test_inverter_crossing_known_answer():
    # vo jumps to +10 mV: u climbs from -20 mV and crosses zero after tau ln(3)
    tau, step = 5e-9, 10e-12
    vov = [-0.2] * 100 + [0.01] * 2000
    k = params.inverter_crossing(vov, tau, 0.02, True, step)
    assert (k - 100) * step == pytest.approx(tau * math.log(3), abs=2 * step)
    # held below the threshold it never crosses
    assert params.inverter_crossing([-0.2] * 2000, tau, 0.02, True, step) is None


def test_fit_inverter_recovers_its_own_parameters():
    tau, span, delay, step = 6e-9, 0.015, 0.5e-9, 10e-12
    edges = []
    for rising in (True, False):
        sense = 1 if rising else -1
        for rate in (0.02e9, 0.1e9, 0.4e9):
            vov = [sense * max(-0.2, min(0.25, -0.2 + rate * k * step)) for k in range(3000)]
            crossing = params.inverter_crossing(vov, tau, span, rising, step)
            edges.append((rising, vov, crossing + round(delay / step)))
    for rising in (True, False):
        found = params.fit_inverter([edge for edge in edges if edge[0] == rising], step)
        # tau and span trade against each other a little over three edges
        assert found[0] == pytest.approx(tau, rel=0.25)
        assert found[1] == pytest.approx(span, rel=0.25)
        assert found[2] == pytest.approx(delay, abs=0.05e-9)
        assert found[3] < 0.03e-9


def test_fit_inverter_fails_when_no_pole_places_the_edges():
    vov = [-0.2] * 3000
    with pytest.raises(params.ParamError):
        params.fit_inverter([(True, vov, 1000)])


def path_data(tau=6e-9, span=0.02, delay=0.5e-9, level_down=0.3e-9, vdd=3.3):
    """A path run whose out_hv follows the clamped pole on vo, and OUT level_down after it.

    OUT is high from 360 ns after EN at 150 ns. Each step holds 60 ns of underdrive, with vo at
    its clamp and out_hv already the other way, then the step, in which vo ramps at a rate
    that grows with the overdrive."""
    step = params.FIT_STEP_S
    count = int(round(1500e-9 / step))
    times = [k * step for k in range(count)]
    vin, vov = [0.02] * count, [0.25] * count
    out_hv = [vdd if t >= 360e-9 else 0.0 for t in times]
    out = [VDDL if t >= 360e-9 else 0.0 for t in times]
    en = [VDDL if t > 150e-9 else 0.0 for t in times]
    for rising, overdrive, start in params.PATH_STEPS:
        sense = 1 if rising else -1
        clamp, other = (-0.2, 0.25) if rising else (0.25, -0.2)
        first = int(round(start / step))
        window = int(round(60e-9 / step))
        for k in range(first - window, first):
            vin[k], vov[k] = -sense * 0.1, clamp
            out_hv[k], out[k] = (0.0, 0.0) if rising else (vdd, VDDL)
        rate = 5e9 * overdrive
        for k in range(first, first + window):
            vin[k] = sense * overdrive
            moved = clamp + sense * rate * (k - first + 1) * step
            vov[k] = min(moved, other) if rising else max(moved, other)
        lead = first - int(round(params.FIT_LEAD_S / step))
        switch = lead + params.inverter_crossing(vov[lead:], tau, span, rising, step) + round(delay / step)
        for k in range(first, first + window):
            out_hv[k] = vdd * (rising if k >= switch else not rising)
            out[k] = VDDL * (rising if k >= switch + round(level_down / step) else not rising)
    return {"time": times, "vin": vin, "vov": vov, "out_hv": out_hv, "v(out)": out, "v(en)": en}


def test_path_transient_known_answer(tmp_path):
    data = path_data()
    path = tmp_path / "path.dat"
    columns = ["time", "vin", "vov", "out_hv", "v(out)", "v(en)"]
    write(path, columns, zip(*[data[c] for c in columns]))
    found = params.path_transient(str(path), 3.3, VDDL)
    for edge in ("RISE", "FALL"):
        assert found[f"T_LD_{edge}"] == pytest.approx(0.3e-9, abs=0.02e-9)
        assert found[f"T_HV_{edge}"] == pytest.approx(0.5e-9, abs=0.05e-9)
        assert found[f"fit_spread_{edge.lower()}"] < 0.03e-9
    assert found["T_ENABLE"] == pytest.approx(210e-9, abs=0.05e-9)


def test_path_transient_missing_column(tmp_path):
    path = tmp_path / "path.dat"
    write(path, ["time", "vin", "vov", "v(out)", "v(en)"], [(0, 0, 0, 0, 0), (1e-9, 0, 0, 0, 0)])
    with pytest.raises(params.measure.MeasureError):
        params.path_transient(str(path), 3.3, VDDL)


def test_log_figures():
    text = "Doing analysis\nvos_v               =  3.762953e-05\nvos_v = 3.76295E-05\nswing = 0.2\n"
    assert params.log_figures(text, ["vos_v", "swing"]) == {"vos_v": 3.76295e-05, "swing": 0.2}
    with pytest.raises(params.ParamError):
        params.log_figures(text, ["vos_v", "c_fold"])
    with pytest.raises(params.ParamError):
        params.log_figures("vos_v = \nswing = nan\n", ["swing"])
