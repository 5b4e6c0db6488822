"""Logic testbench and reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "amp_cal.sv"

# Testbench, its summary line, and the figure that the summary's second count gives
BENCHES = [
    ("amp_cal_tb", re.compile(r"amp_cal_tb: (\d+) checks, (\d+) failures"), "failures"),
    ("amp_cal_reset_tb", re.compile(r"amp_cal_reset_tb: (\d+) samples, (\d+) unknown outputs"), "unknown_outputs"),
]

# Lines of Icarus that void a run
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL|VVP error|Error|error)\b|: error:|sorry:")


class BenchError(Exception):
    pass


def progress(message):
    print(f"rtl: {message}", file=sys.stderr, flush=True)


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "rtl" / "bench"


def compile_bench(folder, name):
    """Compile the design with one testbench. Returns the path of the compiled image."""
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), str(DESIGN), str(ROOT / "rtl" / f"{name}.sv")]
    progress(f"compile {name}")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as missing:
        raise BenchError(f"iverilog is not on the path ({missing})") from None
    for line in (done.stdout + done.stderr).splitlines():
        progress(f"iverilog: {line}")
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {name} with exit code {done.returncode}")
    return image


def simulate(folder, name, image, summary):
    """Run one compiled testbench. Returns the two counts of its summary line."""
    progress(f"simulate {name}")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as missing:
        raise BenchError(f"vvp is not on the path ({missing})") from None
    text = done.stdout + done.stderr
    log.write_text(text)

    # Echo the run and look for its summary
    found = []
    errors = []
    for line in text.splitlines():
        progress(f"  {line}")
        if SIMULATOR_ERROR.search(line):
            errors.append(line)
        match = summary.fullmatch(line.strip())
        if match:
            found.append((int(match[1]), int(match[2])))

    if done.returncode != 0:
        raise BenchError(f"vvp stopped {name} with exit code {done.returncode}, see {log}")
    if errors:
        raise BenchError(f"{name} reported a simulator problem ({errors[0].strip()}), see {log}")
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} summary lines instead of one, see {log}")
    total, count = found[0]
    if total == 0:
        raise BenchError(f"{name} made no checks, see {log}")
    return total, count


def main():
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for name, summary, figure in BENCHES:
            image = compile_bench(folder, name)
            total, count = simulate(folder, name, image, summary)
            progress(f"{name}: {figure.replace('_', ' ')} {count} in {total}")
            figures[figure] = count
    except BenchError as failure:
        progress(f"cannot finish: {failure}")
        return 1

    for figure, count in figures.items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
