import math

import pytest

from hokan import betafit
from hokan.measure import (MeasureError, beta_fit, bow_ppm, box_tc_ppm, crossing, glitch, last_exit,
                           overshoot, read_table, ready_time, reversals)


# BOX TC

def test_box_tc_known_line():
    # 1.2 V with 1.98 mV across 165 C is 10 ppm/C
    temps = [-40, 0, 27, 85, 125]
    vref = [1.2 + 1.98e-3 * (t + 40) / 165 for t in temps]
    assert box_tc_ppm(temps, vref) == pytest.approx(10.0, rel=2e-3)


def test_box_tc_picks_extremes_in_either_order():
    temps = [-40, 27, 125]
    bowed = [1.2, 1.2 + 3.96e-3, 1.2]
    assert box_tc_ppm(temps, bowed) == pytest.approx(box_tc_ppm(temps[::-1], bowed[::-1]))
    assert box_tc_ppm(temps, bowed) == pytest.approx(20.0, rel=5e-3)


@pytest.mark.parametrize("temps, vref", [([], []), ([27], [1.2]), ([27, 27], [1.2, 1.3]),
                                         ([-40, 125], [1.2]), ([-40, 125], [1.2, float("nan")])])
def test_box_tc_refuses_garbage(temps, vref):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, vref)


# BOW

def test_bow_ignores_a_straight_line():
    temps = list(range(-40, 126))
    assert bow_ppm(temps, [1.2 + 50e-6 * t for t in temps]) == pytest.approx(0.0, abs=1e-9)


def test_bow_of_a_parabola():
    # 1.98 mV of parabola over 165 C, less its straight line, is the parabola itself
    temps = list(range(-40, 126))
    bowed = [1.2 - 1.98e-3 * ((t - 42.5) / 82.5) ** 2 for t in temps]
    tilted = [v + 100e-6 * t for v, t in zip(bowed, temps)]
    assert bow_ppm(temps, tilted) == pytest.approx(10.0, rel=2e-2)
    assert bow_ppm(temps[::-1], tilted[::-1]) == pytest.approx(bow_ppm(temps, tilted))
    assert box_tc_ppm(temps, tilted) > 2 * bow_ppm(temps, tilted)


def test_bow_refuses_garbage():
    with pytest.raises(MeasureError):
        bow_ppm([-40, 125], [1.2, 1.21])
    with pytest.raises(MeasureError):
        bow_ppm([27, 27, 27], [1.2, 1.2, 1.2])


# BETA FIT

def test_beta_fit_recovers_sign_and_size():
    temps = [-40, 0, 27, 75, 125]
    for deg in (-0.052, 0.030):
        beta = [90.0 * math.exp(-deg / (8.617333262e-5 * (t + 273.15))) for t in temps]
        beta_inf, fitted = beta_fit(temps, beta)
        assert fitted == pytest.approx(deg, rel=1e-6)
        assert beta_inf == pytest.approx(90.0, rel=1e-6)


def test_beta_fit_refuses_garbage():
    with pytest.raises(MeasureError):
        beta_fit([-40, 27, 125], [100, -1, 50])
    with pytest.raises(MeasureError):
        beta_fit([27, 27, 27], [100, 100, 100])
    with pytest.raises(MeasureError):
        beta_fit([27, 28], [100, 100])


def _beta_table(path, deg=-0.052, rows=None):
    # beta = 90 exp(-dEG/kT) from a collector current that rises 2 nA/C from 0.33 uA at 27 C
    temps = range(-40, 126)
    collector = [0.33e-6 + 2e-9 * (t - 27) for t in temps]
    base = [ic / (90.0 * math.exp(-deg / (8.617333262e-5 * (t + 273.15)))) for t, ic in zip(temps, collector)]
    lines = [f"{t:.6e} {ic:.12e} {t:.6e} {ib:.12e}" for t, ic, ib in zip(temps, collector, base)]
    path.write_text("\n".join(rows(lines) if rows else lines) + "\n")
    return path


def test_betafit_prints_ic_over_ib(tmp_path, capsys):
    # ib over ic would give 1/90 and +52 meV, and a beta twice as large 180
    assert betafit.main(["betafit", str(_beta_table(tmp_path / "beta.txt"))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["beta_inf"]) == pytest.approx(90.0, abs=0.005)
    assert float(printed["deg_mev"]) == pytest.approx(-52.0, abs=0.005)
    assert printed["deg_sign"] == "-1"
    # 90 exp(0.052 / 0.025865) at 27 C
    assert float(printed["beta_27c"]) == pytest.approx(90.0 * math.exp(0.052 / (8.617333262e-5 * 300.15)), abs=0.05)
    assert float(printed["beta_m40c"]) > float(printed["beta_27c"]) > float(printed["beta_125c"])


@pytest.mark.parametrize("rows", [lambda lines: [],
                                  lambda lines: lines[:50] + [lines[50].rsplit(" ", 1)[0]] + lines[51:],
                                  lambda lines: [line.rsplit(" ", 2)[0] for line in lines],
                                  lambda lines: lines[:50] + [lines[50].rsplit(" ", 1)[0] + " 0"] + lines[51:],
                                  lambda lines: lines[:50] + [lines[50].rsplit(" ", 1)[0] + " nan"] + lines[51:],
                                  lambda lines: lines[:50] + [lines[50].rsplit(" ", 1)[0] + " -1e-9"] + lines[51:]],
                         ids=["empty", "field", "column", "zero", "nan", "negative"])
def test_betafit_refuses_garbled_table(tmp_path, capsys, rows):
    assert betafit.main(["betafit", str(_beta_table(tmp_path / "beta.txt", rows=rows))]) == 1
    assert capsys.readouterr().out == ""


# READY TIME AND GLITCH

def _powerup(done_at, settle_at):
    times = [i * 1e-7 for i in range(1001)]
    supply = [min(3.3, 3.3 * t / 10e-6) for t in times]
    done = [1.2 if t >= done_at else 0.0 for t in times]
    vref = [1.2 + (5e-3 if t < settle_at else 0.0) for t in times]
    return times, supply, vref, done


def test_ready_from_supply_crossing_to_later_event():
    # the supply crosses 3.0 V at 9.09 us
    times, supply, vref, done = _powerup(done_at=60e-6, settle_at=80e-6)
    assert ready_time(times, supply, vref, done) == pytest.approx(80e-6 - 3.0 / 3.3 * 10e-6, abs=2e-7)
    times, supply, vref, done = _powerup(done_at=80e-6, settle_at=60e-6)
    assert ready_time(times, supply, vref, done) == pytest.approx(80e-6 - 3.0 / 3.3 * 10e-6, abs=2e-7)


def test_ready_fails_without_done_or_settling():
    times, supply, vref, done = _powerup(done_at=1.0, settle_at=20e-6)
    with pytest.raises(MeasureError):
        ready_time(times, supply, vref, done)
    times, supply, vref, done = _powerup(done_at=20e-6, settle_at=1.0)
    with pytest.raises(MeasureError):
        ready_time(times, supply, vref, done, final=1.2)


def test_crossing_edge_direction():
    times = [0, 1, 2, 3]
    values = [0, 1, 0, 1]
    assert crossing(times, values, 0.5) == pytest.approx(0.5)
    assert crossing(times, values, 0.5, rising=False) == pytest.approx(1.5)
    assert last_exit(times, [1, 0, 1, 1], 1, 0.1) == 2


def test_glitch_signs():
    times = [0, 1, 2, 3, 4]
    assert glitch(times, [1.2, 1.25, 1.18, 1.2, 1.2], start=1) == pytest.approx(0.05)
    assert glitch(times, [1.2, 1.18, 1.25, 1.2, 1.2], start=1) == pytest.approx(0.05)
    assert glitch(times, [1.2, 1.25, 1.18, 1.2, 1.2], start=2) == pytest.approx(0.02)


def test_overshoot_before_the_end_only():
    times = [0, 1, 2, 3, 4]
    assert overshoot(times, [0.0, 1.25, 1.18, 1.3, 1.2], end=2) == pytest.approx(0.05)
    assert overshoot(times, [0.0, 1.18, 1.25, 1.3, 1.2], end=2) == pytest.approx(0.05)
    assert overshoot(times, [0.0, 1.1, 1.15, 1.2, 1.2], end=2) == pytest.approx(-0.05)
    with pytest.raises(MeasureError):
        overshoot(times, [0.0, 1.1, 1.15, 1.2, 1.2], end=-1)
    with pytest.raises(MeasureError):
        overshoot(times, [0.0, 1.1], end=2)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1 10 1 20\n 2 11 2 21\n")
    x, (a, b) = read_table(good, 2)
    assert x == [1, 2] and a == [10, 11] and b == [20, 21]
    bad = tmp_path / "bad.txt"
    bad.write_text(" 1 10 1\n")
    with pytest.raises(MeasureError):
        read_table(bad, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        read_table(empty, 2)
    with pytest.raises(OSError):
        read_table(tmp_path / "missing.txt", 2)


# CALIBRATION LATCH

def _latch(points):
    times = [t * 1e-9 for t, _, _ in points]
    return times, [c for _, c, _ in points], [d for _, _, d in points]


def test_a_decision_inside_the_window_is_no_reversal():
    # clock rises at 10 ns, the decision follows at 20 ns and holds
    times, clock, decision = _latch([(0, 0, 0), (10, 1.2, 0), (20, 1.2, 1.2), (400, 1.2, 1.2),
                                     (600, 0, 1.2), (1000, 0, 1.2)])
    assert reversals(times, clock, decision, 0.6, 100e-9) == []


def test_a_late_change_in_either_direction_is_a_reversal():
    # rising and falling reversals, one while the clock is high and one after it fell
    times, clock, decision = _latch([(0, 0, 0), (10, 1.2, 0), (20, 1.2, 1.2), (300, 1.2, 0),
                                     (600, 0, 0), (900, 0, 1.2)])
    assert reversals(times, clock, decision, 0.6, 100e-9) == pytest.approx([300e-9, 900e-9])


def test_changes_before_the_first_clock_are_not_counted():
    times, clock, decision = _latch([(0, 0, 0), (5, 0, 1.2), (8, 0, 0), (10, 1.2, 0), (50, 1.2, 1.2)])
    assert reversals(times, clock, decision, 0.6, 100e-9) == []


def test_reversals_refuse_garbage():
    with pytest.raises(MeasureError):
        reversals([0, 1e-9], [0, 1.2], [0], 0.6, 100e-9)
    with pytest.raises(MeasureError):
        reversals([0, 1e-9], [0, 1.2], [0, 0], 0.6, 0)
