"""A plain deck of benches/ run as a signoff command bench, so that a run that the solver
stops can be repeated (hokan.spice.RERUNS).

python3 -m hokan.bench DECK [--post powerup] [--latch] [--settle US] [--against DECK]
"""
import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from hokan import powerup, spice
from hokan.measure import MeasureError, read_table

INCLUDE = re.compile(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$')
FAILED_MEASURE = re.compile(r"(?im)^\s*(error: measure\s+\S+|\.?meas\w*\s+\w+\s+\S+.*failed!)")


def expanded(path):
    """The deck's text with every .include of a relative path replaced by the file itself."""
    def insert(match):
        name = match[1]
        if os.path.isabs(name):
            return match[0]
        return expanded(path.parent / name)
    return INCLUDE.sub(insert, path.read_text())


def deck_text(deck, header, netlist, sar):
    """Title, then the corner's header and netlist, the kit's cells and the SAR model ahead of
    the deck's own lines, so that their subcircuits win over the deck's copies. A deck's
    .param default for a name that the header sets is dropped, because ngspice keeps the
    last definition and the run's setting would be lost."""
    title = deck.read_text().split("\n", 1)[0]
    body = expanded(deck).split("\n", 1)[1]
    for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", Path(header).read_text()):
        body = re.sub(rf"(?im)^\.param\s+{name}\s*=\s*\S+\s*$", "", body)
    stdcells = os.path.expandvars(spice.STDCELLS)
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{stdcells}"',
             f'.include "{sar}"', body]
    return "\n".join(lines)


def settle_deck(text, microseconds):
    """The deck with VDD ramped from zero over 10 us and its control block replaced by a
    transient that saves every node, for a deck whose operating point does not converge
    from scratch."""
    text, supplies = re.subn(r"(?im)^(VVDD\s+\S+\s+\S+)\s.*$", r"\1 PWL(0 0 2u 0 12u {vdd})", text)
    control = re.search(r"(?ims)^\.control.*?^\.endc\s*$", text)
    if not control or supplies != 1:
        raise MeasureError("the deck needs one .control block and one VVDD source")
    settle = f".control\nsave all\ntran 100n {microseconds}u\nwrite settle.raw\n.endc"
    start, end = control.span()
    return text[:start] + settle + text[end:]


# THE RUN TO MATCH
# The power-up deck that the run must end on the same code as runs beside the run, as a
# second bench process in the folder against/, so that the slow ramp's wall time is not
# lengthened by it. It uses the same corner, sample and cells.
AGAINST_DIR = "against"


def start_against(deck):
    folder = Path(AGAINST_DIR).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, "-m", "hokan.bench", str(deck), "--post", "powerup", "--latch"]
    log = open(folder / "bench.log", "w")
    return subprocess.Popen(command, cwd=spice.ROOT, env=environment, stdout=log,
                            stderr=subprocess.STDOUT, start_new_session=True), log


def finish_against(side):
    """The final code and the repeats of the run beside, or the error that stopped it."""
    process, log = side
    process.wait()
    log.close()
    text = Path(log.name).read_text()
    if process.returncode:
        raise MeasureError(f"the power-up to match failed (see {AGAINST_DIR}/bench.log): {text[-300:]}")
    printed = dict(spice.figures(text))
    if "code" not in printed or "reruns" not in printed:
        raise MeasureError(f"the power-up to match printed no code (see {AGAINST_DIR}/bench.log)")
    return printed["code"], int(printed["reruns"])


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hokan.bench")
    parser.add_argument("deck")
    parser.add_argument("--post", choices=["powerup"])
    parser.add_argument("--latch", action="store_true",
                        help="the deck writes latch.txt; repeat a run whose latch reversed a decision")
    parser.add_argument("--settle", type=float, metavar="US",
                        help="start the operating point from a power-up of this length")
    parser.add_argument("--against", metavar="DECK",
                        help="a power-up deck run beside, whose final code the run must end on")
    args = parser.parse_args(argv[1:])
    deck = Path(args.deck).resolve()
    against = Path(args.against).resolve() if args.against else None
    header, netlist, vddd = spice.environment()
    sar = spice.sar_model()
    text = deck_text(deck, header, netlist, sar)
    repeats = 0
    reference = None
    side = start_against(against) if against else None
    try:
        if args.settle:
            _, repeats = spice.run(settle_deck(text, args.settle), "settle")
            Path("settle.inc").write_text(spice.nodesets(spice.final_voltages("settle.raw")))
            text = spice.with_options(text, f'.include "{Path("settle.inc").resolve()}"')
        log, more = spice.run(text, "run", vddd if args.latch else None)
    except BaseException:
        # whatever stops this run also ends the run beside it, ngspice included
        if side:
            os.killpg(side[0].pid, signal.SIGKILL)
        raise
    repeats += more
    if side:
        reference, more = finish_against(side)
        repeats += more
        print(f"code_against = {reference:.6g}")
    failed = FAILED_MEASURE.search(log)
    if failed:
        raise MeasureError(f"a measure failed: {failed[0].strip()}")
    for name, value in spice.figures(log):
        print(f"{name} = {value:.10g}")
    if args.post == "powerup":
        times, columns = read_table("powerup.txt", len(powerup.COLUMNS))
        result = powerup.figures(times, columns, vddd)
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
        if reference is not None:
            print(f"code_change = {abs(result['code'] - reference):.6g}")
    print(f"reruns = {repeats}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
