"""Figures of the power-up bench: python3 -m hokan.powerup TABLE VDDD."""
import sys

from hokan.measure import MeasureError, _checked, crossing, glitch, overshoot, read_table, ready_time

COLUMNS = ["vddsrc", "vref", "done", "hold", "gate", "idd", "vce1", "vce2", "vce6",
           "code0", "code1", "code2", "code3", "code4", "code5"]
IDD_WINDOW = 6e-6  # averaged over the last 6 us, after calibration


def figures(times, columns, vddd):
    if len(columns) != len(COLUMNS):
        raise MeasureError(f"{len(columns)} columns, {len(COLUMNS)} expected")
    wave = {name: _checked(times, column)[1] for name, column in zip(COLUMNS, columns)}
    half = vddd / 2
    done_at = crossing(times, wave["done"], half)
    hold_at = crossing(times, wave["hold"], half)
    release_at = crossing(times, wave["hold"], half, rising=False, start=hold_at)
    gate_at_hold = _at(times, wave["gate"], hold_at)
    gate_before_release = _at(times, wave["gate"], release_at - 0.5e-6)
    end = times[-1]
    window = [(t, i) for t, i in zip(times, wave["idd"]) if t >= end - IDD_WINDOW]
    code = sum(1 << bit for bit in range(6) if wave[f"code{bit}"][-1] > half)
    return {
        "ready_us": ready_time(times, wave["vddsrc"], wave["vref"], wave["done"], done_level=half) * 1e6,
        "vref_v": wave["vref"][-1],
        "vref_mv": wave["vref"][-1] * 1e3,
        "vce_max_v": max(max(wave["vce1"]), max(wave["vce2"]), max(wave["vce6"])),
        "idd_ua": _average(window) * 1e6,
        "code": code,
        "glitch_mv": glitch(times, wave["vref"], done_at) * 1e3,
        "overshoot_mv": overshoot(times, wave["vref"], done_at) * 1e3,
        "cal_vdd_v": _at(times, wave["vddsrc"], hold_at),
        "gate_droop_mv": abs(gate_before_release - gate_at_hold) * 1e3,
    }


def _at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"no sample at {when}")


def _average(samples):
    if len(samples) < 2:
        raise MeasureError("too few samples to average")
    area = sum((t1 - t0) * (a + b) / 2 for (t0, a), (t1, b) in zip(samples, samples[1:]))
    return area / (samples[-1][0] - samples[0][0])


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m hokan.powerup TABLE VDDD", file=sys.stderr)
        return 2
    try:
        times, columns = read_table(argv[1], len(COLUMNS))
        result = figures(times, columns, float(argv[2]))
    except (OSError, MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
