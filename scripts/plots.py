#!/usr/bin/env python3
"""Datasheet plots from the latest signoff sim runs at the typical corner."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hokan.measure import read_table  # noqa: E402
from hokan.powerup import COLUMNS  # noqa: E402

RUNS = Path("build/signoff")
DOC = Path("doc")


def latest(bench, name):
    """The bench's file from a signoff sim run, else from the last whole signoff run."""
    for folder in (f"hokan.sim.{bench}", "hokan"):
        path = RUNS / folder / "spec" / bench / "tt" / name
        if path.exists():
            return path
    raise FileNotFoundError(f"no run of {bench} at tt has left {name}")


def powerup():
    table = latest("powerup", "powerup.txt")
    times, columns = read_table(table, len(COLUMNS))
    wave = dict(zip(COLUMNS, columns))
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
    top.set_title("Power-up at tt, extracted core, powerup bench of signoff/hokan.toml", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "powerup_tt.png", dpi=90)


def temperature():
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for name, label in (("sweep.txt", "with Q6"), ("sweep_no_q6.txt", "Q6's base on its emitter")):
        rows = [line.split() for line in latest("tc", name).read_text().splitlines() if line.strip()]
        axis.plot([float(r[0]) for r in rows], [float(r[1]) * 1e3 for r in rows], label=label)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("VREF over temperature at tt, code held, extracted core, tc bench of signoff/hokan.toml",
                   fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(DOC / "vref_temperature_tt.png", dpi=90)


if __name__ == "__main__":
    wanted = sys.argv[1] if len(sys.argv) > 1 else "all"
    DOC.mkdir(exist_ok=True)
    if wanted in ("powerup", "all"):
        powerup()
    if wanted in ("temperature", "all"):
        temperature()
