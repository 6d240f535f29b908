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

# Every analog block with supplies, a mirror sink for IREF, the top level's wire estimates and the loads
# that the sequencer and the counter flop put on CMP and SQ, as the macro wires them
BLOCKS = """\
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref_set vdda iref_gate 10u
XMref_diode iref_gate iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_sink iref iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ven en 0 {vddd}
Xbias iref en ib_dac ib_det ib_sq ib_cl tref ena ena_b vdda vddd 0 lacoil_bias
Xdac ib_dac m4 m5 ena vb_cs vb_cas vdda 0 lacoil_dac
Xcore tank src tref vb_cs vb_cas m0 m1 m2 m3 vdda 0 lacoil_core
Xclamp tank src tref ib_cl ena ena_b vdda 0 lacoil_clamp
Xdet tank vth drst ib_det pk th ena vdda 0 lacoil_det
Xcmp pk th clk cmp ena vdda 0 lacoil_cmp
Xsq src ib_sq sq ena ena_b vdda 0 lacoil_sq
Xwires tank src tref ib_dac ib_det ib_sq ib_cl ena ena_b vb_cs vb_cas pk th sq cmp drst m0 m1 m2 m3 m4 m5 0
+ lacoil_wires
Bvth vth_set 0 v = v(tref) + 0.45
Rvth vth_set vth 1k
Cvth vth 0 2.7n
Vdrst drst 0 0
Vclk clk 0 0
Ccmp_input cmp 0 5f
Cflop_clock sq 0 1.8f
"""
WIRES = Path(__file__).resolve().parents[1] / "circuits" / "lacoil_wires.spice"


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


def blocks(header, netlist):
    """The analog blocks as the macro wires them, with the sign-off's header and netlist included."""
    return f".include {header}\n.include {netlist}\n.include {WIRES}\n" + BLOCKS


def code_lines(code):
    """Sources that hold the code lines m0 to m5 at a fixed code."""
    return [f"Vm{i} m{i} 0 {{{(code >> i) & 1}*vddd}}" for i in range(6)]
