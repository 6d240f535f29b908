"""Sequencer testbench in Icarus"""

import os
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lacoil import seqtb  # noqa: E402

SOURCES = ["tb/lacoil_seq_tb.sv", "tb/lacoil_envelope.sv", "rtl/lacoil_seq.sv"]
TOP = "lacoil_seq_tb"
TIMEOUT_S = 120


def compile_bench(image):
    command = ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tb"), "-s", TOP, "-o", str(image)]
    command += [str(ROOT / source) for source in SOURCES]
    print("compile:", " ".join(command), flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"seqtb: iverilog did not run: {error}", file=sys.stderr)
        return False
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        print(f"seqtb: iverilog failed with exit status {result.returncode}", file=sys.stderr)
        return False
    return True


def simulate(image, folder):
    """Run vvp, echo its lines as they come, and return the log, or None if it failed or hung"""
    command = ["vvp", "-n", str(image)]
    print("simulate:", " ".join(command), flush=True)
    lines = []
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
    except OSError as error:
        print(f"seqtb: vvp did not run: {error}", file=sys.stderr)
        return None

    # Kill a hung simulation, so that the time-out fails the bench
    timer = threading.Timer(TIMEOUT_S, process.kill)
    timer.start()
    for line in process.stdout:
        lines.append(line)
        print(line, end="", flush=True)
    status = process.wait()
    expired = not timer.is_alive()
    timer.cancel()

    log = "".join(lines)
    (folder / "seqtb.log").write_text(log)
    if expired:
        print(f"seqtb: vvp ran past {TIMEOUT_S} s", file=sys.stderr)
        return None
    if status != 0:
        print(f"seqtb: vvp failed with exit status {status}", file=sys.stderr)
        return None
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seqtb").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "seqtb.vvp"

    if not compile_bench(image):
        return 1
    log = simulate(image, folder)
    if log is None:
        return 1

    # Read the summary, which must agree with the checks above it
    try:
        summary = seqtb.read_log(log)
    except ValueError as error:
        print(f"seqtb: {error}", file=sys.stderr)
        return 1
    print(f"{summary.checks} checks run")
    print(f"failures = {summary.failures}")
    print(f"unknown_outputs = {summary.unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
