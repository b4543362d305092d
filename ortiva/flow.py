# Calibration FSM flow bench

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "cal_fsm"
PLATFORM = "sky130hd"
NAME = "cal_fsm"
CORNERS = ("slow", "fast")

# Limits of each step in seconds (the flow takes a few minutes)
FLOW_LIMIT = 1800
SLACK_LIMIT = 300

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
VIOLATIONS_LINE = re.compile(r"Number of violations = (\S+?)\.?\s*$")
COMPLETE_LINE = "[INFO DRT-0198] Complete detail routing."


class FlowError(RuntimeError):
    pass


def read_corner_slack(path):
    """Setup and hold slack in ns from one corner's report of report_worst_slack."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no slack report {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        try:
            slack = float(match[2])
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise FlowError(f"{path}: no number in '{line.strip()}'")
        found[match[1]] = slack
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowError(f"{path}: no worst slack {' or '.join(missing)}")
    return found["max"], found["min"]


def read_worst_slack(paths):
    """Worst setup and hold slack over the corners' reports, with each corner's pair."""
    by_corner = {corner: read_corner_slack(path) for corner, path in paths.items()}
    if not by_corner:
        raise FlowError("no corner to read")
    setup = min(slack[0] for slack in by_corner.values())
    hold = min(slack[1] for slack in by_corner.values())
    return setup, hold, by_corner


def read_route_violations(path):
    """Violations left by the detailed router, from the count before its last completion."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no route log {path}")
    count = None
    final = None
    for line in path.read_text().splitlines():
        match = VIOLATIONS_LINE.search(line)
        if match:
            if not match[1].isdigit():
                raise FlowError(f"{path}: no count in '{line.strip()}'")
            count = int(match[1])
        elif COMPLETE_LINE in line:
            if count is None:
                raise FlowError(f"{path}: routing completes without a count of violations")
            final, count = count, None
    if final is None or count is not None:
        raise FlowError(f"{path}: the log ends before detailed routing completes")
    return final


def run_step(command, folder, log_path, limit, env):
    """Run a command in a folder into its log, killing its process group at the limit."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=env, start_new_session=True)
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"timed out after {limit} s, see {log_path}") from None
    if code != 0:
        raise FlowError(f"exit code {code}, see {log_path}")


def work_folder(argument):
    folder = os.environ.get("SIGNOFF_DIR") or argument
    if not folder:
        raise FlowError("SIGNOFF_DIR is unset and no work folder was given")
    folder = Path(folder).resolve()
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    if folder.is_relative_to(flow_home) or (
            folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build")):
        raise FlowError(f"{folder} is inside the flow or the sources: work under build/ or elsewhere")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Take cal_fsm through the OpenROAD flow and print its figures.")
    parser.add_argument("work", nargs="?", help="work folder when SIGNOFF_DIR is unset")
    args = parser.parse_args(argv)

    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is unset")
        folder = work_folder(args.work)

        # Start from an empty work folder
        work_home = folder / "orfs"
        if work_home.exists():
            shutil.rmtree(work_home)
        work_home.mkdir(parents=True)
        reports = work_home / "reports" / PLATFORM / NAME / "base"
        logs = work_home / "logs" / PLATFORM / NAME / "base"

        make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), "--no-print-directory",
                f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work_home}", "FLOW_VARIANT=base", "NUM_CORES=2"]

        # Run the flow to the final layout
        print(f"flow: running OpenROAD-flow-scripts in {work_home}", flush=True)
        try:
            run_step(make + ["finish"], work_home, folder / "flow.log", FLOW_LIMIT, os.environ)
        except FlowError as error:
            raise FlowError(f"flow failed: {error}") from None

        # Time the final layout at each corner on its own. OpenROAD reads the
        # final odb, SDC and SPEF with only that corner's Liberty loaded, as
        # sign-off does, in place of the flow's one mixed report.
        for corner in CORNERS:
            print(f"flow: timing the {corner} corner", flush=True)
            try:
                run_step(make + ["run", f"RUN_SCRIPT={DESIGN / 'corner_slack.tcl'}",
                                 f"RUN_LOG_NAME_STEM=7_slack_{corner}"],
                         work_home, folder / f"slack_{corner}.log", SLACK_LIMIT,
                         os.environ | {"SLACK_CORNER": corner})
            except FlowError as error:
                raise FlowError(f"timing at {corner} failed: {error}") from None

        # Read the figures
        setup, hold, by_corner = read_worst_slack(
            {corner: reports / f"7_slack_{corner}.rpt" for corner in CORNERS})
        violations = read_route_violations(logs / "5_2_route.log")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in by_corner.items():
        print(f"flow: {corner} corner setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
