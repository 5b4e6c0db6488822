"""amp_cal place and route"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
LOGS = WORK / "logs" / "ihp-sg13g2" / "amp_cal" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "amp_cal" / "base"
CORNERS = ["slow", "fast"]

# The per-corner sessions read the same SPEF as the flow's last report, so the
# worse corner must agree with that report to well within a gate delay.
AGREEMENT_NS = 0.01


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as failure:
        raise FlowError(f"cannot read {path}: {failure.strerror}") from None


def worst_slacks(text, source="report"):
    """Setup and hold worst slack in ns from a report_worst_slack listing."""
    slacks = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source}: expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{source}: unreadable {name} slack '{found[0]}'") from None
        # An unconstrained design reports an infinite slack, which is no result.
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise FlowError(f"{source}: {name} slack {found[0]} has no constrained path")
        slacks[name] = value
    return slacks


def route_violations(metrics, drc_text, source="route"):
    """Violations left by the detailed router, from its metrics and DRC report."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{source}: no {key} in the router's metrics")
    count = metrics[key]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{source}: unreadable violation count {count!r}")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"{source}: metrics give {count} violations but the DRC report lists {listed}")
    return count


def check_agreement(slacks, metrics, source="final report"):
    """The worse corner must match the flow's own worst slack."""
    for name in ("setup", "hold"):
        key = f"finish__timing__{name}__ws"
        if key not in metrics:
            raise FlowError(f"{source}: no {key}")
        try:
            reported = float(metrics[key])
        except (TypeError, ValueError):
            raise FlowError(f"{source}: unreadable {key} {metrics[key]!r}") from None
        if not math.isfinite(reported):
            raise FlowError(f"{source}: {key} is {metrics[key]}, not a finite slack")
        worst = min(slacks[corner][name] for corner in slacks)
        if abs(worst - reported) > AGREEMENT_NS:
            raise FlowError(f"{source}: worst {name} slack {metrics[key]} ns, "
                            f"but the corners give {worst:.4f} ns")


def load_json(path, keys=None):
    """A JSON report as a dict. The keys that are read must each appear once.

    The flow's final report repeats its power and area keys, once for each corner and fill
    state, so only a repeat of a key that the bench reads (all keys when none are named) fails.
    """
    try:
        pairs = json.loads(read_text(path), object_pairs_hook=lambda items: items)
    except json.JSONDecodeError as failure:
        raise FlowError(f"{path}: not JSON ({failure.msg})") from None
    if not isinstance(pairs, list):
        raise FlowError(f"{path}: not a JSON object")
    names = [key for key, _ in pairs]
    checked = set(names) if keys is None else set(keys)
    repeated = sorted({key for key in names if key in checked and names.count(key) > 1})
    if repeated:
        raise FlowError(f"{path}: repeated key {', '.join(repeated)}")
    return dict(pairs)


def run_flow(log_path):
    progress(f"running flow/run.sh, log in {log_path}")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith(("Running ", "flow: ")):
                print(line.rstrip(), file=sys.stderr, flush=True)
        status = process.wait()
    if status != 0:
        raise FlowError(f"flow/run.sh exited with {status}, see {log_path}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK.parent))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(folder / "flow.log")

        # Read each corner's own timing
        slacks = {}
        for corner in CORNERS:
            path = REPORTS / f"7_timing_{corner}.rpt"
            slacks[corner] = worst_slacks(read_text(path), str(path))
            progress(f"{corner}: setup {slacks[corner]['setup']:.4f} ns, hold {slacks[corner]['hold']:.4f} ns")
        timing_keys = [f"finish__timing__{name}__ws" for name in ("setup", "hold")]
        check_agreement(slacks, load_json(LOGS / "6_report.json", timing_keys), str(LOGS / "6_report.json"))

        # Read the router's result
        violations = route_violations(load_json(LOGS / "5_2_route.json", ["detailedroute__route__drc_errors"]),
                                      read_text(REPORTS / "5_route_drc.rpt"), str(LOGS / "5_2_route.json"))
        progress(f"{violations} violations after detailed routing")
    except FlowError as failure:
        print(f"flow: error: {failure}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
