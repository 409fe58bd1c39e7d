import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = Path("sky130hd") / "seq" / "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# FLOW REPORTS
def read_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except FileNotFoundError:
        raise FlowError(f"{path}: the flow wrote no such report") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: unreadable report ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: the report holds no table of metrics")
    return metrics


def figure(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise FlowError(f"{path}: no number under {key} (found {value!r})")
    return float(value)


def route_violations(path):
    metrics = read_metrics(path)
    drc = figure(metrics, "detailedroute__route__drc_errors", path)
    antenna = figure(metrics, "detailedroute__antenna__violating__nets", path)
    return int(drc), int(antenna)


def timed_corners(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: the flow wrote no such log") from None
    return set(re.findall(r"^read_liberty -corner (\S+) ", text, re.MULTILINE))


# The final report's worst slacks are taken over every corner that its session loaded,
# so the log must show both Liberty corners before the figures count.
def worst_slack(metrics_path, log_path):
    missing = [corner for corner in CORNERS if corner not in timed_corners(log_path)]
    if missing:
        raise FlowError(f"{log_path}: the final report loaded no {' or '.join(missing)} corner")
    metrics = read_metrics(metrics_path)
    setup = figure(metrics, "finish__timing__setup__ws", metrics_path)
    hold = figure(metrics, "finish__timing__hold__ws", metrics_path)
    return min(setup, hold), setup, hold


# RUN
def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set: point it at the OpenROAD flow's folder")

    # Reports of an earlier run must never stand in for this one.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish",
    ]
    environment = dict(os.environ, WEYQUAD_ROOT=str(ROOT))
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {work / 'flow.log'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weyquad.seqflow")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    work = args.work.absolute()

    try:
        run_flow(work, args.cores)
        drc, antenna = route_violations(work / "logs" / STAGES / "5_2_route.json")
        worst, setup, hold = worst_slack(work / "logs" / STAGES / "6_report.json", work / "logs" / STAGES / "6_report.log")
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"detailed routing: {drc} DRC violations, {antenna} nets with antenna violations")
    print(f"slow and fast corners: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns")
    print(f"route_violations = {drc + antenna}")
    print(f"worst_slack_ns = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
