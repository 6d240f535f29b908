"""Bias noise group tests"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("pnoise", ROOT / "benches" / "pnoise.py")
pnoise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pnoise)


def subcircuits(text):
    """Each subcircuit's ports and element lines, continuation lines joined."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:]], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0].startswith("+"):
            found[current][1][-1] += [word for word in [words[0][1:], *words[1:]] if word]
        elif current:
            found[current][1].append(words)
    return found


def flatten(found, cell, prefix="", nets=None):
    """Kit devices of one subcircuit with hierarchical names and nets, as a flat extraction would give."""
    ports, elements = found[cell]
    nets = nets or {port: port for port in ports}
    lines = []
    for words in elements:
        if words[0][0].lower() != "x":
            continue
        terminals = [word for word in words[1:] if "=" not in word]
        model = terminals.pop().lower()
        mapped = [nets.get(net.lower(), f"{prefix}{net.lower()}") for net in terminals]
        name = f"{prefix}{words[0].lower()}"
        if model in found:
            inner = dict(zip(found[model][0], mapped))
            lines += flatten(found, model, name + "_", inner)
        else:
            lines.append(" ".join([name, *mapped, model, *[word for word in words if "=" in word]]))
    return lines


def test_connections_give_the_schematic_groups():
    found = subcircuits((ROOT / "circuits" / "lacoil_bias.spice").read_text())
    ports = found["lacoil_bias"][0]
    text = "\n".join([".subckt lacoil_bias " + " ".join(ports), *flatten(found, "lacoil_bias"), ".ends"]) + "\n"
    groups = pnoise.bias_sources(text)

    # Name each device by the instance of lacoil_bias_core that holds it
    def owners(patterns):
        return {pattern.split(".")[2].split("_")[1] for pattern in patterns}

    expected = {name: {pattern.split(".")[3] for pattern in pnoise.OUTSIDE_SOURCES[name]
                       if pattern.startswith("*.xbias.xcore.")} for name in ("tref", "bias_line")}
    found_groups = {name: owners(patterns) for name, patterns in groups.items()}
    print(f"TREF loop {len(groups['tref'])} devices, bias line {len(groups['bias_line'])} devices")
    assert found_groups["tref"] == expected["tref"]
    assert found_groups["bias_line"] == expected["bias_line"]
