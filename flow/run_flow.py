#!/usr/bin/env python3
"""wake_sequencer through the stock OpenROAD flow, then timed at the slow and fast corners."""

import argparse
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "wake_sequencer"
PLATFORM = "ihp-sg13g2"
CORES = 2
FLOW_MINUTES = 20
TIMING_MINUTES = 5
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SUMMARY = re.compile(
    r"^corner (\w+) setup_ns (-?\d+\.\d+) hold_ns (-?\d+\.\d+) electrical (\d+)$", re.M
)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_ENTRY = re.compile(r"^violation type: ", re.M)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not installed")
    return path


def run(command, log, minutes, cwd, env=None):
    """Runs one step with its output in log, and kills its whole process group on a time-out."""
    with open(log, "w") as stream:
        process = subprocess.Popen(
            command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT,
            start_new_session=True,
        )
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {minutes} minutes (log {log})")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code} (log {log})")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def last(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"no {what} found")
    return int(found[-1])


def flow(work, flow_home):
    variables = {
        "DESIGN_CONFIG": FLOW / "config.mk",
        "FLOW_HOME": flow_home,
        "WORK_HOME": work,
        "NUM_CORES": CORES,
        "OPENROAD_EXE": tool("openroad"),
        "OPENSTA_EXE": tool("sta"),
        "YOSYS_EXE": tool("yosys"),
    }
    tool("klayout")
    command = ["make", "-f", str(flow_home / "Makefile")]
    command += [f"{name}={value}" for name, value in variables.items()]
    command.append("finish")
    run(command, work.parent / "flow.log", FLOW_MINUTES, cwd=work)

    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    return results


def count_route_violations(log, report):
    """Violations of the final detailed route and of its antenna check, from the router's log and report."""
    # The report of the last iteration lists each violation, and the log's last
    # count must agree with it.
    listed = len(ROUTER_ENTRY.findall(report))
    counted = last(ROUTER_COUNT, log, "violation count in the detailed router's log")
    if listed != counted:
        raise FlowError(f"the router's report lists {listed} violations and its log counts {counted}")

    antenna = last(ANTENNA_NETS, log, "antenna check in the detailed router's log")
    print(f"detailed route: {listed} violations, antenna check: {antenna} nets")
    return listed + antenna


def route_violations(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    return count_route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))


def corner_slack(text, corner):
    """(setup, hold) in ns from one OpenSTA session's log."""
    found = SUMMARY.findall(text)
    if len(found) != 1 or found[0][0] != corner:
        raise FlowError(f"no single summary for the {corner} corner")
    if re.search(r"^(Error|Warning)", text, re.M):
        raise FlowError(f"OpenSTA warned or failed at the {corner} corner")
    _, setup, hold, electrical = found[0]
    # OpenSTA gives an enormous slack where no path is constrained.
    if max(abs(float(setup)), abs(float(hold))) > 1e6:
        raise FlowError(f"no constrained path at the {corner} corner")
    if int(electrical):
        raise FlowError(f"{electrical} slew, capacitance or fanout violations at the {corner} corner")
    print(f"{corner}: setup slack {float(setup):.4f} ns, hold slack {float(hold):.4f} ns")
    return float(setup), float(hold)


def timing(results, out, flow_home):
    """Worst setup and hold slack, one corner per OpenSTA session."""
    sta = tool("sta")
    slacks = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ)
        env.update({
            "SEQUENCER_CORNER": corner,
            "SEQUENCER_LIBERTY": str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
            "SEQUENCER_NETLIST": str(results / "6_final.v"),
            "SEQUENCER_SPEF": str(results / "6_final.spef"),
            "SEQUENCER_SDC": str(FLOW / f"{DESIGN}.sdc"),
            "SEQUENCER_REPORT": str(out / f"timing_{corner}.rpt"),
        })
        log = out / f"timing_{corner}.log"
        run([sta, "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
            log, TIMING_MINUTES, cwd=out, env=env)
        try:
            slacks[corner] = corner_slack(read(log), corner)
        except FlowError as error:
            raise FlowError(f"{error} (log {log})")
    return worst_of(slacks)


def worst_of(slacks):
    """Least setup and least hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="run folder")
    arguments = parser.parse_args()

    out = pathlib.Path(arguments.out).resolve()
    work = out / "orfs"
    try:
        flow_home = pathlib.Path(os.environ.get("FLOW_HOME", ""))
        if not (flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

        # The flow starts from nothing every time, so no step is taken from an older run.
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        results = flow(work, flow_home)
        violations = route_violations(work)
        setup, hold = timing(results, out, flow_home)
    except FlowError as error:
        print(f"Error: {error}")
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"Total analysis time (seconds) = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
