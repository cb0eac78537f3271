import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402

VDDL = 1.2


def write(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def grid(stop, step):
    return [i * step for i in range(int(round(stop / step)) + 1)]


# ENABLE
def enable_wave(settle, glitch=None, high=True):
    times = grid(3e-6, 1e-9)
    en = [VDDL if t >= 1e-6 else 0.0 for t in times]
    level = VDDL if high else 0.0
    out = []
    for t in times:
        value = level if t >= 1e-6 + settle else (0.0 if high else VDDL)
        if glitch and abs(t - glitch) < 2e-9:
            value = VDDL - level
        out.append(value)
    return times, en, out


def test_valid_time_known_answer(tmp_path):
    times, en, out = enable_wave(300e-9)
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    t_valid = measure.enable_case(str(path), VDDL, True)
    assert t_valid == pytest.approx(300e-9, abs=2e-9)


def test_valid_time_never_leaves_band(tmp_path):
    times, en, out = enable_wave(-1e-6, high=False)
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    assert measure.enable_case(str(path), VDDL, False) == 0.0


def test_valid_time_planted_glitch(tmp_path):
    times, en, out = enable_wave(100e-9, glitch=1.6e-6)
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    assert measure.enable_case(str(path), VDDL, True) == pytest.approx(602e-9, abs=3e-9)


def test_valid_time_wrong_polarity_never_settles(tmp_path):
    times, en, out = enable_wave(200e-9, high=True)
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    assert measure.enable_case(str(path), VDDL, False) == pytest.approx(2e-6, abs=2e-9)


def test_valid_time_garbled_file(tmp_path):
    path = tmp_path / "e.dat"
    path.write_text("time v(en) v(out)\n0 0 0\n1e-9 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.enable_case(str(path), VDDL, True)


def test_enable_main_takes_worst_case(tmp_path, monkeypatch, capsys):
    settles = {"lo": (400e-9, 100e-9), "mid": (50e-9, 20e-9), "hi": (10e-9, 700e-9)}
    for vcm, (pos, neg) in settles.items():
        for sign, settle, high in (("pos", pos, True), ("neg", neg, False)):
            times, en, out = enable_wave(settle, high=high)
            write(tmp_path / f"enable_{vcm}_{sign}.dat", ["time", "v(en)", "v(out)"], zip(times, en, out))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    assert measure.main(["measure.py", "enable"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["t_valid_ns"]) == pytest.approx(700, abs=3)
    assert float(printed["t_valid_lo_pos_ns"]) == pytest.approx(400, abs=3)
    # each low case starts high here and falls once after EN
    assert printed["out_extra_edges"] == "3"


def test_enable_missing_case_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    assert measure.main(["measure.py", "enable"]) == 1


def test_extra_edges_clean_rise(tmp_path):
    times, en, out = enable_wave(300e-9)
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    assert measure.enable_extra_edges(str(path), VDDL, True) == 0


def test_extra_edges_glitch_counts_two(tmp_path):
    times, en, out = enable_wave(100e-9, glitch=1.6e-6)
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    assert measure.enable_extra_edges(str(path), VDDL, True) == 2


def test_extra_edges_low_case_pulse(tmp_path):
    times = grid(3e-6, 1e-9)
    en = [VDDL if t >= 1e-6 else 0.0 for t in times]
    out = [VDDL if 1.1e-6 <= t < 1.15e-6 else 0.0 for t in times]
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    assert measure.enable_extra_edges(str(path), VDDL, False) == 2
    assert measure.enable_extra_edges(str(path), VDDL, True) == 1


def test_extra_edges_before_enable_not_counted(tmp_path):
    times = grid(3e-6, 1e-9)
    en = [VDDL if t >= 1e-6 else 0.0 for t in times]
    out = [VDDL if 0.5e-6 <= t < 0.6e-6 else 0.0 for t in times]
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    assert measure.enable_extra_edges(str(path), VDDL, False) == 0


def test_extra_edges_no_enable_edge_fails(tmp_path):
    times = grid(3e-6, 1e-9)
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, [0.0] * len(times), [0.0] * len(times)))
    with pytest.raises(measure.MeasureError):
        measure.enable_extra_edges(str(path), VDDL, False)


# FUNCTION
def triangle(t, period=1e-6, amplitude=0.1):
    phase = (t % period) / period
    return amplitude * (1 - 4 * phase) if phase < 0.5 else amplitude * (-3 + 4 * phase)


def function_wave(delay=5e-9, invert=False, drop=None, glitch=None):
    times = grid(6e-6, 1e-9)
    en = [VDDL if t >= 1e-6 else 0.0 for t in times]
    vid = [triangle(t) for t in times]
    out = []
    for t, e in zip(times, en):
        decision = triangle(t - delay) > 0
        if invert:
            decision = not decision
        if drop and drop[0] <= t <= drop[1]:
            decision = False
        if glitch and abs(t - glitch) < 2e-9:
            decision = not decision
        out.append(VDDL if (decision and e > 0) else 0.0)
    return times, vid, out, en


def test_function_clean_run():
    result = measure.decision_errors(*function_wave(), VDDL)
    assert result["errors"] == 0
    assert result["edges_expected"] == 8
    assert result["edges_seen"] == 8


def test_function_swapped_polarity():
    result = measure.decision_errors(*function_wave(invert=True), VDDL)
    assert result["wrong"] >= 8
    assert result["errors"] >= 16


def test_function_late_edges_fail():
    # 100 mV at 1 MHz crosses at 0.4 mV/ns, so the window is 37.5 ns early and 47.5 ns late
    assert measure.decision_errors(*function_wave(delay=40e-9), VDDL)["errors"] == 0
    result = measure.decision_errors(*function_wave(delay=95e-9), VDDL)
    assert result["missing"] == 8 and result["extra"] == 8


def test_function_missing_edge():
    # one high pulse removed: its rising and falling edges are missing
    result = measure.decision_errors(*function_wave(drop=(3.7e-6, 4.3e-6)), VDDL)
    assert result["missing"] == 2 and result["extra"] == 0 and result["wrong"] == 1


def test_function_glitch_is_extra():
    result = measure.decision_errors(*function_wave(glitch=3.95e-6), VDDL)
    assert result["extra"] == 2 and result["missing"] == 0


def test_function_out_high_while_disabled():
    times, vid, out, en = function_wave()
    out = [VDDL if t < 0.5e-6 else v for t, v in zip(times, out)]
    result = measure.decision_errors(times, vid, out, en, VDDL)
    assert result["wrong"] == 1


def test_function_garbled_file(tmp_path):
    path = tmp_path / "function.dat"
    path.write_text("time v(inp) v(inn) v(out) v(en)\n0 0 0 0 0\n1e-9 0 zero 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.function_run(str(path), VDDL)


def test_function_missing_column(tmp_path):
    path = tmp_path / "function.dat"
    write(path, ["time", "v(inp)", "v(out)", "v(en)"], [(0, 0, 0, 0), (1e-9, 0, 0, 0)])
    with pytest.raises(measure.MeasureError):
        measure.function_run(str(path), VDDL)


def test_function_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.function_run(str(tmp_path / "none.dat"), VDDL)
