import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"


def fail(message):
    sys.exit(f"flow: {message}")


def orfs(work, *targets, capture=False):
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", *targets]
    if capture:
        return subprocess.run(command, cwd=work, check=True, text=True, capture_output=True).stdout
    with open(work / "flow.log", "w") as log:
        if subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode:
            fail(f"the flow failed, see {work / 'flow.log'}")


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        fail(f"no {what} in the route log")
    return int(found[-1])


if "SIGNOFF_DIR" not in os.environ or "FLOW_HOME" not in os.environ:
    fail("SIGNOFF_DIR and FLOW_HOME must be set")
work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
work.mkdir(parents=True, exist_ok=True)

# FLOW TO THE FINAL REPORT
settings = {}
printed = orfs(work, "-s", *(f"print-{name}" for name in ("CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")),
               *(f"print-{corner}_LIB_FILES" for corner in ("SLOW", "FAST")), capture=True)
for line in printed.splitlines():
    name, _, value = line.partition(": ")
    settings[name] = value.strip()
if settings.get("CORNERS") != "slow fast":
    fail(f"the flow's corners are '{settings.get('CORNERS')}', not 'slow fast'")
results, reports, logs = (Path(settings[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
orfs(work, str(logs / "6_report.log"))

# SLACK AT EACH CORNER
# The final database and its OpenRCX parasitics are timed again with the committed SDC,
# which carries the 5% derate.
setup, hold = [], []
for corner in ("SLOW", "FAST"):
    libraries = settings[f"{corner}_LIB_FILES"].split()
    if len(libraries) != 1:
        fail(f"{corner}_LIB_FILES should name one Liberty file")
    env = dict(os.environ, KURO_ODB=str(results / "6_final.odb"), KURO_SPEF=str(results / "6_final.spef"),
               KURO_LIB=libraries[0], KURO_SDC=str(ROOT / "flow" / "constraint.sdc"))
    log = work / f"sta_{corner.lower()}.log"
    run = subprocess.run(["openroad", "-no_splash", "-exit", "-threads", "1", str(ROOT / "flow" / "final_sta.tcl")],
                         cwd=work, env=env, text=True, capture_output=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode:
        fail(f"timing at the {corner.lower()} corner failed, see {log}")
    text = run.stdout
    # check_setup prints nothing for a fully constrained design
    complaint = re.search(r"^(Warning|Error|\[WARNING|\[ERROR).*", text + run.stderr, re.M)
    if complaint:
        fail(f"{complaint.group(0)} (in {log})")
    values = {}
    for name in ("setup_slack", "hold_slack"):
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            fail(f"no {name} in {log}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            fail(f"{name} in {log} is '{match.group(1)}'")
        # OpenSTA gives a slack of about 1e30 where no path is timed
        if abs(values[name]) > 1e3:
            fail(f"{name} in {log} is {values[name]:g}, so no path was timed")
    setup.append(values["setup_slack"])
    hold.append(values["hold_slack"])

# ROUTING AND ANTENNA VIOLATIONS
route_log = (logs / "5_2_route.log").read_text()
if "DRT-0198" not in route_log:
    fail("the detailed route did not complete")
drc = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "violation count")
listed = len(re.findall(r"^violation type: ", (reports / "5_route_drc.rpt").read_text(), re.M))
if listed != drc:
    fail(f"the route log counts {drc} violations and 5_route_drc.rpt lists {listed}")
antenna_nets = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna check")
antenna_report = (reports / "drt_antennas.log").read_text()
if antenna_nets == 0 and antenna_report.strip():
    fail("check_antennas found no violation but drt_antennas.log is not empty")

print(f"setup_slack_ns = {min(setup):.4f}")
print(f"hold_slack_ns = {min(hold):.4f}")
print(f"violations = {drc + antenna_nets}")
print(f"setup_slack_slow_ns = {setup[0]:.4f}")
print(f"setup_slack_fast_ns = {setup[1]:.4f}")
print(f"hold_slack_slow_ns = {hold[0]:.4f}")
print(f"hold_slack_fast_ns = {hold[1]:.4f}")
print(f"drc_violations = {drc}")
print(f"antenna_nets = {antenna_nets}")
