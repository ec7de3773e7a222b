#!/usr/bin/env python3
# ======================================================================
# route.py  logic through the stock flow, timed and counted
# ======================================================================
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = ROOT / "flow" / "config.mk"
SDC       = ROOT / "flow" / "constraint.sdc"
NUM_CORES = 1
DERATE    = 0.05

# Clock tree synthesis hangs these buffers on the tree to balance it.
# Their outputs are left open, so they have no parasitics to annotate.
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")

# Buffers and delay cells may be removed or rebuilt by the flow's repair
# steps, and tie cells are duplicated for each load under new names.
REPLACEABLE = re.compile(r"^sg13g2_(buf|dlygate|tiehi|tielo)")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text}, no path was timed")
    return value


def _count(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"{what}: no line found")
    return found


def worst_slack(text, kind):
    """Worst slack of report_worst_slack -max or -min."""
    found = _count(rf"^worst slack {kind} (\S+)\s*$", text, f"worst {kind} slack")
    if len(found) != 1:
        raise FlowError(f"worst {kind} slack: {len(found)} lines, expected one")
    return _number(found[0], f"worst {kind} slack")


def register_counts(text):
    """All registers and those clocked by a defined clock."""
    found = _count(r"^registers (\S+) (\S+)\s*$", text, "register count")
    try:
        total, clocked = (int(value) for value in found[-1])
    except ValueError:
        raise FlowError(f"register count: garbled line {found[-1]}") from None
    return total, clocked


def unannotated_drivers(text):
    """Driver pins that report_parasitic_annotation found without parasitics."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"^Found (\d+) unannotated drivers\.\s*$", line)
        if match:
            count = int(match.group(1))
            pins = [name.strip() for name in lines[index + 1:index + 1 + count]]
            if len(pins) != count or any(not pin or " " in pin for pin in pins):
                raise FlowError("parasitic annotation: list of unannotated drivers is cut short")
            return pins
    raise FlowError("parasitic annotation: no report")


def route_violations(log):
    """Final violation count of the detailed router."""
    found = _count(r"Number of violations = (\S+)\.\s*$", log, "detailed route")
    try:
        return int(found[-1])
    except ValueError:
        raise FlowError(f"detailed route: garbled count '{found[-1]}'") from None


def drc_markers(report):
    """Markers in a check_drc report, which is empty for a clean layout."""
    count = 0
    boxes = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif re.match(r"^\s+bbox = ", line):
            boxes += 1
        elif line.strip() and not re.match(r"^\s+(srcs|comment):", line):
            raise FlowError(f"DRC report: unexpected line '{line.strip()}'")
    if boxes != count:
        raise FlowError(f"DRC report: {count} violations but {boxes} boxes")
    return count


def antenna_violations(text):
    """Nets that check_antennas found in violation."""
    found = _count(r"Found (\S+) net violations\.\s*$", text, "antenna check")
    if len(found) != 1:
        raise FlowError(f"antenna check: {len(found)} reports, expected one")
    try:
        return int(found[0])
    except ValueError:
        raise FlowError(f"antenna check: garbled count '{found[0]}'") from None


def netlist_cells(verilog):
    """Instance name and cell of every kit cell in a flat Verilog netlist."""
    cells = {}
    for cell, name in re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", verilog, re.M):
        cells[name.lstrip("\\")] = cell
    if not cells:
        raise FlowError("synthesised netlist: no cells")
    return cells


def layout_cells(text):
    """Instance name, cell and placement status from the layout listing."""
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0] != "cell":
            raise FlowError(f"cell listing: garbled line '{line}'")
        name = re.sub(r"\\(.)", r"\1", fields[2])
        cells[name] = (fields[1], fields[3])
    if not cells:
        raise FlowError("cell listing: empty")
    return cells


def missing_cells(netlist, layout):
    """Synthesised cells that the routed layout lacks or leaves unplaced."""
    missing = [name for name, cell in netlist.items()
               if name not in layout and not REPLACEABLE.match(cell)]
    unplaced = [name for name, (cell, status) in layout.items()
                if status not in ("PLACED", "FIRM", "LOCKED", "COVER")]
    return sorted(missing + unplaced)


# ----------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------

def flow_make(work, *targets, log=None):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}",
               *targets]
    result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if log:
        Path(log).write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(targets) or 'flow'} failed (exit {result.returncode})"
                        + (f", see {log}" if log else ""))
    return result.stdout


def flow_variables(work, names):
    text = flow_make(work, *(f"print-{name}" for name in names))
    values = {}
    for name in names:
        match = re.search(rf"^{name}: (.*)$", text, re.M)
        if not match or not match.group(1).strip():
            raise FlowError(f"flow variable {name} is empty")
        values[name] = match.group(1).split()
    return values


def openroad(work, name, script):
    tcl = work / f"{name}.tcl"
    log = work / f"{name}.log"
    tcl.write_text(script)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)],
                            cwd=work, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0 or re.search(r"^\[ERROR", result.stdout, re.M):
        raise FlowError(f"openroad {name} failed, see {log}")
    return result.stdout


def read_file(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{what}: {error}") from None


# ----------------------------------------------------------------------
# Checks of the routed design
# ----------------------------------------------------------------------

TIMING = """\
{liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]

set_timing_derate -late  {late} -cell_delay
set_timing_derate -late  {late} -net_delay
set_timing_derate -early {early} -cell_delay
set_timing_derate -early {early} -net_delay

report_parasitic_annotation -report_unannotated
check_setup -verbose > {unconstrained}
puts "registers [llength [all_registers]] [llength [all_registers -clock [all_clocks]]]"
report_worst_slack -{kind} -digits 4
report_checks -path_delay {kind} -format full_clock_expanded -digits 4
"""

LAYOUT = """\
read_db {odb}

set listing [open {cells} w]
foreach inst [[ord::get_db_block] getInsts] {{
    puts $listing "cell [[$inst getMaster] getName] [$inst getName] [$inst getPlacementStatus]"
}}
close $listing

drt::check_drc -output_file {drc}
check_antennas
"""


def time_corner(work, results, corner, libraries, kind):
    """Worst slack of one corner, alone in its own session."""
    # The flow extracts one nominal RC set, so both corners read its SPEF
    unconstrained = work / f"unconstrained_{corner}.txt"
    liberty = "\n".join(f"read_liberty {library}" for library in libraries)
    text = openroad(work, f"timing_{corner}", TIMING.format(
        liberty=liberty, odb=results / "6_final.odb", sdc=SDC, spef=results / "6_final.spef",
        late=1 + DERATE, early=1 - DERATE, unconstrained=unconstrained, kind=kind))

    open_drivers = [pin for pin in unannotated_drivers(text) if not DUMMY_LOAD.match(pin)]
    if open_drivers:
        raise FlowError(f"{corner}: drivers without parasitics: {' '.join(open_drivers)}")
    problems = read_file(unconstrained, "check_setup").strip()
    if problems:
        raise FlowError(f"{corner}: check_setup reports\n{problems}")
    total, clocked = register_counts(text)
    if total == 0 or clocked != total:
        raise FlowError(f"{corner}: {clocked} of {total} registers clocked")
    return worst_slack(text, kind), total


def check_layout(work, results, logs):
    """Routing and DRC violations, and the cells of the netlist."""
    cells = work / "layout_cells.txt"
    drc = work / "final_drc.rpt"
    text = openroad(work, "layout", LAYOUT.format(odb=results / "6_final.odb", cells=cells, drc=drc))

    netlist = netlist_cells(read_file(results / "1_2_yosys.v", "synthesised netlist"))
    layout = layout_cells(read_file(cells, "cell listing"))
    missing = missing_cells(netlist, layout)
    if missing:
        raise FlowError(f"routed layout lacks or leaves unplaced: {' '.join(missing[:20])}")

    router = route_violations(read_file(logs / "5_2_route.log", "detailed route log"))
    markers = drc_markers(read_file(drc, "DRC report"))
    antennas = antenna_violations(text)
    return router, markers, antennas, len(netlist)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # A stale run would let make skip every step
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # abc hangs with a long TMPDIR where TERM is unset
    os.environ["TMPDIR"] = "/tmp"

    names = ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = flow_variables(work, names)
    results = Path(variables["RESULTS_DIR"][0])
    logs = Path(variables["LOG_DIR"][0])

    flow_make(work, log=work / "flow.log")

    setup, registers = time_corner(work, results, "slow", variables["SLOW_LIB_FILES"], "max")
    hold, _ = time_corner(work, results, "fast", variables["FAST_LIB_FILES"], "min")
    router, markers, antennas, cells = check_layout(work, results, logs)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cells = {cells}")
    print(f"registers = {registers}")
    print(f"route_drc = {router}")
    print(f"final_drc = {markers}")
    print(f"antenna_nets = {antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {router + markers + antennas}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"route.py: {error}", file=sys.stderr)
        sys.exit(1)
