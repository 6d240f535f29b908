"""lacoil_seq through the OpenROAD flow"""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lacoil import flow_reports  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "lacoil_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


def fail(message):
    print(f"flow: FAILED: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_stage(label, target, work, environment, log):
    print(f"flow: {label}", flush=True)
    wall, cpu = time.monotonic(), cpu_seconds()
    with log.open("a") as stream:
        stream.write(f"\n### {label}\n")
        stream.flush()
        done = subprocess.run(
            ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
             f"WORK_HOME={work}", target],
            cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-25:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{label} stopped with exit status {done.returncode}, see {log}")
    print(f"flow: {label} done, {time.monotonic() - wall:.0f} s wall, {cpu_seconds() - cpu:.0f} s CPU",
          flush=True)


def main():
    # Check the kit and the flow
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        fail(f"FLOW_HOME={flow_home} holds no OpenROAD-flow-scripts Makefile")
    if shutil.which("make") is None:
        fail("make is not on PATH")

    # Work in the bench's folder under build/, never in the flow or the source tree
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    log.write_text("")

    # Run OpenROAD on two threads unless NUM_CORES is set
    environment = dict(os.environ)
    environment.setdefault("NUM_CORES", "2")

    # Drop the calling make's job server. The flow's synthesis rule names two targets without grouping
    # them, so under a parallel make two Yosys runs share one folder and garble each other's files.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    print(f"flow: {DESIGN} on {PLATFORM} in {work}, {environment['NUM_CORES']} threads", flush=True)

    # Run the stages
    started, cpu_start = time.monotonic(), cpu_seconds()
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    for stage in ("synth", "floorplan", "place", "cts", "route"):
        run_stage(stage, stage, work, environment, log)
    run_stage("final report", str(logs / "6_report.log"), work, environment, log)
    print(f"flow: whole flow {time.monotonic() - started:.0f} s wall, "
          f"{(cpu_seconds() - cpu_start) / 60:.2f} CPU minutes", flush=True)

    # Read the figures
    try:
        drc = flow_reports.read_route_drc(flow_reports.read_report(logs / "5_2_route.json", "route metrics"))
        checks = flow_reports.read_report(reports / "6_lacoil_checks.rpt", "final checks report")
        worst, antenna = flow_reports.read_checks(checks, CORNERS)
    except flow_reports.ReportError as error:
        fail(str(error))
    print(f"flow: routing DRC {drc}, antenna nets {antenna}", flush=True)
    for corner in CORNERS:
        print(f"flow: {corner} corner, worst setup slack {worst[corner, 'setup']:.4f} ns, "
              f"worst hold slack {worst[corner, 'hold']:.4f} ns", flush=True)

    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {min(worst[corner, 'setup'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(worst[corner, 'hold'] for corner in CORNERS):.4f}")


if __name__ == "__main__":
    main()
