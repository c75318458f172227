"""Readers of the logs that make crossings and make det-mismatch leave under build/records."""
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
