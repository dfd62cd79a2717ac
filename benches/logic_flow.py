import json
import math
import os
import re
import subprocess
import sys
import time

RUN = "flow/run.sh"
STAGES = os.path.join("sky130hd", "costherm_sequencer", "base")
CORNERS = ["slow", "fast"]
CHECKS = ["setup", "hold"]
AGREEMENT_NS = 0.001     # corner report, rounded to 0.1 ps, against the flow's own metrics


class BenchError(Exception):
    pass


# FILES
def read_json(path):
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    try:
        with open(path) as file:
            return json.load(file)
    except json.JSONDecodeError as error:
        raise BenchError(f"cannot read {path}: {error}")


def read_number(metrics, key, path):
    if key not in metrics:
        raise BenchError(f"no {key} in {path}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{key} in {path} is {value!r}, not a number")
    return value


def read_violations(path):
    """Violations left by the detailed router, from its metrics."""
    count = read_number(read_json(path), "detailedroute__route__drc_errors", path)
    if count != int(count) or count < 0:
        raise BenchError(f"{count} routing violations in {path} is not a count")
    return int(count)


def read_corner_slack(path):
    """{(corner, check): [slack of each path group]} from the report of report_checks -format slack_only."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    slacks = {}
    section = None
    with open(path) as file:
        for number, line in enumerate(file, 1):
            line = line.strip()
            if not line or line.startswith("---") or re.fullmatch(r"Group\s+Slack", line):
                continue
            header = re.fullmatch(r"(\w+) (setup|hold)", line)
            if header:
                section = (header.group(1), header.group(2))
                if section in slacks:
                    raise BenchError(f"{path}:{number}: {line} appears twice")
                slacks[section] = []
                continue
            row = re.fullmatch(r"(\S+)\s+(\S+)", line)
            if not row or section is None:
                raise BenchError(f"{path}:{number}: cannot read '{line}'")
            try:
                slack = float(row.group(2))
            except ValueError:
                raise BenchError(f"{path}:{number}: '{row.group(2)}' is not a slack")
            if not math.isfinite(slack):
                raise BenchError(f"{path}:{number}: '{row.group(2)}' is not a slack")
            slacks[section].append(slack)
    for corner in CORNERS:
        for check in CHECKS:
            if not slacks.get((corner, check)):
                raise BenchError(f"no {check} slack at the {corner} corner in {path}")
    return slacks


# FIGURES
def worst_slack(slacks, corner):
    """Worst setup or hold slack of every path group at one corner."""
    return min(min(slacks[(corner, check)]) for check in CHECKS)


def check_agreement(slacks, metrics, path):
    """The worst over both corners must be the flow's own finish figure for each check."""
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        flow = read_number(metrics, key, path)
        ours = min(min(slacks[(corner, check)]) for corner in CORNERS)
        if abs(flow - ours) > AGREEMENT_NS:
            raise BenchError(f"worst {check} slack {ours} ns in the corner report, "
                             f"but {key} = {flow} in {path}")


def run_flow(folder):
    log_path = os.path.join(folder, "flow.log")
    began = time.monotonic()
    with open(log_path, "w") as log:
        status = subprocess.run(["sh", RUN, os.path.join(folder, "flow")],
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        with open(log_path) as log:
            lines = [line.strip() for line in log if line.strip()]
        last = f" ({lines[-1]})" if lines else ""
        raise BenchError(f"the flow stopped with status {status}{last}, see {log_path}")
    return time.monotonic() - began


def read_figures(work):
    """Routing violations and the worst slack at each corner from a finished flow in work."""
    logs = os.path.join(work, "logs", STAGES)
    final_path = os.path.join(logs, "6_report.json")
    violations = read_violations(os.path.join(logs, "5_2_route.json"))
    slacks = read_corner_slack(os.path.join(work, "reports", STAGES, "6_corner_slack.rpt"))
    check_agreement(slacks, read_json(final_path), final_path)
    return violations, {corner: worst_slack(slacks, corner) for corner in CORNERS}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    seconds = run_flow(folder)
    violations, slack = read_figures(os.path.join(folder, "flow"))
    print(f"The flow took {seconds:.0f} s.")
    print(f"drc_violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slack[corner]:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "build/logic_flow"))
    except BenchError as error:
        sys.exit(f"logic_flow: {error}")
