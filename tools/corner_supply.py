#!/usr/bin/env python3
import argparse
import sys
import tomllib
from pathlib import Path


def corners(config):
    """Corners of a configuration and of the files that it includes, by name."""
    table = tomllib.loads(Path(config).read_text())
    found = {}
    include = table.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        found.update(corners(name))
    for corner in table.get("corner", []):
        found[corner["name"]] = corner
    return found


def main():
    parser = argparse.ArgumentParser(description="Print the supply of a corner of a signoff configuration.")
    parser.add_argument("config")
    parser.add_argument("corner")
    args = parser.parse_args()
    corner = corners(args.config).get(args.corner)
    if corner is None or "vdd" not in corner:
        sys.exit(f"corner_supply: {args.corner} has no supply in {args.config}")
    print(corner["vdd"])


if __name__ == "__main__":
    main()
