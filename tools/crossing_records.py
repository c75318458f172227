"""Readers of the logs that make crossings, make det-mismatch and make leg-mismatch leave under build/records."""
import re
import sys
from pathlib import Path

# the corners of the Makefile's CROSSINGS, in the order of the tables
CORNERS = ["tt", "ff_hot", "ss_cold", "ff_hot_1v62", "ss_rclow_hot", "ss_rclow_cold", "ff_rchigh_hot", "ff_rchigh_cold"]


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).stem}: {message}")


def one_file(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        fail(f"expected one file {folder / pattern}, found {len(found)}")
    return found[0]


def logged(path):
    """The name = value lines of a bench's or post script's log."""
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values, path


def figure(source, name):
    values, path = source
    if name not in values:
        fail(f"{path} has no {name}")
    return float(values[name])


def record_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        fail(f"missing record {path} ({error.strerror})")


def offset_sigma(path):
    """Offset sigma of the detector chain referred to the amplitude, mV, from a det-mismatch record."""
    match = re.search(r"^row det_offset_spread, \w+ on the schematic: ([\d.]+) mV", record_text(path), re.M)
    if not match:
        fail(f"{path} has no det_offset_spread row")
    return float(match.group(1))


def unit_sigma(path):
    """Current sigma of one DAC unit, as a fraction, from the leg-mismatch record's legs of separate units."""
    text = record_text(path)
    units = re.search(r"^\d+ legs of (\d+) units,", text, re.M)
    leg = re.search(r"^units: mean \S+ uA, sigma ([\d.]+) %", text, re.M)
    if not units or not leg:
        fail(f"{path} has no legs of separate units")
    return float(leg.group(1)) / 100 * int(units.group(1)) ** 0.5
