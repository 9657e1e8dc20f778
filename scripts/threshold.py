"""Decision threshold at the code 32/33 boundary: python3 scripts/threshold.py CORNER ...

The trim DAC's rounding unit sets the tried code half a step low, so the SAR should move
from 32 to 33 where the closed-loop offset at code 33 is minus half a step."""
import csv
import os
import re
import subprocess
import sys

CONFIG = "signoff/hokan.toml"
BENCH = "cal_known"
OUT = "build/threshold"
PROBES_MV = [0.3, 0.35, 0.25]  # the first whose run gives figures places the sweep
TARGETS_MV = [-0.075, -0.05, -0.025, 0.025, 0.05, 0.075]  # offset at code 33 from the ideal threshold
LIMIT_MV = 0.05


def simulate(corner, known_mv):
    folder = os.path.join(OUT, f"{corner}_{known_mv:+.4f}")
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0",
               "-j", "1", "--at", f"vk_mv={known_mv:.4f}", "--out", folder]
    result = subprocess.run(command, capture_output=True, text=True)
    line = next((l for l in result.stdout.splitlines() if l.startswith(f"{BENCH} {corner}")), "")
    figures = dict((name, float(value)) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line.split(":", 1)[-1]))
    if "code" not in figures or "offset33_mv" not in figures:
        return {"known_mv": known_mv, "error": line or result.stdout.strip()[-200:]}
    figures["known_mv"] = known_mv
    return figures


def sweep(corner):
    tried = []
    for known_mv in PROBES_MV:
        probe = simulate(corner, known_mv)
        if "error" not in probe:
            break
        tried.append(probe)
    else:
        return tried, None, None
    shift = probe["offset33_mv"] - probe["known_mv"]
    ideal = -probe["step_mv"] / 2
    rows = tried + [probe] + [simulate(corner, round(ideal + target - shift, 4)) for target in TARGETS_MV]
    rows = sorted(rows, key=lambda row: row["known_mv"])
    return rows, threshold(rows), ideal


def threshold(rows):
    good = [row for row in rows if "error" not in row]
    low = [row["offset33_mv"] for row in good if row["code"] <= 32]
    high = [row["offset33_mv"] for row in good if row["code"] >= 33]
    if not low or not high or max(low) > min(high):
        return None
    return max(low), min(high)


def main(corners):
    os.makedirs(OUT, exist_ok=True)
    status = 0
    for corner in corners:
        rows, bounds, ideal = sweep(corner)
        with open(os.path.join(OUT, f"{corner}.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["known_mv", "offset33_mv", "step_mv", "code", "error"])
            for row in rows:
                writer.writerow([row["known_mv"], row.get("offset33_mv", ""), row.get("step_mv", ""),
                                 row.get("code", ""), row.get("error", "")])
        for row in rows:
            if "error" in row:
                print(f"{corner} known {row['known_mv']:+.4f} mV: no result: {row['error']}")
            else:
                print(f"{corner} known {row['known_mv']:+.4f} mV: offset at 33 {row['offset33_mv']:+.4f} mV, code {row['code']:.0f}")
        if bounds is None:
            print(f"{corner}: no single code change in the sweep")
            status = 1
        else:
            middle = (bounds[0] + bounds[1]) / 2
            print(f"{corner}: code changes between {bounds[0]:+.4f} and {bounds[1]:+.4f} mV, "
                  f"threshold {middle - ideal:+.4f} mV from minus half a step ({ideal:+.4f} mV)")
            if abs(middle - ideal) > LIMIT_MV:
                status = 1
    return status


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1:]))
