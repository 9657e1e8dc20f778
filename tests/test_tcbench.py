import string
from pathlib import Path

import pytest

from hokan import tcbench
from hokan.measure import MeasureError

LEVEL = 1.2321  # VREF of the calibrated state at 27 C
ATTEMPTS = ["", ".option reltol=5e-6", ".option reltol=2e-6 vntol=5e-8"]


def common():
    """Every field that the sweep deck names, each filled with its own name."""
    fields = {field for _, field, _, _ in string.Formatter().parse(tcbench.SWEEP) if field}
    return {field: f"<{field}>" for field in fields - {"what", "control"}}


def vref(temp):
    # unequal slopes on either side of 27 C, so that a swapped or misjoined half shows
    return LEVEL + (20e-6 if temp > 27 else -30e-6) * (temp - 27)


def wrdata(path, temps, values):
    path.write_text("".join(f" {t:.6e}\t{v:.9e}\t\n" for t, v in zip(temps, values)))


class FakeNgspice:
    """Stands in for hokan.tcbench.run: each call writes the next of outcomes. An outcome
    is None (the deck's gate stopped the run, no table) or a pair of (temps, values) for
    the up and the down sweep."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.decks = []

    def __call__(self, deck, name, vddd=None, reruns=None):
        self.decks.append(deck)
        outcome = self.outcomes.pop(0)
        if outcome is not None:
            (up_t, up_v), (down_t, down_v) = outcome
            wrdata(Path(f"{name}_up.txt"), up_t, up_v)
            wrdata(Path(f"{name}_down.txt"), down_t, down_v)
        return "", 0


def halves(shift=0.0, up=None, down=None, skip=None):
    """Up 27 to 125 C and down 27 to -40 C, VREF moved by shift, without the point at skip."""
    up = list(range(27, 126)) if up is None else up
    down = list(range(27, -41, -1)) if down is None else down
    up = [t for t in up if t != skip]
    down = [t for t in down if t != skip]
    return (up, [vref(t) + shift for t in up]), (down, [vref(t) + shift for t in down])


@pytest.fixture
def fake(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)

    def install(*outcomes):
        ngspice = FakeNgspice(outcomes)
        monkeypatch.setattr(tcbench, "run", ngspice)
        return ngspice
    return install


# A GOOD PAIR

def test_good_pair_joins_into_every_degree(fake, tmp_path):
    ngspice = fake(halves())
    temps, vrefs = tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)
    assert temps == list(range(-40, 126))
    assert vrefs == pytest.approx([vref(t) for t in temps], abs=1e-9)
    # -40 C is 67 C below 27 C at -30 uV/C, 125 C is 98 C above at 20 uV/C
    assert vrefs[0] == pytest.approx(LEVEL + 2.01e-3, abs=1e-9)
    assert vrefs[-1] == pytest.approx(LEVEL + 1.96e-3, abs=1e-9)
    assert len(ngspice.decks) == 1
    rows = (tmp_path / "sweep.txt").read_text().splitlines()
    assert rows[0] == f"-40 {LEVEL + 2.01e-3:.7f}" and rows[67] == f"27 {LEVEL:.7f}" and len(rows) == 166


def test_deck_gates_on_the_state_within_1_mv(fake):
    ngspice = fake(halves())
    tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)
    assert f"if abs(start - {LEVEL:.7f}) < 0.001" in ngspice.decks[0]
    assert "<knob>" in ngspice.decks[0] and "<what>" not in ngspice.decks[0]


def test_state_at_another_corner_is_checked_at_its_own_temperature(fake):
    # at -40 C the deck does not gate, and the sweep must meet VREF at -40 C, not at 27 C
    ngspice = fake(halves(), halves())
    cold = vref(-40)
    temps, vrefs = tcbench.sweep(common(), "sweep", (-40, cold), attempts=ATTEMPTS)
    assert vrefs[0] == pytest.approx(cold, abs=1e-9)
    assert "if abs(start - 0.0000000) < 10" in ngspice.decks[0]
    with pytest.raises(MeasureError):
        tcbench.sweep(common(), "sweep", (-40, LEVEL), attempts=ATTEMPTS[:1])


# REPEATS

def test_missed_state_is_repeated_then_fails(fake):
    ngspice = fake(halves(shift=1.1e-3), halves(shift=-1.1e-3), halves(shift=1.1e-3))
    with pytest.raises(MeasureError):
        tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)
    assert len(ngspice.decks) == 3
    assert [deck.splitlines()[-2] for deck in ngspice.decks[1:]] == ATTEMPTS[1:]


def test_repeat_with_a_state_within_1_mv_is_taken(fake, tmp_path):
    # 1.1 mV off on the first attempt, no table on the second, 0.9 mV off on the third
    ngspice = fake(halves(shift=1.1e-3), None, halves(shift=0.9e-3))
    temps, vrefs = tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)
    assert len(ngspice.decks) == 3
    assert ngspice.decks[2].splitlines()[-2] == ATTEMPTS[2]
    assert vrefs[67] == pytest.approx(LEVEL + 0.9e-3, abs=1e-9)
    assert (tmp_path / "sweep.txt").read_text().splitlines()[67] == f"27 {LEVEL + 0.9e-3:.7f}"


def test_stale_tables_of_a_failed_attempt_are_not_reused(fake, tmp_path):
    # a good table left from an earlier run must not stand in for an attempt that wrote none
    ngspice = fake(None, None)
    (up_t, up_v), (down_t, down_v) = halves()
    wrdata(tmp_path / "sweep_up.txt", up_t, up_v)
    wrdata(tmp_path / "sweep_down.txt", down_t, down_v)
    with pytest.raises(MeasureError):
        tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS[:2])
    assert len(ngspice.decks) == 2 and not (tmp_path / "sweep.txt").exists()


def dip(pair, where, value):
    """The pair with VREF at value wherever where(temperature) holds."""
    def moved(temps, values):
        return temps, [value if where(t) else v for t, v in zip(temps, values)]
    return moved(*pair[0]), moved(*pair[1])


def test_zero_current_branch_is_repeated(fake):
    # the continuation drops to 0.4 V from 111 C on the first attempt
    ngspice = fake(dip(halves(), lambda t: t >= 111, 0.4), halves())
    temps, vrefs = tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)
    assert len(ngspice.decks) == 2
    assert vrefs == pytest.approx([vref(t) for t in temps], abs=1e-9)


def test_zero_current_branch_on_every_attempt_fails(fake, tmp_path):
    # one point just under 1.0 V is enough, with the state at 27 C met each time
    low = dip(halves(), lambda t: t == -40, 0.9999)
    ngspice = fake(low, low, low)
    with pytest.raises(MeasureError):
        tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)
    assert len(ngspice.decks) == 3 and not (tmp_path / "sweep.txt").exists()


def test_jump_to_another_branch_is_repeated_then_fails(fake, tmp_path):
    # a few degrees on a branch 20 mV off, above 1.0 V and with the state at 27 C met
    jump = dip(halves(), lambda t: -27 <= t <= -24, LEVEL - 0.02)
    ngspice = fake(jump, halves())
    temps, vrefs = tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)
    assert len(ngspice.decks) == 2
    assert vrefs == pytest.approx([vref(t) for t in temps], abs=1e-9)
    (tmp_path / "sweep.txt").unlink()
    ngspice = fake(jump, jump, jump)
    with pytest.raises(MeasureError):
        tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)
    assert len(ngspice.decks) == 3 and not (tmp_path / "sweep.txt").exists()


def test_steps_within_1_mv_stay_on_the_branch(fake):
    # 0.9 mV a degree from 100 C up is steep for a reference but one branch
    steep = halves()
    (up_t, up_v), down = steep
    up_v = [v + 0.9e-3 * max(0, t - 100) for t, v in zip(up_t, up_v)]
    ngspice = fake(((up_t, up_v), down))
    _, vrefs = tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)
    assert len(ngspice.decks) == 1 and vrefs[-1] == pytest.approx(vref(125) + 22.5e-3, abs=1e-9)


# GRID

@pytest.mark.parametrize("pair", [halves(skip=80), halves(skip=-10),
                                  halves(up=list(range(27, 125))), halves(down=list(range(27, -40, -1))),
                                  halves(up=[27 + 0.5 * k for k in range(197)])],
                         ids=["gap_up", "gap_down", "short_up", "short_down", "half_degree"])
def test_grid_with_a_gap_fails_at_once(fake, pair):
    ngspice = fake(pair, halves())
    with pytest.raises(MeasureError):
        tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)
    assert len(ngspice.decks) == 1


def test_swapped_halves_fail(fake):
    (up, down) = halves()
    fake((down, up))
    with pytest.raises(MeasureError):
        tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)


def test_garbled_table_fails(fake, monkeypatch):
    ngspice = fake(halves())

    def garbling(deck, name, vddd=None, reruns=None):
        ngspice(deck, name)
        path = Path(f"{name}_down.txt")
        lines = path.read_text().splitlines()
        lines[10] = lines[10].split()[0]
        path.write_text("\n".join(lines) + "\n")
        return "", 0
    monkeypatch.setattr(tcbench, "run", garbling)
    with pytest.raises(MeasureError):
        tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)


def test_missing_down_sweep_fails(fake, monkeypatch):
    ngspice = fake(halves())

    def up_only(deck, name, vddd=None, reruns=None):
        ngspice(deck, name)
        Path(f"{name}_down.txt").unlink()
        return "", 0
    monkeypatch.setattr(tcbench, "run", up_only)
    with pytest.raises((MeasureError, OSError)):
        tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)


def test_sweep_stopped_by_the_solver_is_tried_again_tighter(fake, monkeypatch):
    ngspice = fake(halves())
    tried = []

    def stops_once(deck, name, vddd=None, reruns=None):
        tried.append(deck)
        if len(tried) == 1:
            raise MeasureError("ngspice stopped sweep.sp on every one of 1 runs")
        return ngspice(deck, name)
    monkeypatch.setattr(tcbench, "run", stops_once)
    temps, vrefs = tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)
    assert len(tried) == 2 and temps == list(range(-40, 126))


def test_sweep_stopped_every_time_fails(fake, monkeypatch):
    def stops(deck, name, vddd=None, reruns=None):
        raise MeasureError("ngspice stopped sweep.sp on every one of 1 runs")
    monkeypatch.setattr(tcbench, "run", stops)
    with pytest.raises(MeasureError, match="stopped by the solver"):
        tcbench.sweep(common(), "sweep", (27, LEVEL), attempts=ATTEMPTS)
