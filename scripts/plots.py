#!/usr/bin/env python3
"""Datasheet plots from the files that signoff runs leave.

python3 scripts/plots.py [powerup|temperature|spread|psrr|noise|all] [--runs DIR] [--doc OUT]

DIR holds the runs of a whole `signoff run` (DIR/hokan, DIR/crossings) or of
`signoff sim` (DIR/hokan.sim.BENCH); it defaults to build/signoff. The plots go to OUT,
doc by default.
"""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hokan.measure import read_table  # noqa: E402
from hokan.powerup import COLUMNS  # noqa: E402
from hokan.records import sample_values  # noqa: E402

DOC = [Path("doc")]  # set from --doc
CORNERS = ["tt", "ss_cold", "ff_hot"]
CROSSINGS = ["cross_cold", "cross_hot"]
SOURCE = "extracted core"


def run_file(runs, bench, corner, name):
    """The file that a bench's run at a corner left, from a sim run or a whole run. A run at
    the corner's own settings is taken first, then the only run at other settings."""
    config = "crossings" if corner in CROSSINGS else "hokan"
    for folder in (f"{config}.sim.{bench}", config, "."):
        path = runs / folder / "spec" / bench / corner / name
        if path.exists():
            return path
        others = list((runs / folder / "spec" / bench).glob(f"{corner}_*/{name}"))
        if len(others) == 1:
            return others[0]
    raise FileNotFoundError(f"no run of {bench} at {corner} under {runs} has left {name}")


def columns(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return [[float(row[i]) for row in rows] for i in range(len(rows[0]))]


def save(figure, name, title):
    figure.axes[0].set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC[0] / name, dpi=90)
    plt.close(figure)
    print(f"wrote {DOC[0] / name}")


def powerup(runs):
    times, values = read_table(run_file(runs, "powerup", "tt", "powerup.txt"), len(COLUMNS))
    wave = dict(zip(COLUMNS, values))
    micro = [t * 1e6 for t in times]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(micro, wave["vddsrc"], label="VDD source")
    top.plot(micro, wave["gate"], label="follower gate")
    top.plot(micro, wave["vref"], label="VREF")
    top.plot(micro, wave["done"], label="DONE")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    final = wave["vref"][-1]
    bottom.plot(micro, [(v - final) * 1e3 for v in wave["vref"]])
    bottom.set_ylim(-10, 10)
    bottom.set_ylabel("VREF - final (mV)")
    bottom.set_xlabel("time (us)")
    save(figure, "powerup_tt.png", f"Power-up with calibration, 10 us ramp, tt, {SOURCE}, powerup bench")


def temperature(runs):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS + CROSSINGS:
        temps, vref = columns(run_file(runs, "tc", corner, "sweep.txt"))[:2]
        axis.plot(temps, [v * 1e3 for v in vref], label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.legend(fontsize=7)
    axis.grid(True)
    save(figure, "vref_temperature.png", f"VREF over temperature, code held after calibration, {SOURCE}, tc bench")


def spread(runs):
    values, missing = sample_values(runs / "hokan", "cal", "vref_mv")
    if len(values) < 2 or missing:
        raise FileNotFoundError(f"the cal samples under {runs}/hokan give {len(values)} values, "
                                f"{len(missing)} without one")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    mean = sum(values.values()) / len(values)
    axis.hist([v - mean for v in values.values()], bins=12)
    axis.set_xlabel("VREF less the mean (mV)")
    axis.set_ylabel("samples")
    save(figure, "vref_spread.png", f"Calibrated VREF over {len(values)} mismatch samples at tt, {SOURCE}, cal bench")


def psrr(runs):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        frequency, rejection = columns(run_file(runs, "psrr", corner, "psrr.txt"))[:2]
        axis.semilogx(frequency, rejection, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both")
    save(figure, "psrr.png", f"Supply rejection, trim at 32, {SOURCE}, psrr bench")


def noise(runs):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    frequency, density = columns(run_file(runs, "noise", "tt", "noise.txt"))[:2]
    axis.loglog(frequency, [d * 1e6 for d in density])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VREF noise (uV/rtHz)")
    axis.grid(True, which="both")
    save(figure, "noise_tt.png", f"Output noise density at tt, trim at 32, {SOURCE}, noise bench")


PLOTS = {"powerup": powerup, "temperature": temperature, "spread": spread, "psrr": psrr, "noise": noise}

if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="scripts/plots.py")
    parser.add_argument("plot", nargs="?", default="all", choices=list(PLOTS) + ["all"])
    parser.add_argument("--runs", type=Path, default=Path("build/signoff"))
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    args = parser.parse_args()
    DOC[0] = args.doc
    DOC[0].mkdir(parents=True, exist_ok=True)
    for name, plot in PLOTS.items():
        if args.plot in (name, "all"):
            plot(args.runs)
