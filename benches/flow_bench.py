#!/usr/bin/env python3
"""Flow bench: the kit's stock OpenROAD flow (ORFS) on the search logic, then
each corner of the routed logic timed on its own (benches/flow_sta.tcl).

ORFS times its corners in one session with one set of parasitics, so we
time them again one at a time, as signoff times a block: the slow corner's
Liberty with the kit's maximum RC, the fast one's with its minimum.
"""
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from bench_run import ROOT, BenchError

FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "benches" / "flow_sta.tcl"
RULES = PDK_ROOT / "sky130A" / "libs.tech" / "openlane" / "rules.openrcx.sky130A.{}.calibre"
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}
FOLDERS = ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR")
# Other runs share the machine
NUM_CORES = 2
# A worst slack this large means that no path was timed
NO_PATH_NS = 1e6

STA_LINE = re.compile(r"^(time_unit_s|setup_slack_ns|hold_slack_ns|unclocked_registers) = (\S+)\s*$")
CLOCK_LINE = re.compile(r"^clock_slack_ns (\S+) (\S+) (\S+)\s*$")
PHASE_LINE = re.compile(r"^phase_cell (\S+) (\S+)\s*$")
NETLIST_PHASE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+\\?(u_phase\.\S+)\s*\(", re.MULTILINE)


def make_command(work):
    return ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={FLOW_HOME}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]


def parse_variables(text, names):
    """The flow's own values, from make's print-NAME lines."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise BenchError(f"the flow gave no {', '.join(missing)}")
    return found


def timed(value, what, corner):
    """A worst slack, which must come from a timed path."""
    if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
        raise BenchError(f"{corner}: {what} = {value}, so no path was timed")
    return value


def clock_slack(word, what, corner):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{corner}: unreadable {what} = {word}") from None
    return timed(value, what, corner)


def parse_clocks(text, corner):
    """Each clock's worst setup and hold slack in ns, from the paths it launches or captures."""
    clocks = {}
    for line in text.splitlines():
        match = CLOCK_LINE.match(line)
        if not match:
            if line.startswith("clock_slack_ns"):
                raise BenchError(f"{corner}: unreadable line {line!r}")
            continue
        name, setup, hold = match.groups()
        if name in clocks:
            raise BenchError(f"{corner}: clock {name} printed twice")
        # Hold may be none: READY's paths have no hold check
        clocks[name] = (clock_slack(setup, f"{name} setup slack", corner),
                        None if hold == "none" else clock_slack(hold, f"{name} hold slack", corner))
    if not clocks:
        raise BenchError(f"{corner}: no clock in the timing run")
    return clocks


def parse_sta(text, corner):
    """Setup and hold slack in ns, the phase cells and each clock's slacks, from one corner's run."""
    values = {}
    for line in text.splitlines():
        match = STA_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        if name in values:
            raise BenchError(f"{corner}: {name} printed twice")
        try:
            values[name] = float(word)
        except ValueError:
            raise BenchError(f"{corner}: unreadable {name} = {word}") from None
    missing = [name for name in ("time_unit_s", "setup_slack_ns", "hold_slack_ns", "unclocked_registers")
               if name not in values]
    if missing:
        raise BenchError(f"{corner}: no {', '.join(missing)} in the timing run")
    if not math.isclose(values["time_unit_s"], 1e-9, rel_tol=1e-6):
        raise BenchError(f"{corner}: the timer's time unit is {values['time_unit_s']} s, not 1 ns")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        timed(values[name], name, corner)
    unclocked = values["unclocked_registers"]
    if not unclocked.is_integer() or unclocked < 0:
        raise BenchError(f"{corner}: unreadable unclocked_registers = {unclocked}")
    if unclocked:
        raise BenchError(f"{corner}: {unclocked:.0f} registers have no clock, so their paths are not timed")
    cells = {}
    for line in text.splitlines():
        match = PHASE_LINE.match(line)
        if match:
            cells[match.group(1)] = match.group(2)
    return values["setup_slack_ns"], values["hold_slack_ns"], cells, parse_clocks(text, corner)


def clock_summary(clocks):
    return ", ".join(f"{name} {setup:.3f} and {'none' if hold is None else f'{hold:.3f}'} ns"
                     for name, (setup, hold) in clocks.items())


def worst(slacks):
    """The smallest slack and its corner, from {corner: slack}."""
    if not slacks:
        raise BenchError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def netlist_phase_cells(text):
    """Phase cells and their kit cells in the synthesised netlist."""
    return {name: master for master, name in NETLIST_PHASE.findall(text)}


def check_phase_cells(synthesised, routed):
    if not synthesised:
        raise BenchError("the synthesised netlist holds no phase cells")
    changed = sorted(name for name in synthesised.keys() | routed.keys() if synthesised.get(name) != routed.get(name))
    if changed:
        shown = ", ".join(f"{name} ({synthesised.get(name, 'none')} to {routed.get(name, 'none')})" for name in changed[:4])
        raise BenchError(f"the flow changed {len(changed)} phase cells: {shown}")


def route_errors(text):
    """Detailed routing's violations and antenna nets, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable routing metrics: {error}") from None
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise BenchError(f"the routing metrics give no count {key}")
        counts.append(value)
    return tuple(counts)


def drc_items(text):
    """Violations in KLayout's report database of the final GDS."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise BenchError("the DRC report has no categories or no item list")
    return len(items.findall("item"))


def run_logged(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode} ({log}):\n{tail}")
    return log.read_text(errors="replace")


def run(folder):
    work = folder / "orfs"
    # Always a whole run: make would keep stages older than a changed config
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    names = list(FOLDERS) + [lib for lib, _ in CORNERS.values()]
    printed = subprocess.run(make_command(work) + ["-s", "--no-print-directory"] + [f"print-{name}" for name in names],
                             capture_output=True, text=True)
    if printed.returncode != 0:
        raise BenchError(f"make print- exited with {printed.returncode}: {printed.stderr.strip()[-500:]}")
    flow = parse_variables(printed.stdout, names)
    results, logs, reports = (pathlib.Path(flow[name]) for name in FOLDERS)

    run_logged(make_command(work) + ["finish", "drc"], folder / "flow.log")

    setups, holds, cells, clocks = {}, {}, {}, {}
    for corner, (lib, rc) in CORNERS.items():
        env = dict(os.environ, FLOW_LIB=flow[lib], FLOW_RULES=str(RULES).format(rc), FLOW_ODB=str(results / "6_final.odb"),
                   FLOW_SDC=str(SDC), FLOW_SPEF=str(folder / f"{corner}.spef"))
        text = run_logged(["openroad", "-no_init", "-exit", str(STA)], folder / f"sta_{corner}.log", env)
        setups[corner], holds[corner], cells[corner], clocks[corner] = parse_sta(text, corner)
    synthesised = netlist_phase_cells((results / "1_2_yosys.v").read_text())
    for corner in CORNERS:
        check_phase_cells(synthesised, cells[corner])

    drt, antennas = route_errors((logs / "5_2_route.json").read_text())
    drc = drc_items((reports / "6_drc.lyrdb").read_text())
    setup, setup_corner = worst(setups)
    hold, hold_corner = worst(holds)
    print(f"flow_bench: setup {setups} ns, worst at {setup_corner}; hold {holds} ns, worst at {hold_corner}; "
          f"{len(synthesised)} phase cells kept; {drt} routing, {antennas} antenna and {drc} KLayout DRC violations",
          file=sys.stderr)
    for corner in CORNERS:
        print(f"flow_bench: {corner}, setup and hold slack of each clock: {clock_summary(clocks[corner])}",
              file=sys.stderr)
    return setup, hold, drt + antennas + drc


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    try:
        setup, hold, violations = run(folder)
    except (OSError, BenchError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
