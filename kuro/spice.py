import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    """ngspice failed or wrote an error."""


def environment():
    """The corner, supply and files that signoff gives a command bench."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run this through signoff") from missing


def with_models(deck, env):
    """Put the models and cells right after the title line, and the project root for $ROOT.

    signoff's header sets the inductor Q of --at before the project's default, so a set Q
    is repeated after the includes.
    """
    title, _, body = deck.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    q = os.environ.get("SIGNOFF_INDUCTOR_Q")
    q_line = f".param inductor_q = {q}\n" if q else ""
    return f"{title}\n.include {env['header']}\n.include {env['netlist']}\n{q_line}{body}"


def run(folder, deck):
    """Run a deck in its own folder; return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice in {folder} exited {result.returncode}: {errors[:3]}")
    return text
