"""Logic testbench bench in Icarus"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches/rtl.py")
rtl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rtl)
BenchError = rtl.BenchError
SUMMARY = {name: summary for name, summary, _ in rtl.BENCHES}


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """Project tree with an empty design, for small testbenches."""
    (tmp_path / "rtl").mkdir()
    design = tmp_path / "rtl" / "amp_cal.sv"
    design.write_text("module amp_cal;\nendmodule\n")
    monkeypatch.setattr(rtl, "ROOT", tmp_path)
    monkeypatch.setattr(rtl, "DESIGN", design)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def write_bench(tree, name, *statements):
    body = "".join(f"        {statement}\n" for statement in statements)
    text = f"module {name};\n    amp_cal dut();\n    initial begin\n{body}        $finish;\n    end\nendmodule\n"
    (tree / "rtl" / f"{name}.sv").write_text(text)


def run(tree, name):
    folder = tree / "run"
    folder.mkdir(exist_ok=True)
    image = rtl.compile_bench(folder, name)
    return rtl.simulate(folder, name, image, SUMMARY[name])


def display(line):
    return f'$display("{line}");'


# Read summary lines

def test_logic_summary_gives_checks_then_failures(tree):
    write_bench(tree, "amp_cal_tb", display("amp_cal_tb: 589 searches"), display("amp_cal_tb: 20533 checks, 7 failures"))
    assert run(tree, "amp_cal_tb") == (20533, 7)
    assert "20533 checks, 7 failures" in (tree / "run" / "amp_cal_tb.log").read_text()


def test_reset_summary_gives_samples_then_unknowns(tree):
    write_bench(tree, "amp_cal_reset_tb", display("amp_cal_reset_tb: 412 samples, 3 unknown outputs"))
    assert run(tree, "amp_cal_reset_tb") == (412, 3)


def test_failure_lines_are_not_simulator_errors(tree):
    write_bench(tree, "amp_cal_tb", display("amp_cal_tb: FAIL search: code 12 at 5000 ps"),
              display("amp_cal_tb: 40 checks, 1 failures"))
    assert run(tree, "amp_cal_tb") == (40, 1)


@pytest.mark.parametrize("name", ["amp_cal_tb", "amp_cal_reset_tb"])
def test_missing_summary_fails(tree, name):
    write_bench(tree, name, display(f"{name}: fine sweep done"))
    with pytest.raises(BenchError, match="printed 0 summary lines"):
        run(tree, name)


def test_summary_of_other_testbench_is_not_taken(tree):
    write_bench(tree, "amp_cal_tb", display("amp_cal_reset_tb: 412 samples, 0 unknown outputs"))
    with pytest.raises(BenchError, match="printed 0 summary lines"):
        run(tree, "amp_cal_tb")


@pytest.mark.parametrize("line", [
    "amp_cal_tb: 40 checks, x failures",
    "amp_cal_tb: 40 checks, -1 failures",
    "amp_cal_tb: 40 checks, 0 failures so far",
    "amp_cal_tb: 40 checks 0 failures",
])
def test_garbled_summary_fails(tree, line):
    write_bench(tree, "amp_cal_tb", display(line))
    with pytest.raises(BenchError, match="printed 0 summary lines"):
        run(tree, "amp_cal_tb")


@pytest.mark.parametrize("second", ["40 checks, 0 failures", "40 checks, 2 failures"])
def test_two_summaries_fail(tree, second):
    write_bench(tree, "amp_cal_tb", display("amp_cal_tb: 40 checks, 0 failures"), display(f"amp_cal_tb: {second}"))
    with pytest.raises(BenchError, match="printed 2 summary lines"):
        run(tree, "amp_cal_tb")


def test_summary_without_checks_fails(tree):
    write_bench(tree, "amp_cal_tb", display("amp_cal_tb: 0 checks, 0 failures"))
    with pytest.raises(BenchError, match="made no checks"):
        run(tree, "amp_cal_tb")


# Catch simulator problems

def test_error_line_voids_a_clean_summary(tree):
    write_bench(tree, "amp_cal_tb", '$error("code out of range");', display("amp_cal_tb: 40 checks, 0 failures"))
    with pytest.raises(BenchError, match=r"simulator problem \(ERROR: .*code out of range\)"):
        run(tree, "amp_cal_tb")


def test_fatal_stops_the_run(tree):
    write_bench(tree, "amp_cal_tb", '$fatal(1, "amp_cal_tb: no summary after 2 ms of simulated time");')
    with pytest.raises(BenchError, match="vvp stopped amp_cal_tb with exit code 1"):
        run(tree, "amp_cal_tb")


def test_broken_testbench_fails_to_compile(tree):
    (tree / "rtl" / "amp_cal_tb.sv").write_text("module amp_cal_tb;\n    initial begin wire x = ; end\nendmodule\n")

    # Leave an image of an earlier run, which must not be simulated
    (tree / "run").mkdir()
    (tree / "run" / "amp_cal_tb.vvp").write_text("stale image\n")
    with pytest.raises(BenchError, match="iverilog failed on amp_cal_tb"):
        run(tree, "amp_cal_tb")


def test_missing_icarus_fails(tree, monkeypatch):
    write_bench(tree, "amp_cal_tb", display("amp_cal_tb: 40 checks, 0 failures"))
    monkeypatch.setenv("PATH", str(tree / "empty"))
    with pytest.raises(BenchError, match="iverilog is not on the path"):
        run(tree, "amp_cal_tb")


# Run the whole bench

def test_bench_prints_each_figure(tree, capsys):
    write_bench(tree, "amp_cal_tb", display("amp_cal_tb: 20533 checks, 7 failures"))
    write_bench(tree, "amp_cal_reset_tb", display("amp_cal_reset_tb: 412 samples, 3 unknown outputs"))
    assert rtl.main() == 0
    out = capsys.readouterr().out
    print(out)
    assert out.splitlines() == ["failures = 7", "unknown_outputs = 3"]


def test_bench_prints_no_figure_after_a_failure(tree, capsys):
    write_bench(tree, "amp_cal_tb", display("amp_cal_tb: 20533 checks, 0 failures"))
    write_bench(tree, "amp_cal_reset_tb", display("amp_cal_reset_tb: 412 samples"))
    assert rtl.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot finish: amp_cal_reset_tb printed 0 summary lines" in captured.err


@pytest.mark.parametrize("name", list(SUMMARY))
def test_project_testbench_prints_a_summary_the_bench_reads(name):
    source = (ROOT / "rtl" / f"{name}.sv").read_text()
    formats = re.findall(r'\$display\("([^"]*%0d[^"]*%0d[^"]*)"', source)
    lines = [re.sub("%0d", "12", text, count=1).replace("%0d", "3") for text in formats]
    readable = [line for line in lines if SUMMARY[name].fullmatch(line)]
    print(readable)
    assert len(readable) == 1
    assert SUMMARY[name].fullmatch(readable[0]).groups() == ("12", "3")
