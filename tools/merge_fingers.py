import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
COUNTS = ("m", "mult")


class NetlistError(ValueError):
    pass


def number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Joins continuation lines and yields (line number, line)."""
    pending = None
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"line {index}: continuation with nothing to continue")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (index, line)
    if pending is not None:
        yield pending


def transistor(line, where):
    """Returns (name, [d, g, s, b], model, {parameter: text}) for a MOSFET line, else None."""
    words = line.split()
    if words[0][0].lower() not in "xm":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or not re.search(r"fet", positional[4], re.I):
        return None
    parameters = {}
    for word in words[1 + len(positional):]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{where}: garbled parameter '{word}'")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: MOSFET {words[0]} has no {key}")
        number(parameters[key], where)
    return words[0], positional[:4], positional[4], parameters


def element_key(words):
    """Model and nets of an instance line, drain and source in either order, or None for a non-instance."""
    if not words or words[0][0].lower() != "x":
        return None
    positional = [word.lower() for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        return None
    # netgen writes the cell's inner nets in lower case
    nets, model = positional[:-1], positional[-1]
    if len(nets) == 4 and "fet" in model:
        return model, nets[1], nets[3], tuple(sorted((nets[0], nets[2])))
    return model, tuple(nets)


def schematic_names(text):
    """{element key: (instance name, first net)} of the schematic's instances that no other instance
    shares a key with."""
    names, shared = {}, set()
    for _, line in logical_lines(text):
        key = element_key(line.split())
        if key is None:
            continue
        if key in names:
            shared.add(key)
        names[key] = line.split()[0], line.split()[1]
    return {key: value for key, value in names.items() if key not in shared}


def merge(text, names=None):
    """Returns the netlist with every group of parallel MOSFETs written as one instance.

    names maps element keys to schematic instance names and first nets; an element of the result that
    has the key of exactly one element of the result takes that name, and a MOSFET also that drain,
    so that probes, alters and readers of the schematic reach the extracted netlist too.
    """
    lines, groups, order = [], {}, []
    inside = False
    for where, line in ((f"line {index}", line) for index, line in logical_lines(text)):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError(f"{where}: .subckt inside a .subckt")
            inside, scope = True, line.split()[1] if len(line.split()) > 1 else ""
            lines.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            inside = False
            lines.append(line)
            continue
        device = transistor(line, where) if line and not line.startswith("*") else None
        if device is None:
            lines.append(line)
            continue
        if not inside:
            raise NetlistError(f"{where}: MOSFET outside a subcircuit")

        # GROUP KEY
        # a dummy with drain, gate and source on one net carries nothing, and LVS drops it too
        name, (drain, gate, source, body), model, parameters = device
        if drain == gate == source:
            continue
        shape = tuple(sorted((key, number(value, where)) for key, value in parameters.items()
                             if key not in JUNCTIONS + COUNTS))
        key = (scope, model.lower(), gate, body, tuple(sorted((drain, source))), shape)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, body), "model": model,
                           "parameters": parameters, "count": 0.0, "junctions": dict.fromkeys(JUNCTIONS, 0.0)}
            order.append(key)
            lines.append(key)
        group = groups[key]
        weight = number(parameters.get("m", "1"), where)
        flipped = drain != group["nets"][0]
        group["count"] += weight
        for junction in JUNCTIONS:
            taken = SWAPPED[junction] if flipped else junction
            if taken in parameters:
                group["junctions"][junction] += weight * number(parameters[taken], where)
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    if not any(isinstance(line, str) and line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")

    # SCHEMATIC NAMES
    keys = [element_key(line.split()) if isinstance(line, str) else element_key([groups[line]["name"], *groups[line]["nets"], groups[line]["model"]])
            for line in lines]
    renamed = {}
    for key in set(keys):
        if key is not None and keys.count(key) == 1 and key in (names or {}):
            renamed[key] = names[key]

    # WRITE
    written = []
    for line, key in zip(lines, keys):
        if isinstance(line, str):
            if key in renamed:
                line = " ".join([renamed[key][0]] + line.split()[1:])
            written.append(line)
            continue
        group = groups[line]
        count = group["count"]
        if count != int(count):
            raise NetlistError(f"{group['name']}: fractional device count {count}")
        # A renamed group takes the schematic's drain, because Magic's finger order can turn it.
        nets, junctions = list(group["nets"]), dict(group["junctions"])
        if key in renamed and renamed[key][1].lower() == nets[2].lower() != nets[0].lower():
            nets[0], nets[2] = nets[2], nets[0]
            junctions = {junction: group["junctions"][SWAPPED[junction]] for junction in JUNCTIONS}
        words = [renamed[key][0] if key in renamed else group["name"], *nets, group["model"]]
        words += [f"{key}={value}" for key, value in group["parameters"].items() if key not in JUNCTIONS + COUNTS]
        words += [f"{junction}={junctions[junction] / count:.6g}" for junction in JUNCTIONS
                  if junction in group["parameters"]]
        words += [f"m={int(count)}", f"mult={int(count)}"]
        written.append(" ".join(words))
    return "\n".join(written) + "\n", len(order)


def main():
    parser = argparse.ArgumentParser(description="Merges the parallel fingers of Magic's extracted netlist.")
    parser.add_argument("cell")
    parser.add_argument("--extracted", help="default build/extracted/CELL.spice")
    parser.add_argument("--merged", help="default build/merged/CELL.spice")
    parser.add_argument("--schematic", help="default spice/CELL.spice, for instance names")
    arguments = parser.parse_args()
    source = Path(arguments.extracted or f"build/extracted/{arguments.cell}.spice")
    target = Path(arguments.merged or f"build/merged/{arguments.cell}.spice")
    schematic = Path(arguments.schematic or f"spice/{arguments.cell}.spice")
    try:
        text = source.read_text()
        merged, groups = merge(text, schematic_names(schematic.read_text()))
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {arguments.cell}, parallel fingers merged by tools/merge_fingers.py from {source}\n" + merged)
    print(f"{target}: {groups} MOSFET instances")


if __name__ == "__main__":
    main()
