import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kuro_sar.sv"
TB = ROOT / "tb"
FIGURE = re.compile(r"(\w+) = (-?\d+)")


class BenchError(RuntimeError):
    """A tool is missing, a build or run failed, or a figure is missing."""


def figures(text, names):
    """The integer figures of a tool's output. Each name must be printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        if match[1] in found:
            raise BenchError(f"{match[1]} is printed twice")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return {name: found[name] for name in names}


def run(command, folder, log_name):
    """Run one tool in folder with its output in log_name; return that output."""
    log_path = folder / log_name
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"{command[0]} exited {result.returncode} ({log_path}):\n{tail}")
    return text


def report(text, marker):
    """Pass the first lines of a testbench's own messages to stderr."""
    lines = [line for line in text.splitlines() if line.startswith(marker)]
    for line in lines[:20]:
        print(line, file=sys.stderr)
    if len(lines) > 20:
        print(f"... {len(lines) - 20} more in the log", file=sys.stderr)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set; run this through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in ("verilator", "iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")

    # SELF-CHECKING BENCH IN VERILATOR
    # The testbench's delays come from task arguments, which Verilator warns of as ZERODLY. The run
    # takes milliseconds, so the C++ is built without optimisation, which saves a third of the build.
    build = folder / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wno-ZERODLY", "-j", "1",
         "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
         "-Mdir", str(build), "--top-module", "kuro_sar_tb", "-o", "kuro_sar_tb",
         str(RTL), str(TB / "kuro_loop_model.sv"), str(TB / "kuro_sar_tb.sv")],
        folder, "verilator_build.log")
    text = run([str(build / "kuro_sar_tb")], folder, "verilator_run.log")
    report(text, "FAIL")
    bench = figures(text, ["failures", "checks"])

    # RESET TEST IN ICARUS
    run(["iverilog", "-g2012", "-o", "kuro_sar_reset.vvp", str(RTL), str(TB / "kuro_sar_reset_tb.sv")],
        folder, "icarus_build.log")
    text = run(["vvp", "-n", "kuro_sar_reset.vvp"], folder, "icarus_run.log")
    report(text, "UNKNOWN")
    reset = figures(text, ["reset_unknowns", "reset_checks"])

    for name, value in {**bench, **reset}.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
