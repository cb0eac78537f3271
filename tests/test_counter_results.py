import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import counter  # noqa: E402

KNOWN = os.path.join(os.path.dirname(__file__), "cases", "counter_results.xml")


def known_text():
    with open(KNOWN) as handle:
        return handle.read()


def write(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    return path


# KNOWN ANSWER
def test_known_results_give_two_failures():
    assert counter.read_results(KNOWN) == ["slow_loop/freq_mhz=7.0", "test_mode"]


def test_all_passed(tmp_path):
    text = known_text()
    for element in ('<failure message="7.0 MHz loop: COUNT 4, expected 5.60 within 1" />',
                    '<error message="TypeError: unsupported operand" />'):
        assert element in text
        text = text.replace(element, "")
    assert counter.read_results(write(tmp_path, text)) == []


def test_skipped_case_counts_as_failed(tmp_path):
    text = known_text().replace('name="dead_loop" time="0.010">',
                                'name="dead_loop" time="0.010"><skipped />')
    assert "dead_loop" in counter.read_results(write(tmp_path, text))


# MISSING OR GARBLED
def test_missing_file(tmp_path):
    with pytest.raises(counter.ResultsError):
        counter.read_results(tmp_path / "results.xml")


def test_truncated_file(tmp_path):
    text = known_text()
    with pytest.raises(counter.ResultsError):
        counter.read_results(write(tmp_path, text[: len(text) // 2]))


def test_empty_file(tmp_path):
    with pytest.raises(counter.ResultsError):
        counter.read_results(write(tmp_path, ""))


def test_missing_case(tmp_path):
    lines = [line for line in known_text().splitlines() if 'name="saturation"' not in line]
    with pytest.raises(counter.ResultsError, match="saturation"):
        counter.read_results(write(tmp_path, "\n".join(lines)))


def test_unlisted_case(tmp_path):
    text = known_text().replace('name="saturation"', 'name="saturation_renamed"')
    with pytest.raises(counter.ResultsError, match="saturation_renamed"):
        counter.read_results(write(tmp_path, text))


def test_repeated_case(tmp_path):
    line = next(line for line in known_text().splitlines() if 'name="two_windows"' in line)
    text = known_text().replace(line, line + "\n" + line)
    with pytest.raises(counter.ResultsError, match="twice"):
        counter.read_results(write(tmp_path, text))


# DRIVER EXIT
def test_driver_fails_without_results(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(counter, "ensure_cocotb", lambda: None)
    monkeypatch.setattr(counter, "run", lambda: tmp_path / "results.xml")
    assert counter.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_driver_fails_when_simulation_fails(monkeypatch, capsys):
    def crash():
        raise RuntimeError("Command failed with return code: 1")

    monkeypatch.setattr(counter, "ensure_cocotb", lambda: None)
    monkeypatch.setattr(counter, "run", crash)
    assert counter.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_driver_prints_failures(monkeypatch, capsys):
    monkeypatch.setattr(counter, "ensure_cocotb", lambda: None)
    monkeypatch.setattr(counter, "run", lambda: KNOWN)
    assert counter.main() == 0
    assert "failures = 2" in capsys.readouterr().out.splitlines()
