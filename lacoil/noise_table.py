"""Per-device noise from ngspice .noise"""

import fnmatch
import math
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

# Generators that ngspice 45 lists under a device: "_" after resistors, diodes, BJTs and simple MOS
# models, "." after BSIM4 (the kit's MOS). The device's own vector is their quadrature sum.
GENERATORS = frozenset({
    "thermal", "1overf", "id", "rd", "rs", "rg", "rb", "rc", "re", "ic", "ib",
    "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "igs", "igd", "igb", "corl",
})
PREFIXES = ("onoise_", "onoise.")
TOTAL = "onoise_spectrum"
INPUT = "inoise_spectrum"
# Printed values carry seven digits, so a sum is good to about 1e-6
RELATIVE_TOLERANCE = 2e-5

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PRINT_LINE = re.compile(rf"^\s*(\S+)\s*=\s*({_NUMBER})\s*$")


@dataclass(frozen=True)
class NoiseTable:
    """One frequency of a .noise analysis, every density squared (V^2/Hz at the output)."""

    frequency_hz: float
    output_v2_hz: float
    input_density2: float
    devices: dict
    generators: dict

    @property
    def gain2(self):
        """Squared gain from the .noise input source to the output."""
        if self.input_density2 <= 0:
            raise ValueError("inoise_spectrum is zero, so the gain to the input source is unknown")
        return self.output_v2_hz / self.input_density2


def _vectors_from_print(text):
    vectors = {}
    for line in text.splitlines():
        match = _PRINT_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name != "frequency" and name != INPUT and not name.startswith(PREFIXES):
            continue
        if name in vectors:
            raise ValueError(f"{name} is printed twice: give the text of exactly one .noise analysis")
        vectors[name] = float(match.group(2))
    return vectors


def _vectors_from_wrdata(text):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        raise ValueError("wrdata text needs a header of vector names and one row of values")
    header, values = rows[0], rows[1:]
    if len(values) != 1:
        raise ValueError(f"wrdata text holds {len(values)} frequencies; run .noise at exactly one")
    if len(values[0]) != len(header):
        raise ValueError(f"wrdata header names {len(header)} columns, the row has {len(values[0])}")
    vectors = {}
    for column, (name, value) in enumerate(zip(header, values[0])):
        name = name.lower()
        if column == 0:
            if name != "frequency":
                raise ValueError("wrdata must start with the frequency scale (set wr_singlescale, wr_vecnames)")
            continue
        if not re.fullmatch(_NUMBER, value):
            raise ValueError(f"wrdata value {value!r} of {name} is not a number")
        if name in vectors and name != "frequency":
            raise ValueError(f"{name} appears twice in the wrdata header")
        vectors[name] = float(value)
    if "frequency" not in vectors:
        vectors["frequency"] = float(values[0][0])
    return vectors


def _split_generators(names):
    """Map each device vector to its generator vectors, and list the device vectors."""
    present = set(names)
    parents = {}
    for name in names:
        for separator in ("_", "."):
            stem, found, generator = name.rpartition(separator)
            if found and generator in GENERATORS and stem in present and stem.startswith(PREFIXES):
                parents[name] = stem
                break
    devices = [name for name in names if name not in parents]
    return devices, parents


def _close(expected, value):
    return abs(expected - value) <= RELATIVE_TOLERANCE * max(abs(expected), abs(value)) + 1e-300


def parse(text, *, squared=False):
    """Read one frequency of ngspice 45 .noise output from `print all` or `wrdata` text.

    Run .noise at one frequency with a points-per-summary of 1, for example
    `noise v(tank) Iin lin 1 3.35meg 3.35meg 1`. The noise1 plot then holds frequency,
    inoise_spectrum, onoise_spectrum, a vector for each device and one for each of its generators.
    A device vector is onoise_NAME for resistors, diodes and BJTs and onoise.NAME for BSIM4, where
    NAME is the flattened path (rext, r.xcore.rload, m.xcore.xm1.msky130_fd_pr__nfet_01v8). Its
    generators follow it as _thermal or _1overf, or as .id, .1overf, .rd and so on. `print all`
    writes "name = value" lines. `wrdata` with wr_singlescale and wr_vecnames set writes a header
    of names, the scale first, and one row of values.

    Values are densities in V/rtHz (A/rtHz for inoise_spectrum with a current source) and add in
    quadrature. Give squared=True where the deck set sqrnoise, so that ngspice wrote V^2/Hz. Every
    device must equal the sum of its generators, and the devices must add up to onoise_spectrum,
    or the text is refused as garbled.
    """
    if not isinstance(text, str):
        raise TypeError("parse() takes the text of ngspice's output")
    first = next((line.split() for line in text.splitlines() if line.strip()), [])
    if first and first[0].lower() == "frequency" and "=" not in first:
        vectors = _vectors_from_wrdata(text)
    else:
        vectors = _vectors_from_print(text)

    for required in ("frequency", INPUT, TOTAL):
        if required not in vectors:
            raise ValueError(f"no {required} found: print or wrdata the noise1 plot of a single-frequency .noise")
    for name, value in vectors.items():
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} = {value} is not a noise density")

    def power(value):
        return value if squared else value * value

    names = [name for name in vectors if name.startswith(PREFIXES) and name != TOTAL]
    if not names:
        raise ValueError("no per-device noise vectors: give .noise a points-per-summary of 1")
    device_vectors, parents = _split_generators(names)

    generators = {}
    for name, stem in parents.items():
        device = stem[len("onoise_"):]
        generators.setdefault(device, {})[name[len(stem) + 1:]] = power(vectors[name])
    devices = {name[len("onoise_"):]: power(vectors[name]) for name in device_vectors}

    for device, parts in generators.items():
        if not _close(devices[device], sum(parts.values())):
            raise ValueError(f"device {device} does not equal the sum of its generators: garbled or wrong squared flag")
    output = power(vectors[TOTAL])
    if not _close(output, sum(devices.values())):
        raise ValueError("the devices do not add up to onoise_spectrum: garbled, cut or wrong squared flag")

    return NoiseTable(
        frequency_hz=vectors["frequency"],
        output_v2_hz=output,
        input_density2=power(vectors[INPUT]),
        devices=devices,
        generators=generators,
    )


def read(path, *, squared=False):
    """parse() the text of a file."""
    return parse(Path(path).read_text(), squared=squared)


def group(table, patterns, *, ignore=(), input_referred=True):
    """Sum the devices into named sources by glob patterns on the device names.

    patterns maps a source name to one pattern or a list of them, matched without regard to case
    against names such as "m.xcore.xm1.msky130_fd_pr__nfet_01v8" or "r.xcore.rload". Every device
    must match exactly one source or a pattern in ignore, and every source must match a device.
    With input_referred, each density is divided by the squared gain from the .noise input source,
    so a current source across the tank gives tank-referred A^2/Hz.
    """
    if not isinstance(table, NoiseTable):
        raise TypeError("group() takes a NoiseTable from parse() or read()")
    if not isinstance(patterns, Mapping) or not patterns:
        raise ValueError("patterns must map each source name to its device patterns")
    if isinstance(ignore, str):
        ignore = (ignore,)

    source_patterns = {}
    for source, value in patterns.items():
        listed = (value,) if isinstance(value, str) else tuple(value)
        if not listed or not all(isinstance(pattern, str) and pattern for pattern in listed):
            raise ValueError(f"source {source} needs at least one pattern")
        source_patterns[source] = [pattern.lower() for pattern in listed]
    ignore = [pattern.lower() for pattern in ignore]

    totals = {source: 0.0 for source in source_patterns}
    matched = {source: 0 for source in source_patterns}
    unassigned = []
    for device, v2 in table.devices.items():
        owners = [source for source, listed in source_patterns.items()
                  if any(fnmatch.fnmatchcase(device, pattern) for pattern in listed)]
        if len(owners) > 1:
            raise ValueError(f"device {device} matches sources {owners}")
        if owners:
            totals[owners[0]] += v2
            matched[owners[0]] += 1
        elif not any(fnmatch.fnmatchcase(device, pattern) for pattern in ignore):
            unassigned.append(device)

    if unassigned:
        raise ValueError(f"devices in no source and not ignored: {sorted(unassigned)}")
    empty = [source for source, count in matched.items() if count == 0]
    if empty:
        raise ValueError(f"sources that match no device: {empty}")

    if input_referred:
        gain2 = table.gain2
        totals = {source: v2 / gain2 for source, v2 in totals.items()}
    return totals
