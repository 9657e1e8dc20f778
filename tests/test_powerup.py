import itertools

import pytest

from hokan import powerup
from hokan.measure import MeasureError

VDDD = 1.2
STEPS = 1000  # 0.1 us apart, 0 to 100 us
CODE = 37     # 100101, 41 read backwards
VCE_PEAKS = (1.01, 1.135, 0.9)


# SYNTHETIC POWER-UP
# Events on the 0.1 us grid, with every edge between two samples so that its crossing
# falls half-way: HOLD rises at 20.05 us and falls at 60.05 us, DONE rises at 62.05 us.

def _supply(k):
    # 0.3 V/us to 3.0 V at 10 us, then 5 mV/us to 3.3 V at 70 us
    if k <= 100:
        return 0.03 * k
    return min(3.3, 3.0 + 0.0005 * (k - 100))


def _vref(k):
    if k < 605:
        return 1.2421 * min(1.0, k / 150)
    if k <= 620:
        return 1.2821  # 50 mV above the final level, after HOLD falls and before DONE
    return 1.2281 if k == 640 else 1.2321


def _gate(k):
    # 0.1 mV/us droop while HOLD is high
    return 2.0 - 1e-5 * min(max(k - 200, 0), 400)


def _idd(k):
    levels = {960: 60e-6, 970: 55e-6}  # mid-step samples, so each step acts at 96 and 97 us
    if k in levels:
        return levels[k]
    if k < 880:
        return 200e-6
    if k < 935:
        return 90e-6
    if k < 960:
        return 45e-6
    return 75e-6 if k < 970 else 35e-6


def _vce(k, peak, final):
    if k <= 100:
        return peak * k / 100
    return peak + (final - peak) * min(k - 100, 50) / 50


def _bits(k, code):
    # the SAR holds 26 (011010) until HOLD falls, then the final code
    word = code if k > 600 else 26
    return [VDDD * (word >> bit & 1) for bit in range(6)]


def wave(code=CODE, peaks=VCE_PEAKS):
    """Times and the columns in the order that powerup.inc writes them (vddsrc, vref, done,
    hold, gate, idd, vce1, vce2, vce6, code0 to code5). The largest VCE peak settles
    lowest, so the last sample never gives the largest."""
    finals = {peak: final for peak, final in zip(sorted(peaks), (0.88, 0.85, 0.8))}
    times, rows = [], []
    for k in range(STEPS + 1):
        times.append(k * 1e-7)
        hold = VDDD if 201 <= k <= 600 else 0.0
        done = VDDD if k >= 621 else 0.0
        vces = [_vce(k, peak, finals[peak]) for peak in peaks]
        rows.append([_supply(k), _vref(k), done, hold, _gate(k), _idd(k), *vces, *_bits(k, code)])
    return times, [list(column) for column in zip(*rows)]


def _lines(times, columns):
    return [" ".join(f"{t:.9e} {column[index]:.9e}" for column in columns) for index, t in enumerate(times)]


def write_table(path, times, columns):
    path.write_text("\n".join(_lines(times, columns)) + "\n")
    return path


# KNOWN ANSWERS

def test_ready_glitch_and_overshoot():
    # ready: VDD at 3.0 V at 10 us, VREF's last miss of its 1 mV band at 64.0 us, so 64.1 - 10 us
    result = powerup.figures(*wave(), VDDD)
    assert result["ready_us"] == pytest.approx(54.1, abs=1e-6)
    assert result["vref_v"] == pytest.approx(1.2321, abs=1e-9)
    assert result["vref_mv"] == pytest.approx(1232.1, abs=1e-6)
    assert result["glitch_mv"] == pytest.approx(4.0, abs=1e-6)
    assert result["overshoot_mv"] == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("code", [1, 32, 26, CODE])
def test_code_bit_order(code):
    # code0 is the LSB: 1, 32, 26 and 37 read MSB first would be 32, 1, 22 and 41
    assert powerup.figures(*wave(code=code), VDDD)["code"] == code


def test_supply_current_over_the_last_6_us_only():
    # 45 uA for 2 us, 75 for 1 us and 35 for 3 us make 270 uA.us over 6 us: 45 uA. The last
    # 3 us alone give 35 uA, the last 12 us about 65 uA and the last sample 35 uA. The sample
    # on the window's edge reads 45 uA, so rounding of its time cannot move the answer.
    assert powerup.figures(*wave(), VDDD)["idd_ua"] == pytest.approx(45.0, abs=1e-6)


@pytest.mark.parametrize("peaks", list(itertools.permutations(VCE_PEAKS)))
def test_largest_vce_of_the_three(peaks):
    assert powerup.figures(*wave(peaks=peaks), VDDD)["vce_max_v"] == pytest.approx(1.135, abs=1e-9)


def test_calibration_supply_at_hold_rise():
    # HOLD rises at 20.05 us: 3.0 + 5 mV/us * 10.05 us. At its fall VDD is 3.25025 V and at
    # DONE 3.26025 V.
    assert powerup.figures(*wave(), VDDD)["cal_vdd_v"] == pytest.approx(3.05025, abs=1e-9)


def test_gate_droop_from_hold_rise_to_before_release():
    # from 20.05 us to 59.55 us at 0.1 mV/us is 3.95 mV; to the release itself it would be 3.995
    assert powerup.figures(*wave(), VDDD)["gate_droop_mv"] == pytest.approx(3.95, abs=1e-6)


# TABLE AND COMMAND

def test_main_prints_the_figures(tmp_path, capsys):
    table = write_table(tmp_path / "powerup.txt", *wave())
    assert powerup.main(["powerup", str(table), str(VDDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["code"]) == CODE
    assert float(printed["idd_ua"]) == pytest.approx(45.0, abs=1e-4)
    assert float(printed["vce_max_v"]) == pytest.approx(1.135, abs=1e-5)
    assert float(printed["cal_vdd_v"]) == pytest.approx(3.05025, abs=1e-5)


def _garbled(kind, times, columns):
    lines = _lines(times, columns)
    if kind == "field":
        lines[500] = lines[500].rsplit(" ", 1)[0]
    elif kind == "word":
        lines[500] = lines[500].replace(lines[500].split()[3], "1.2x", 1)
    elif kind == "column":
        lines = [line.rsplit(" ", 2)[0] for line in lines]
    elif kind == "empty":
        lines = []
    elif kind == "before_release":
        lines = lines[:550]
    elif kind == "before_done":
        lines = lines[:615]
    elif kind == "one_row":
        lines = lines[:1]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", ["field", "word", "column", "empty", "before_release", "before_done",
                                  "one_row"])
def test_garbled_or_short_table_fails(tmp_path, capsys, kind):
    table = tmp_path / "powerup.txt"
    table.write_text(_garbled(kind, *wave()))
    assert powerup.main(["powerup", str(table), str(VDDD)]) == 1
    out = capsys.readouterr()
    assert out.out == "" and out.err.startswith("error:")


def test_missing_table_or_argument_fails(tmp_path, capsys):
    assert powerup.main(["powerup", str(tmp_path / "powerup.txt"), str(VDDD)]) == 1
    assert powerup.main(["powerup", str(tmp_path / "powerup.txt")]) == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("column, index", [("vce6", 980), ("vce2", 100), ("idd", 980), ("gate", 200),
                                           ("code2", STEPS)])
def test_a_value_that_is_not_a_number_fails(tmp_path, capsys, column, index):
    # read_table takes nan as a float, so it reaches figures unchanged
    times, columns = wave()
    columns[powerup.COLUMNS.index(column)][index] = float("nan")
    table = write_table(tmp_path / "powerup.txt", times, columns)
    assert powerup.main(["powerup", str(table), str(VDDD)]) == 1
    assert capsys.readouterr().out == ""
