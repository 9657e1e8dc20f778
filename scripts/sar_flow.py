import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "sar_flow")
CONFIG = os.path.join(ROOT, "flow", "sar", "config.mk")
SDC = os.path.join(ROOT, "flow", "sar", "constraint.sdc")
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def make_command(threads, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    return ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", f"NUM_CORES={threads}", *targets]


def flow_variables(threads, names):
    command = make_command(threads, *(f"print-{name}" for name in names))
    result = subprocess.run(command, cwd=WORK, capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"make print failed: {result.stderr.strip()[-400:]}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.split()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"flow variables not set: {' '.join(missing)}")
    return found


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {os.path.relpath(path, ROOT)}")
    with open(path) as handle:
        return handle.read()


# DETAILED ROUTE
# The router's last count must agree with the violations in its own report.
def route_violations(log_dir, reports_dir):
    log = read(os.path.join(log_dir, "5_2_route.log"))
    if "Complete detail routing" not in log:
        raise FlowError("5_2_route.log: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("5_2_route.log: no violation count")
    listed = len(re.findall(r"^violation type:", read(os.path.join(reports_dir, "5_route_drc.rpt")), re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the log counts {counts[-1]}")
    return int(counts[-1])


# STATIC TIMING
# The flow times both corners in one session and reports only the worse, so each
# corner is timed again here with its own Liberty alone.
STA_SCRIPT = r"""foreach lib {{{libs}}} {{ read_liberty $lib }}
read_verilog {results}/6_final.v
link_design sar
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef

# Only a floating output, such as a dummy load of the clock tree, may lack parasitics.
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set loaded 0
foreach line [split $annotation "\n"] {{
  if {{![regexp {{^\s+(\S+)$}} $line -> name]}} continue
  set pin [get_pins -quiet $name]
  if {{$pin eq "" || [get_nets -quiet -of_objects $pin] ni {{"" NULL}}}} {{ incr loaded }}
}}
puts "unannotated loaded drivers $loaded"

report_checks -path_delay min_max -format full_clock_expanded -fields {{slew cap fanout}} -digits 4 > {report}
report_check_types -max_slew -max_capacitance -max_fanout -violators >> {report}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def corner_slack(corner, libs, results_dir, threads):
    folder = os.path.join(WORK, "sta")
    os.makedirs(folder, exist_ok=True)
    script = os.path.join(folder, f"{corner}.tcl")
    with open(script, "w") as handle:
        handle.write(STA_SCRIPT.format(libs=" ".join(libs), results=results_dir, sdc=SDC,
                                       report=os.path.join(folder, f"{corner}.rpt")))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", str(threads), "-exit", script],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{corner}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    # A name in the constraints that matches nothing is only a warning to sta.
    if result.returncode or re.search(r"\b(Error|Warning)\b", result.stdout + result.stderr):
        raise FlowError(f"sta at {corner} failed or warned, see build/sar_flow/sta/{corner}.log")

    unannotated = re.search(r"^unannotated loaded drivers (\d+)$", result.stdout, re.M)
    if not unannotated or int(unannotated.group(1)):
        raise FlowError(f"sta at {corner}: nets without parasitics")
    slack = {}
    for side in ("max", "min"):
        match = re.search(rf"^worst slack {side} (-?\d+\.\d+)$", result.stdout, re.M)
        if not match:
            raise FlowError(f"sta at {corner}: no worst {side} slack")
        slack[side] = float(match.group(1))
    return slack


def main():
    threads = int(os.environ.get("NUM_CORES") or 2)
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    names = ["LOG_DIR", "REPORTS_DIR", "RESULTS_DIR"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
    variables = flow_variables(threads, names)
    log_dir, reports_dir, results_dir = (variables[name][0] for name in names[:3])

    # SYNTHESIS TO DETAILED ROUTE, EXTRACTION
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(WORK, "flow.log"), "w") as log:
        run = subprocess.run(make_command(threads, os.path.join(log_dir, "6_report.log")),
                             cwd=WORK, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if run.returncode:
        raise FlowError(f"flow stopped with exit {run.returncode}, see build/sar_flow/flow.log")
    print(f"flow: {threads} threads, wall {wall:.0f} s, CPU {cpu:.0f} s", file=sys.stderr)

    figures = {"route_violations": route_violations(log_dir, reports_dir)}
    for corner in CORNERS:
        slack = corner_slack(corner, variables[f"{corner.upper()}_LIB_FILES"], results_dir, threads)
        print(f"{corner}: setup {slack['max']:.4f} ns, hold {slack['min']:.4f} ns", file=sys.stderr)
        figures[f"slack_{corner}_ns"] = min(slack.values()) + 0.0  # no negative zero

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        sys.exit(1)
