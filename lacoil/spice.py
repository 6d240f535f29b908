"""ngspice runs for command benches"""

import subprocess
from pathlib import Path

# Same session settings as the sign-off's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FATAL = ("error", "timestep too small", "singular matrix", "aborted")


def run(deck, folder, name, timeout=1800, init=()):
    """Run one deck in batch mode in folder and return its log; raise on any failure it reports.

    init adds lines to the session settings, such as an osdi command that loads a compiled model.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + "".join(f"{line}\n" for line in init))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"ngspice: {path.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited with {done.returncode} on {path.name}; see {name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FATAL) and "warning" not in lowered:
            raise RuntimeError(f"ngspice reported '{line.strip()}' on {path.name}")
    return log


def values(log):
    """Every 'name = number' line of a log, by name."""
    found = {}
    for line in log.splitlines():
        name, sep, value = line.partition(" = ")
        if not sep or " " in name.strip():
            continue
        try:
            found[name.strip().lower()] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return found
