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
def tran_wave(delays, step=0.01e-9):
    """vin steps at the deck's times; OUT crosses VDDL/2 the given delay after vin crosses zero."""
    edges = []
    for name, rise, fall in model.TRAN_STEPS:
        edges.append((rise, 1, delays[(name, True)]))
        edges.append((fall, 0, delays[(name, False)]))
    times = [k * step for k in range(int(1850e-9 / step))]
    vin, out = [], []
    for t in times:
        level, vid = 0, -0.1
        for start, value, delay in edges:
            if t >= start:
                vid = 0.02 if value else -0.02
            # 0.2 ns input edge, 0.1 ns output ramp through VDDL/2
            if t >= start + 0.1e-9 + delay - 0.05e-9:
                level = value
        vin.append(vid)
        out.append(level * VDDL)
    # make the crossings linear so that their times interpolate exactly
    for start, value, delay in edges:
        cross = start + 0.1e-9
        for k, t in enumerate(times):
            if cross - 0.1e-9 <= t <= cross + 0.1e-9:
                vin[k] = (t - cross) / 0.1e-9 * 0.02 * (1 if value else -1)
            if cross + delay - 0.05e-9 <= t <= cross + delay + 0.05e-9:
                share = (t - (cross + delay - 0.05e-9)) / 0.1e-9
                out[k] = VDDL * (share if value else 1 - share)
    return times, vin, out


DELAYS = {("lo", True): 4.0e-9, ("lo", False): 4.5e-9, ("mid", True): 4.2e-9,
          ("mid", False): 3.9e-9, ("hi", True): 5.2e-9, ("hi", False): 5.0e-9}


def test_transistor_delays_known_answer(tmp_path):
    times, vin, out = tran_wave(DELAYS)
    path = tmp_path / "t.dat"
    write(path, ["time", "vin", "v(out)", "v(vddl)"], zip(times, vin, out, [VDDL] * len(times)))
    found = model.transistor_delays(str(path))
    for key, value in DELAYS.items():
        assert found[key] == pytest.approx(value, abs=2e-12), key


def test_transistor_delays_ignore_the_wrong_edge(tmp_path):
    # OUT falls where it should rise: the rising delay must not be read from it
    times, vin, out = tran_wave(DELAYS)
    out = [VDDL - v if 600e-9 < t < 760e-9 else v for t, v in zip(times, out)]
    path = tmp_path / "t.dat"
    write(path, ["time", "vin", "v(out)", "v(vddl)"], zip(times, vin, out, [VDDL] * len(times)))
    with pytest.raises(params.ParamError):
        model.transistor_delays(str(path))


def test_transistor_delays_missing_file(tmp_path):
    with pytest.raises(model.measure.MeasureError):
        model.transistor_delays(str(tmp_path / "none.dat"))


def test_transistor_delays_garbled_file(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("time vin v(out) v(vddl)\n0 0 0 1.2\n1e-9 x 0 1.2\n")
    with pytest.raises(model.measure.MeasureError):
        model.transistor_delays(str(path))


# MODEL OUTPUT TIMES
MODEL_LOG = """edge 1100.0000 1
step lo 1250.0000 1
edge 1254.0000 1
step lo 1450.0000 0
edge 1452.5000 0
step mid 1700.0000 1
edge 1703.0000 1
step mid 1900.0000 0
edge 1906.0000 0
step hi 2150.0000 1
edge 2155.0000 1
step hi 2350.0000 0
edge 2354.0000 0
end 2450.0000
"""


def test_model_delays_known_answer():
    found = model.model_delays(MODEL_LOG)
    assert found[("lo", True)] == pytest.approx(4.0e-9)
    assert found[("lo", False)] == pytest.approx(2.5e-9)
    assert found[("mid", True)] == pytest.approx(3.0e-9)
    assert found[("mid", False)] == pytest.approx(6.0e-9)
    assert found[("hi", True)] == pytest.approx(5.0e-9)
    assert found[("hi", False)] == pytest.approx(4.0e-9)


def test_model_delays_skip_an_edge_of_the_wrong_level():
    text = MODEL_LOG.replace("edge 1254.0000 1", "edge 1251.0000 0\nedge 1254.0000 1")
    assert model.model_delays(text)[("lo", True)] == pytest.approx(4.0e-9)


def test_model_delays_missing_edge():
    with pytest.raises(model.BenchError):
        model.model_delays(MODEL_LOG.replace("edge 1906.0000 0\n", ""))


def test_model_delays_garbled_and_unfinished():
    with pytest.raises(model.BenchError):
        model.model_delays(MODEL_LOG.replace("edge 1703.0000 1", "edge 17o3.0000 1"))
    with pytest.raises(model.BenchError):
        model.model_delays(MODEL_LOG.replace("end 2450.0000\n", ""))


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
def test_node_rc_known_answer():
    resistance, capacitance = 33e3, 39e-15

    def z(f):
        return 1 / (1 / resistance + 2j * math.pi * f * capacitance)

    found_r, found_c = params.node_rc(z(1e3), z(20e6), 20e6)
    assert found_r == pytest.approx(resistance, rel=1e-9)
    assert found_c == pytest.approx(capacitance, rel=1e-9)


def test_node_rc_rejects_an_inductive_node():
    with pytest.raises(params.ParamError):
        params.node_rc(complex(33e3, 0), complex(3e4, 5e3), 20e6)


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


def test_log_figures():
    text = "Doing analysis\nvos_v               =  3.762953e-05\nvos_v = 3.76295E-05\nswing = 0.2\n"
    assert params.log_figures(text, ["vos_v", "swing"]) == {"vos_v": 3.76295e-05, "swing": 0.2}
    with pytest.raises(params.ParamError):
        params.log_figures(text, ["vos_v", "c_fold"])
    with pytest.raises(params.ParamError):
        params.log_figures("vos_v = \nswing = nan\n", ["swing"])
