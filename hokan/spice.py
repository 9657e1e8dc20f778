"""ngspice runs of the command benches."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy

from hokan.measure import MeasureError, read_table, reversals

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILED = re.compile(r"(?m)^\s*(Error|error:|ERROR)|Timestep too small|aborted|interrupted due to error")
STALLED = re.compile(r"Timestep too small|Transient op failed|operating point could not be simulated")
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# RERUNS
# ngspice stops this macro with 'timestep too small' at points that move with any
# change of tolerance or time step, a few ns after a clock edge or while a regenerative
# node flips (14 of the 34 power-ups of one whole run stopped so). A stopped run is
# repeated with a slightly different Newton tolerance and node shunt, and the run prints
# how many repeats it took.
RERUNS = ["", ".option reltol=7e-4", ".option reltol=5e-4 cshunt=2e-14",
          ".option reltol=8.5e-4 cshunt=1.5e-14", ".option reltol=6e-4 cshunt=5e-15"]


def sar_model():
    """The built SAR copied in under a lowercase name, since ngspice lowercases paths, and
    a copy of sar_logic.spice that names it by a relative path."""
    shutil.copyfile(ROOT / "build/sar/sar.vvp", "sar_cosim.vvp")
    text = (ROOT / "cells/sar_logic.spice").read_text()
    if "$ROOT/build/sar/sar.vvp" not in text:
        raise MeasureError("sar_logic.spice no longer names $ROOT/build/sar/sar.vvp")
    path = Path("sar_logic.spice")
    path.write_text(text.replace("$ROOT/build/sar/sar.vvp", "./sar_cosim.vvp"))
    return path.resolve()


def with_options(deck, extra):
    """The deck with extra option lines before its .end, where they override the header."""
    if not extra:
        return deck
    lines = deck.rstrip().splitlines()
    if lines and lines[-1].strip().lower() == ".end":
        return "\n".join(lines[:-1] + [extra, ".end"]) + "\n"
    return deck.rstrip() + "\n" + extra + "\n"


# REVERSED DECISIONS
# With its inputs held, the calibration latch cannot change its decision until its
# clock rises again. ngspice at reltol 1e-3 now and then accepts a Newton solution on
# the far side of the regenerated latch, on a long time step or on the first step after
# a clock breakpoint: mismatch seeds 24 and 28 of the power-up lost a bit so. A run in
# which the latch reversed is repeated at reltol 1e-4 (doc/failures.md).
TIGHT = [".option reltol=1e-4", ".option reltol=1e-4 cshunt=2e-14",
         ".option reltol=1.5e-4 cshunt=1.5e-14", ".option reltol=8e-5 cshunt=5e-15"]
LATCH_TABLE = "latch.txt"
DECISION_NS = 100  # the latch decides within this time of its clock's rise


def run(deck, name, vddd=None, reruns=RERUNS):
    """Run deck as name.sp; return its log and the number of repeats it took. A run that the
    solver stops is repeated with the next of reruns. With vddd, the deck writes the latch
    clock and decision to latch.txt, and a run in which the latch reversed a decision is
    repeated at the tighter tolerances."""
    extras = list(reruns)
    for repeat in range(len(reruns)):
        path = Path(f"{name}.sp")
        path.write_text(with_options(deck, extras[repeat]))
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
        log = done.stdout + done.stderr
        Path(f"{name}.{repeat}.log" if repeat else f"{name}.log").write_text(log)
        if not done.returncode and not FAILED.search(log):
            found = latch_reversals(vddd) if vddd else []
            if not found:
                return log, repeat
            Path(f"{name}.{repeat}.reversals").write_text("".join(f"{t:.9g}\n" for t in found))
            extras = extras[:repeat + 1] + TIGHT
            continue
        if not STALLED.search(log):
            raise MeasureError(f"ngspice failed on {name}.sp (see {name}.log)")
    raise MeasureError(f"ngspice stopped {name}.sp, or its latch reversed, on every one of {len(reruns)} runs")


def latch_reversals(vddd):
    """Times at which the latch of the last run changed its decision outside its window."""
    times, (clock, decision) = read_table(LATCH_TABLE, 2)
    return reversals(times, clock, decision, vddd / 2, DECISION_NS * 1e-9)


def figures(log):
    """Every 'name = number' that a run printed, in order."""
    return [(name, float(value)) for name, value in FIGURE.findall(log)]


def value(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        raise MeasureError(f"{name} not printed")
    return float(match[1])


def environment():
    """Header, netlist and the lowest VDDD level of a signoff command run, and cd to its folder."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vddd = float(os.environ["SIGNOFF_VDDD"])
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    return header, netlist, vddd


def final_voltages(raw):
    """Node voltages at the last point of an ngspice binary raw file, device-internal nodes
    left out."""
    data = Path(raw).read_bytes()
    start = data.find(b"Binary:\n")
    if start < 0:
        raise MeasureError(f"{raw} is not a binary raw file")
    lines = data[:start].decode(errors="replace").splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
    first = lines.index("Variables:") + 1
    names = [lines[first + index].split("\t")[2] for index in range(count)]
    values = numpy.frombuffer(data[start + 8:start + 8 + 8 * count * points], dtype=numpy.float64)
    last = values.reshape(points, count)[-1]
    return {name[2:-1]: value for name, value in zip(names, last)
            if name.startswith("v(") and "#" not in name and not name.startswith("v(n.")}


def nodesets(nodes):
    """.nodeset lines for a map of node voltages."""
    return "".join(f".nodeset v({name})={level:.12g}\n" for name, level in nodes.items())
