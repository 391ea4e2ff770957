#!/usr/bin/env python3
# Flow slack and routing

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build" / "flow"
RESULTS = FLOW / "results" / "sky130hd" / "caval_ctrl" / "base"
LOGS = FLOW / "logs" / "sky130hd" / "caval_ctrl" / "base"
REPORTS = FLOW / "reports" / "sky130hd" / "caval_ctrl" / "base"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "caval_ctrl.sdc"
CORNERS = ("slow", "fast")

# Each corner is timed in a session of its own, so that no latency mixes the two corners.
TIMING_TCL = """\
read_db {odb}
read_liberty {liberty}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_parasitic_annotation -report_unannotated
foreach inst [[ord::get_db_block] getInsts] {{
  foreach iterm [$inst getITerms] {{
    if {{[$iterm isOutputSignal] && [$iterm getNet] eq "NULL"}} {{
      puts "open output [$inst getName]/[[$iterm getMTerm] getName]"
    }}
  }}
}}

# worst of setup, recovery and the bound on rst_n and ready, then of hold and removal
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
"""

# A signal net with two or more pins and no wire was left unrouted.
ROUTES_TCL = """\
read_db {odb}
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] in {{POWER GROUND}}}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  if {{[$net getWire] eq "NULL"}} {{
    puts "unrouted net [$net getName]"
    incr unrouted
  }}
}}
puts "unrouted nets = $unrouted"
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def corner_libraries(config):
    """Liberty file of each corner, as the flow's configuration names it."""
    libraries = {}
    for corner in CORNERS:
        pattern = rf"^export {corner.upper()}_LIB_FILES = \$\(KIT_LIB\)/(\S+\.lib)\s*$"
        libraries[corner] = one_match(pattern, config, f"{corner} Liberty in the flow's configuration")
    return libraries


def parse_timing(text, corner):
    """Worst setup and hold slack in ns from one corner's timing report."""
    for line in text.splitlines():
        if re.match(r"\s*(\[(ERROR|WARNING)|Error|Warning)", line):
            raise FlowError(f"{corner}: the timer complained: {line.strip()}")

    # check that every endpoint is constrained
    setup = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if setup is None:
        raise FlowError(f"{corner}: no check_setup section")
    if setup.group(1).strip():
        raise FlowError(f"{corner}: check_setup reports: {setup.group(1).strip()}")

    # check that every driven net has its parasitics
    count = one_match(r"^Found (\S+) unannotated drivers\.$", text, f"{corner}: unannotated drivers")
    section = re.search(r"^Found \S+ unannotated drivers\.\n(.*?)^Found ", text, re.MULTILINE | re.DOTALL)
    listed = section.group(1).split() if section else []
    if len(listed) != number(count, f"{corner}: unannotated drivers"):
        raise FlowError(f"{corner}: {count} unannotated drivers, {len(listed)} listed")
    open_outputs = set(re.findall(r"^open output (\S+)$", text, re.MULTILINE))
    missing = [pin for pin in listed if pin not in open_outputs]
    if missing:
        raise FlowError(f"{corner}: nets without parasitics at {' '.join(missing)}")
    partial = one_match(r"^Found (\S+) partially unannotated drivers\.$", text, f"{corner}: partial drivers")
    if number(partial, f"{corner}: partially unannotated drivers") != 0:
        raise FlowError(f"{corner}: {partial} drivers have partial parasitics")

    setup_slack = one_match(r"^worst slack max (\S+)$", text, f"{corner}: worst max slack")
    hold_slack = one_match(r"^worst slack min (\S+)$", text, f"{corner}: worst min slack")
    return number(setup_slack, f"{corner} setup slack"), number(hold_slack, f"{corner} hold slack")


def parse_route_log(text):
    """Violations that the detailed router left, from its last report."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$", text, re.MULTILINE)
    if not counts:
        raise FlowError("route log: no count of violations")
    tail = text[text.rfind("Number of violations = "):]
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.$", tail, re.MULTILINE):
        raise FlowError("route log: detailed routing did not complete")
    value = number(counts[-1], "route log: violations")
    if value != int(value) or value < 0:
        raise FlowError(f"route log: '{counts[-1]}' violations")
    return int(value)


def count_drc_report(text):
    """Violations listed in the detailed router's report."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if re.match(r"\s*violation type:", line):
            count += 1
        elif not re.match(r"\s*(srcs:|bbox|comment:|congestion information:)", line):
            raise FlowError(f"route report: unexpected line '{line.strip()}'")
    return count


def parse_unrouted(text):
    count = one_match(rf"^unrouted nets = ({NUMBER})$", text, "unrouted nets")
    listed = len(re.findall(r"^unrouted net \S+$", text, re.MULTILINE))
    if listed != int(count):
        raise FlowError(f"unrouted nets: {count} counted, {listed} listed")
    return int(count)


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(folder):
    """Figures from the reports in one folder."""
    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = parse_timing(read(folder / f"timing_{corner}.rpt"), corner)
        print(f"flow: {corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")

    violations = parse_route_log(read(folder / "5_2_route.log"))
    listed = count_drc_report(read(folder / "5_route_drc.rpt"))
    if listed != violations:
        raise FlowError(f"route: the log counts {violations} violations, its report lists {listed}")
    unrouted = parse_unrouted(read(folder / "routes.rpt"))
    print(f"flow: {violations} routing violations, {unrouted} unrouted nets")

    return {
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "route_violations": violations + unrouted,
    }


def openroad(script, report):
    tcl = report.with_suffix(".tcl")
    tcl.write_text(script)
    with report.open("w") as log:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)],
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"openroad stopped with {done.returncode} (see {report})")


def collect(folder):
    """Time each corner and check the routes, writing the reports into the folder."""
    odb = RESULTS / "6_final.odb"
    spef = RESULTS / "6_final.spef"
    for path in (odb, spef, SDC):
        if not path.is_file():
            raise FlowError(f"{path} is missing; run make flow first")

    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for corner, name in corner_libraries(read(CONFIG)).items():
        print(f"flow: timing the routed netlist at {corner} ({name})")
        script = TIMING_TCL.format(odb=odb, liberty=kit / name, spef=spef, sdc=SDC)
        openroad(script, folder / f"timing_{corner}.rpt")

    print("flow: checking the routes")
    openroad(ROUTES_TCL.format(odb=odb), folder / "routes.rpt")
    for path in (LOGS / "5_2_route.log", REPORTS / "5_route_drc.rpt"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
        shutil.copy(path, folder / path.name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", FLOW / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        collect(folder)
        results = figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
