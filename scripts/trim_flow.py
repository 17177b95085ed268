import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "trim_solver" / "config.mk"
SDC = ROOT / "flow" / "trim_solver" / "constraint.sdc"
NUM_CORES = 2

# Each corner's session on the final layout prints these, each once.
TIMING_FIGURES = {
    "setup_slack_ns": re.compile(r"^worst slack max (\S+)$"),
    "hold_slack_ns": re.compile(r"^worst slack min (\S+)$"),
    "setup_tns_ns": re.compile(r"^tns max (\S+)$"),
    "hold_tns_ns": re.compile(r"^tns min (\S+)$"),
    "max_slew": re.compile(r"^max_slew_violations (\S+)$"),
    "max_capacitance": re.compile(r"^max_capacitance_violations (\S+)$"),
    "max_fanout": re.compile(r"^max_fanout_violations (\S+)$"),
    "area_um2": re.compile(r"^cell_area_um2 (\S+)$"),
}
DRV_FIGURES = ("max_slew", "max_capacitance", "max_fanout")

DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")

TIMING_TCL = """\
read_db @ODB@
@LIBERTY@
read_spef @SPEF@
set ::clock_tree_built 1
read_sdc @SDC@
# The SDC sets port loads, which the parasitics annotate only when read after them
read_spef @SPEF@
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -max -digits 4
report_tns -min -digits 4
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
# Counting fanout violations crashes OpenSTA where no fanout limit is set, and then none can occur
puts "max_fanout_violations [expr {[sta::max_fanout_check_limit] < 1e29 ? [sta::max_fanout_violation_count] : 0}]"

# Logic cells only: taps, fill and decaps are of other classes
set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE"} {
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $microns / $microns}]
  }
}
puts [format "cell_area_um2 %.1f" $area]
"""


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


# REPORT PARSING
def parse_timing(text, corner):
    """Figures of one corner's timing session; every one must be there exactly once."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        for name, pattern in TIMING_FIGURES.items():
            match = pattern.match(line)
            if match:
                if name in found:
                    raise FlowError(f"{corner}: {name} reported twice")
                found[name] = number(match.group(1), f"{corner} {name}")
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise FlowError(f"{corner}: no {', '.join(missing)} in the timing report")
    for name in DRV_FIGURES:
        if found[name] < 0 or found[name] != int(found[name]):
            raise FlowError(f"{corner}: {name} count {found[name]} is not a count")
    return found


def parse_route_log(text):
    """Routing DRC errors after the last iteration and antenna nets of the last check."""
    drc = [int(value) for value in DRC_COUNT.findall(text)]
    antenna = [int(value) for value in ANTENNA_NETS.findall(text)]
    if not drc:
        raise FlowError("the route log gives no DRC count")
    if not antenna:
        raise FlowError("the route log gives no antenna check")
    return drc[-1], antenna[-1]


def parse_drc_report(text):
    """Violations listed in the detailed router's final DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"unreadable DRC report line {line!r}")
    return count


def combine(corners, drc, antenna):
    """Worst figures over the corners, and every violation the flow and the sessions report."""
    if not corners:
        raise FlowError("no corner was timed")
    areas = {figures["area_um2"] for figures in corners.values()}
    if len(areas) != 1:
        raise FlowError(f"the corners disagree on the area: {sorted(areas)}")
    drv = sum(max(figures[name] for figures in corners.values()) for name in DRV_FIGURES)
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
        "setup_tns_ns": min(figures["setup_tns_ns"] for figures in corners.values()),
        "hold_tns_ns": min(figures["hold_tns_ns"] for figures in corners.values()),
        "violations": drc + antenna + int(drv),
        "area_um2": areas.pop(),
    }


# FLOW
def run(command, log):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").strip()[-3000:]
        raise FlowError(f"{command[0]} failed ({done.returncode}), see {log}:\n{tail}")
    return Path(log).read_text(errors="replace")


def make_command(flow_home, work, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}", *targets]


def flow_variables(flow_home, work, names, log):
    """Values of the flow's variables as the configuration sets them."""
    text = run(make_command(flow_home, work, "-s", *(f"print-{name}" for name in names)), log)
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def time_corner(corner, liberty_files, results, folder):
    script = folder / f"timing_{corner}.tcl"
    text = TIMING_TCL
    for name, value in (("ODB", results / "6_final.odb"), ("SPEF", results / "6_final.spef"), ("SDC", SDC),
                        ("LIBERTY", "\n".join(f"read_liberty {path}" for path in liberty_files))):
        text = text.replace(f"@{name}@", str(value))
    script.write_text(text)
    text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], folder / f"timing_{corner}.log")
    return parse_timing(text, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Take the trim solver through the stock OpenROAD flow and time it.")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/flow/trim_solver)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "trim_solver").resolve()
    work = folder / "orfs"

    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the flow's Makefile")
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on PATH")
        for path in (CONFIG, SDC):
            if not path.is_file():
                raise FlowError(f"missing {path}")

        # A fresh work folder, so that make rebuilds every stage
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        started = time.monotonic()
        run(make_command(flow_home, work), folder / "flow.log")
        minutes = (time.monotonic() - started) / 60.0

        names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
        values = flow_variables(flow_home, work, names, folder / "variables.log")
        corners = values["CORNERS"]
        if len(corners) < 2:
            raise FlowError(f"the flow times only {corners}, not a slow and a fast corner")
        library = flow_variables(flow_home, work, [f"{corner.upper()}_LIB_FILES" for corner in corners],
                                 folder / "liberty.log")
        results, reports, logs = (Path(values[name][0]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
        for path in (results / "6_final.odb", results / "6_final.spef", reports / "5_route_drc.rpt",
                     logs / "5_2_route.log"):
            if not path.is_file():
                raise FlowError(f"the flow left no {path}")

        drc, antenna = parse_route_log((logs / "5_2_route.log").read_text(errors="replace"))
        listed = parse_drc_report((reports / "5_route_drc.rpt").read_text(errors="replace"))
        if listed != drc:
            raise FlowError(f"the route log counts {drc} DRC errors, its report lists {listed}")
        timed = {corner: time_corner(corner, library[f"{corner.upper()}_LIB_FILES"], results, folder)
                 for corner in corners}
        figures = combine(timed, drc, antenna)
    except (FlowError, OSError) as failure:
        print(f"trim_flow: {failure}", file=sys.stderr)
        return 1

    for corner, values in timed.items():
        print(f"trim_flow: {corner} setup {values['setup_slack_ns']:.4f} ns, hold {values['hold_slack_ns']:.4f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"flow_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
