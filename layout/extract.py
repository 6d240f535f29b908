"""Cell extraction"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Magic extracts capacitance only and merges parallel fingers of equal size into one device with m.
# Each finger would otherwise be a device of its own, and every bench that holds the core would run about
# three times longer.
SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
port makeall
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o {raw}
puts "EXTRACTION FINISHED"
quit -noprompt
"""


def schematic_ports(cell="lacoil_core"):
    """The port order of the schematic's subcircuit."""
    schematic = ROOT / "circuits" / f"{cell}.spice"
    for line in schematic.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise RuntimeError(f"{schematic} has no .subckt {cell}")


def shorted(words):
    """A transistor whose four terminals are one net."""
    return words[0].startswith("X") and "fet" in " ".join(words) and len(set(words[1:5])) == 1


def element_key(words):
    """Sort key of one element: its kind, then its nets and parameters as written."""
    return (words[0][0].upper(), words[1:])


def capacitor_words(words):
    """A parasitic capacitor with its two nets in name order, since a capacitor has no direction."""
    first, second = sorted(words[1:3])
    return [words[0], first, second, *words[3:]]


def tidy(text, ports, cell="lacoil_core"):
    """Give the subcircuit the schematic's port order, plain net names, mult beside m, and a fixed order.

    Magic writes the same elements in a different order from run to run, and the simulated result moves with
    the order of the netlist's lines, so the elements are sorted and renumbered.
    """
    head, elements, found, ended = [], [], 0, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] != cell or sorted(words[2:]) != sorted(ports):
                raise RuntimeError(f"extracted ports {words[2:]} differ from the schematic's {ports}")
            head.append(" ".join([".subckt", cell, *ports]))
            found += 1
        elif keyword == ".ends":
            ended = True
        elif words[0].startswith("*"):
            if found:
                raise RuntimeError(f"unexpected comment inside the subcircuit: {line}")
            head.append(line)
        elif words[0][0] in "XC" and found and not ended:
            # Drop the dummies, whose every terminal is on VSS. They carry no current and no charge, and the
            # 87 of them cost a quarter of every whole-circuit run. The lvs check extracts the layout itself
            # and still matches them against the schematic's dummies.
            if shorted(words):
                continue
            words = [re.sub(r"#", "_", word) for word in words]
            words = [re.sub(r"^M=", "m=", word) for word in words]
            if words[0][0] == "C":
                words = capacitor_words(words)
            multiplier = [word for word in words if word.startswith("m=")]
            if multiplier and not any(word.startswith("mult=") for word in words):
                words.append("mult=" + multiplier[0][2:])
            elements.append(words)
        else:
            raise RuntimeError(f"line not understood in Magic's netlist: {line}")
    if found != 1 or not ended:
        raise RuntimeError(f"found {found} subcircuits in Magic's netlist, expected one complete one")

    # Sort and renumber
    elements.sort(key=element_key)
    counts = {"X": 0, "C": 0}
    lines = list(head)
    for words in elements:
        kind = words[0][0]
        lines.append(" ".join([f"{kind}{counts[kind]}", *words[1:]]))
        counts[kind] += 1
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    gds, output = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    cell = gds.stem
    folder = output.parent / "extract" / cell
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{cell}.magic.spice"
    raw.unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(SCRIPT.format(gds=gds, cell=cell, raw=raw))

    # Run Magic with the kit's setup
    print(f"extracting {cell} from {gds}")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "EXTRACTION FINISHED" not in result.stdout or not raw.exists():
        raise SystemExit(f"extract: Magic failed, see {folder / 'extract.log'}")

    # Write the netlist
    text = tidy(raw.read_text(), schematic_ports(cell), cell)
    output.write_text(text)
    devices = sum(1 for line in text.splitlines() if line.startswith("X"))
    capacitors = sum(1 for line in text.splitlines() if line.startswith("C"))
    print(f"wrote {output}: {devices} devices, {capacitors} parasitic capacitors")


if __name__ == "__main__":
    main()
