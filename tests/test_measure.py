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
    # a low case that starts high and falls once has settled with its one edge
    assert printed["enable_edges"] == "0"
    assert printed["enable_edges_hi_neg"] == "0"


def test_enable_missing_case_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    assert measure.main(["measure.py", "enable"]) == 1


def test_enable_edges_clean_rise(tmp_path):
    times, en, out = enable_wave(300e-9)
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    assert measure.enable_edges(str(path), VDDL, True) == 0


def test_enable_edges_glitch_counts_two(tmp_path):
    times, en, out = enable_wave(100e-9, glitch=1.6e-6)
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    assert measure.enable_edges(str(path), VDDL, True) == 2


def test_enable_edges_low_case_pulse(tmp_path):
    times = grid(3e-6, 1e-9)
    en = [VDDL if t >= 1e-6 else 0.0 for t in times]
    out = [VDDL if 1.1e-6 <= t < 1.15e-6 else 0.0 for t in times]
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    assert measure.enable_edges(str(path), VDDL, False) == 2
    # a case that ends on the wrong level has no settling edge
    assert measure.enable_edges(str(path), VDDL, True) == 2


def test_enable_edges_before_enable_not_counted(tmp_path):
    times = grid(3e-6, 1e-9)
    en = [VDDL if t >= 1e-6 else 0.0 for t in times]
    out = [VDDL if 0.5e-6 <= t < 0.6e-6 else 0.0 for t in times]
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    assert measure.enable_edges(str(path), VDDL, False) == 0


def test_enable_edges_no_enable_edge_fails(tmp_path):
    times = grid(3e-6, 1e-9)
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, [0.0] * len(times), [0.0] * len(times)))
    with pytest.raises(measure.MeasureError):
        measure.enable_edges(str(path), VDDL, False)


def test_enable_edges_rise_fall_rise(tmp_path):
    times = grid(3e-6, 1e-9)
    en = [VDDL if t >= 1e-6 else 0.0 for t in times]
    out = [VDDL if 1.1e-6 <= t < 1.15e-6 or t >= 1.3e-6 else 0.0 for t in times]
    path = tmp_path / "e.dat"
    write(path, ["time", "v(en)", "v(out)"], zip(times, en, out))
    assert measure.enable_edges(str(path), VDDL, True) == 2
    assert measure.enable_edges(str(path), VDDL, False) == 3


def test_enable_main_sums_edges(tmp_path, monkeypatch, capsys):
    times = grid(3e-6, 1e-9)
    en = [VDDL if t >= 1e-6 else 0.0 for t in times]
    for vcm in ("lo", "mid", "hi"):
        for sign in ("pos", "neg"):
            if (vcm, sign) == ("mid", "pos"):
                out = [VDDL if 1.1e-6 <= t < 1.15e-6 or t >= 1.3e-6 else 0.0 for t in times]
            elif (vcm, sign) == ("lo", "neg"):
                out = [VDDL if 1.1e-6 <= t < 1.15e-6 else 0.0 for t in times]
            else:
                out = [VDDL if sign == "pos" and t >= 1.2e-6 else 0.0 for t in times]
            write(tmp_path / f"enable_{vcm}_{sign}.dat", ["time", "v(en)", "v(out)"], zip(times, en, out))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    assert measure.main(["measure.py", "enable"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert printed["enable_edges_mid_pos"] == "2"
    assert printed["enable_edges_lo_neg"] == "2"
    assert printed["enable_edges_hi_pos"] == "0"
    assert printed["enable_edges"] == "4"
    assert printed["out_extra_edges"] == "4"


# POWER-UP
VDD = 3.3


def powerup_wave(order, out_at, ramp=1e-6):
    """Supplies ramped one after the other (order 0 VDDL first, 1 VDD first) or together."""
    times = grid(2 * ramp + 1.5e-6, ramp / 1000)
    start_vdd = ramp if order == 0 else 0.0
    start_vddl = ramp if order == 1 else 0.0

    def ramp_to(t, start, final):
        return final * min(1.0, max(0.0, (t - start) / ramp))

    vdd = [ramp_to(t, start_vdd, VDD) for t in times]
    vddl = [ramp_to(t, start_vddl, VDDL) for t in times]
    out = [v if out_at(t) else 0.0 for t, v in zip(times, vddl)]
    return times, vdd, vddl, out


def test_powerup_edges_high_while_vdd_absent(tmp_path):
    # OUT follows VDDL up and falls when VDD arrives
    times, vdd, vddl, out = powerup_wave(0, lambda t: t < 1.5e-6)
    assert measure.powerup_edges(times, vddl, out, VDDL) == 2


def test_powerup_edges_quiet(tmp_path):
    times, vdd, vddl, out = powerup_wave(2, lambda t: False)
    assert measure.powerup_edges(times, vddl, out, VDDL) == 0


def test_powerup_time_after_last_supply(tmp_path):
    # VDD first, so the last supply is up at 2 us, and OUT rises at 2.4 us
    times, vdd, vddl, out = powerup_wave(1, lambda t: t >= 2.4e-6)
    path = tmp_path / "p.dat"
    write(path, ["time", "v(vdd)", "v(vddl)", "v(out)"], zip(times, vdd, vddl, out))
    edges, t_high = measure.powerup_case(str(path), VDD, VDDL, True)
    assert edges == 0
    assert t_high == pytest.approx(0.4e-6, abs=0.01e-6)
    edges, t_high = measure.powerup_case(str(path), VDD, VDDL, False)
    assert edges == 1


def test_powerup_cut_short_fails(tmp_path):
    # an aborted run: the file stops 0.5 us after the last supply is up
    times, vdd, vddl, out = powerup_wave(0, lambda t: False)
    rows = [row for row in zip(times, vdd, vddl, out) if row[0] <= 2.5e-6]
    path = tmp_path / "p.dat"
    write(path, ["time", "v(vdd)", "v(vddl)", "v(out)"], rows)
    with pytest.raises(measure.MeasureError):
        measure.powerup_case(str(path), VDD, VDDL, False)


def test_powerup_supply_short_fails():
    times = grid(1e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.supply_up_time(times, [0.5 * VDD] * len(times), VDD)


def slow_wave(falling, out_at, stop=20e-6):
    """VDDL up at 1 us; VDD to 1.6 V and slowly up, or up and slowly down to 1.6 V from 3 us."""
    times = grid(stop, 10e-9)
    vddl = [VDDL * min(1.0, t / 1e-6) for t in times]
    if falling:
        vdd = [VDD * min(1.0, t / 1e-6) if t < 3e-6 else max(1.6, VDD - (t - 3e-6) * 0.1e6)
               for t in times]
    else:
        vdd = [1.6 * min(1.0, t / 1e-6) if t < 1e-6 else min(VDD, 1.6 + (t - 1e-6) * 0.2e6)
               for t in times]
    out = [v if out_at(t) else 0.0 for t, v in zip(times, vddl)]
    return times, vdd, vddl, out


def write_slow(path, falling, out_at):
    times, vdd, vddl, out = slow_wave(falling, out_at)
    write(path, ["time", "v(vdd)", "v(vddl)", "v(out)"], zip(times, vdd, vddl, out))


def test_slow_ramp_one_edge_each_way(tmp_path):
    write_slow(tmp_path / "r.dat", False, lambda t: t > 6e-6)
    assert measure.slow_ramp_edges(str(tmp_path / "r.dat"), VDD, VDDL, False) == (1, 0)
    write_slow(tmp_path / "f.dat", True, lambda t: 1.5e-6 < t < 12e-6)
    assert measure.slow_ramp_edges(str(tmp_path / "f.dat"), VDD, VDDL, True) == (2, 0)


def test_slow_ramp_chatter_counts(tmp_path):
    # three extra edges on the fall: OUT drops at 12 us, returns for 100 ns at 12.3 us and 12.6 us
    write_slow(tmp_path / "f.dat", True,
               lambda t: 1.5e-6 < t < 12e-6 or 12.3e-6 < t < 12.4e-6 or 12.6e-6 < t < 12.7e-6)
    assert measure.slow_ramp_edges(str(tmp_path / "f.dat"), VDD, VDDL, True) == (6, 4)


def test_slow_ramp_flag_never_clears(tmp_path):
    write_slow(tmp_path / "f.dat", True, lambda t: t > 1.5e-6)
    assert measure.slow_ramp_edges(str(tmp_path / "f.dat"), VDD, VDDL, True) == (1, 1)


def test_slow_ramp_out_low_before_the_fall(tmp_path):
    # OUT rises only after VDD starts to fall and then drops: two edges, but the start is wrong
    write_slow(tmp_path / "f.dat", True, lambda t: 4e-6 < t < 12e-6)
    assert measure.slow_ramp_edges(str(tmp_path / "f.dat"), VDD, VDDL, True) == (2, 1)


def test_slow_ramp_cut_short_fails(tmp_path):
    times, vdd, vddl, out = slow_wave(True, lambda t: False)
    rows = [row for row in zip(times, vdd, vddl, out) if row[0] <= 8e-6]
    write(tmp_path / "f.dat", ["time", "v(vdd)", "v(vddl)", "v(out)"], rows)
    with pytest.raises(measure.MeasureError):
        measure.slow_ramp_edges(str(tmp_path / "f.dat"), VDD, VDDL, True)


def test_powerup_main_sums_orders(tmp_path, monkeypatch, capsys):
    for ramp in ("1e-6", "1e-4"):
        for order in ("0", "1", "2"):
            for mv in ("-20", "20"):
                if mv == "-20" and (order, ramp) == ("1", "1e-4"):
                    at = lambda t: 150e-6 < t < 151e-6  # noqa: E731
                elif mv == "-20":
                    at = lambda t: False  # noqa: E731
                elif (order, ramp) == ("0", "1e-6"):
                    at = lambda t: t > 2.7e-6  # noqa: E731
                else:
                    last = float(ramp) * (1 if order == "2" else 2)
                    at = lambda t, last=last: t > last + 0.1e-6  # noqa: E731
                times, vdd, vddl, out = powerup_wave(int(order), at, float(ramp))
                write(tmp_path / f"powerup_{order}_{ramp}_{mv}.dat", ["time", "v(vdd)", "v(vddl)", "v(out)"],
                      zip(times, vdd, vddl, out))
    write_slow(tmp_path / "powerup_slow_1_2e-5.dat", False, lambda t: t > 6e-6)
    write_slow(tmp_path / "powerup_slow_1_4e-5.dat", False, lambda t: t > 6e-6 and not 7e-6 < t < 7.1e-6)
    write_slow(tmp_path / "powerup_slow_-1_2e-5.dat", True, lambda t: 1.5e-6 < t < 12e-6)
    write_slow(tmp_path / "powerup_slow_-1_4e-5.dat", True, lambda t: 1.5e-6 < t < 12e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    assert measure.main(["measure.py", "powerup"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert printed["powerup_edges"] == "2"
    assert printed["slow_rise_40us_edges"] == "3"
    assert printed["powerup_slow_edges"] == "2"
    assert printed["edges_vdd_first_100us"] == "2"
    assert float(printed["powerup_t_high_ns"]) == pytest.approx(700, abs=5)
    assert float(printed["t_high_vddl_first_1us_ns"]) == pytest.approx(700, abs=5)


def test_powerup_main_missing_case_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    assert measure.main(["measure.py", "powerup"]) == 1


# COMMON-MODE SLEW
def slew_wave(out_at):
    """+20 mV until 800 ns, then -20 mV; OUT as out_at says."""
    times = grid(1.2e-6, 0.5e-9)
    vid = [0.02 if t < 800e-9 else -0.02 for t in times]
    out = [VDDL if out_at(t) else 0.0 for t in times]
    return times, vid, out


def test_false_edges_clean():
    times, vid, out = slew_wave(lambda t: t < 804e-9)
    assert measure.false_edges(times, vid, out, VDDL, 450e-9) == 0


def test_false_edges_pulse_during_ramp():
    # a low pulse of 2 ns at 505 ns while +20 mV is held
    times, vid, out = slew_wave(lambda t: t < 804e-9 and not 505e-9 <= t < 507e-9)
    assert measure.false_edges(times, vid, out, VDDL, 450e-9) == 2


def test_false_edges_missing_and_late():
    # OUT never falls: one missing edge; OUT falls 30 ns late: missing plus one unmatched
    times, vid, out = slew_wave(lambda t: True)
    assert measure.false_edges(times, vid, out, VDDL, 450e-9) == 1
    times, vid, out = slew_wave(lambda t: t < 830e-9)
    assert measure.false_edges(times, vid, out, VDDL, 450e-9) == 2


def test_false_edges_wrong_sense_and_start():
    # OUT low from the start, then a rise at the intended fall
    times, vid, out = slew_wave(lambda t: t >= 804e-9)
    assert measure.false_edges(times, vid, out, VDDL, 450e-9) == 3


def test_false_edges_start_outside_fails():
    times, vid, out = slew_wave(lambda t: True)
    with pytest.raises(measure.MeasureError):
        measure.false_edges(times, vid, out, VDDL, 2e-6)


def test_cmslew_main(tmp_path, monkeypatch, capsys):
    times, vid, out = slew_wave(lambda t: t < 804e-9 and not 600e-9 <= t < 602e-9)
    rows = zip(times, [0.5 + v / 2 for v in vid], [0.5 - v / 2 for v in vid], out)
    write(tmp_path / "cmslew.dat", ["time", "v(sp)", "v(sn)", "v(out)"], rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    assert measure.main(["measure.py", "cmslew"]) == 0
    assert capsys.readouterr().out.strip() == "cm_slew_edges = 2"


def test_cmslew_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    assert measure.main(["measure.py", "cmslew"]) == 1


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


# RECOVERY
def step_wave(t_in, t_out, rising, extra=None):
    """vid from -100 mV to +20 mV (or the reverse) crossing at t_in; OUT switching at t_out."""
    times = grid(25e-9, 20e-12)
    sign = 1 if rising else -1
    vid = [sign * (0.02 if t >= t_in else -0.1) for t in times]
    out = []
    for t in times:
        high = (t >= t_out) == rising
        if extra and extra[0] <= t < extra[1]:
            high = not high
        out.append(VDDL if high else 0.0)
    return times, vid, out


def test_recovery_vcms():
    assert measure.recovery_vcms(3.0) == pytest.approx([0.1 + 0.2 * k for k in range(15)])
    levels = measure.recovery_vcms(3.3)
    assert len(levels) == 17
    assert levels[-2:] == pytest.approx([3.1, 3.2])
    assert measure.recovery_vcms(3.6)[-1] == pytest.approx(3.5)
    with pytest.raises(measure.MeasureError):
        measure.recovery_vcms(0.1)


def test_decision_delay_both_edges():
    times, vid, out = step_wave(3e-9, 9.5e-9, True)
    assert measure.decision_delay(times, vid, out, VDDL, 2e-9, True) == pytest.approx(6.5e-9, abs=0.05e-9)
    times, vid, out = step_wave(3e-9, 6e-9, False)
    assert measure.decision_delay(times, vid, out, VDDL, 2e-9, False) == pytest.approx(3e-9, abs=0.05e-9)


def test_decision_delay_swapped_edge_fails():
    times, vid, out = step_wave(3e-9, 9.5e-9, True)
    with pytest.raises(measure.MeasureError):
        measure.decision_delay(times, vid, out, VDDL, 2e-9, False)


def test_decision_delay_counts_to_last_edge():
    # OUT rises at 7 ns, drops back between 8 and 11 ns, so it settles at 11 ns
    times, vid, out = step_wave(3e-9, 7e-9, True, extra=(8e-9, 11e-9))
    assert measure.decision_delay(times, vid, out, VDDL, 2e-9, True) == pytest.approx(8e-9, abs=0.05e-9)


def test_decision_delay_never_switches():
    times, vid, out = step_wave(3e-9, 30e-9, True)
    with pytest.raises(measure.MeasureError):
        measure.decision_delay(times, vid, out, VDDL, 2e-9, True)


def write_recovery(folder, deck, vdd, delays):
    """One file a case; delays maps (name, k) to the delay, 5 ns where not given."""
    names = ["pl_rise", "pl_fall"] + [name for name, _, _ in measure.RECOVERY_CASES[deck]]
    for k, vcm in enumerate(measure.recovery_vcms(vdd)):
        for name in names:
            rising = name.endswith("rise")
            times, vid, out = step_wave(3e-9, 3e-9 + delays.get((name, k), 5e-9), rising)
            inp = [vcm + v / 2 for v in vid]
            inn = [vcm - v / 2 for v in vid]
            write(folder / f"recovery_{name}_{k}.dat", ["time", "v(inp)", "v(inn)", "v(out)"],
                  zip(times, inp, inn, out))


@pytest.mark.parametrize("order", [0, 1])
def test_recovery_main_worst_and_ratio(tmp_path, monkeypatch, capsys, order):
    cases = [(("lo_rise", 14), 9e-9), (("lo_fall", 3), 12e-9)]
    if order:
        cases = [(("lo_rise", 14), 12e-9), (("lo_fall", 3), 9e-9)]
    delays = dict(cases)
    delays[("pl_fall", 3)] = 6e-9
    write_recovery(tmp_path, "low", 3.0, delays)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    assert measure.main(["measure.py", "recovery", "low"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["overload_max_ns"]) == pytest.approx(12, abs=0.05)
    assert float(printed["lo_rise_2p9_ns"]) == pytest.approx(12 if order else 9, abs=0.05)
    # 12 ns against 5 ns at 2.9 V, or 12 ns against the 6 ns plain fall at 0.7 V
    assert float(printed["overload_ratio"]) == pytest.approx(2.4 if order else 2.0, abs=0.01)


def test_recovery_main_missing_case_fails(tmp_path, monkeypatch):
    write_recovery(tmp_path, "top", 3.0, {})
    os.remove(tmp_path / "recovery_hi_rise_14.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    assert measure.main(["measure.py", "recovery", "top"]) == 1


def test_recovery_main_unknown_deck():
    assert measure.main(["measure.py", "recovery", "middle"]) == 2
