"""Corner crossings log reader"""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

ROW = "row settle, met: 25.5605 ns (at most 80) at cold_slow"


def write_log(folder, bench, corner, *lines):
    (folder / f"{corner}.{bench}.log").write_text("".join(line + "\n" for line in lines))


def test_figures_read(tmp_path):
    write_log(tmp_path, "system", "cold_slow", "spice: started", "system cold_slow: settle_ns=25.561, amp_v=0.418..0.41807", ROW,
              "Not a sign-off. Configured netlists; runs in build/crossings")
    corner, bench, figures, reason = crossings.result("cold_slow", "system", tmp_path)
    assert (corner, bench, reason) == ("cold_slow", "system", "")
    assert figures == f"settle_ns=25.561, amp_v=0.418..0.41807; {ROW}"


def test_fault_in_place_of_figures(tmp_path):
    write_log(tmp_path, "tune", "cold_slow", "tune cold_slow: ngspice: timestep too small; see run.log", "Not a sign-off.")
    assert crossings.result("cold_slow", "tune", tmp_path) == ("cold_slow", "tune", None, "ngspice: timestep too small; see run.log")


def test_no_figure_printed(tmp_path):
    write_log(tmp_path, "iq", "cold_slow", "iq cold_slow: no line 'name = number' was printed")
    assert crossings.result("cold_slow", "iq", tmp_path)[2:] == (None, "no line 'name = number' was printed")


def test_no_summary_line(tmp_path):
    write_log(tmp_path, "dac", "cold_slow", "Traceback (most recent call last):", "KeyError: 'dac'", "")
    assert crossings.result("cold_slow", "dac", tmp_path)[2:] == (None, "KeyError: 'dac'")


def test_missing_log(tmp_path):
    assert crossings.result("cold_slow", "detector", tmp_path) == ("cold_slow", "detector", None, "not run")


def test_failed_run_recorded_and_exit(tmp_path, monkeypatch):
    def simulate(corner, bench, folder):
        summary = "ngspice: timestep too small" if bench == "tune" else "settle_ns=25.561"
        write_log(folder, bench, corner, f"{bench} {corner}: {summary}")

    record = tmp_path / "crossings.rst"
    monkeypatch.setattr(crossings, "simulate", simulate)
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--out", str(tmp_path / "runs"), "--record", str(record),
                                      "--corner", "cold_slow", "--bench", "system", "--bench", "tune"])
    assert crossings.main() == 1
    text = record.read_text()
    assert "     - failed: ngspice: timestep too small" in text
    assert "     - settle_ns=25.561" in text
    assert text.count("     - not run") == 23
