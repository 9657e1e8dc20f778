import json
import math
import random

import pytest

from hokan import model, modelbench
from hokan.measure import BOLTZMANN_EV, MeasureError

TEMPS = list(range(-40, 126))
JUNCTION = model.Junction(vg0=1.04, v0=0.61, eta=2.24, i0=0.235e-6, n0=1.023, n1=171e-6)


def vt(temp_c):
    return BOLTZMANN_EV * (temp_c + 273.15)


def macro(**changes):
    resistors = {
        "rc1": model.Resistor(168.9e3, 140e-6, 0.39e-6), "rc2": model.Resistor(21.11e3, 140e-6, 0.39e-6),
        "r1": model.Resistor(65.0e3, 112e-6, 0.38e-6), "r2": model.Resistor(1354.6, 112e-6, 0.38e-6),
        "r3": model.Resistor(31.15e3, 112e-6, 0.38e-6), "r0": model.Resistor(84.9, 78e-6, 0.37e-6),
        "rt": model.Resistor(18.47e3, 140e-6, 0.39e-6), "rb": model.Resistor(100.3e3, 140e-6, 0.39e-6),
    }
    fields = dict(junction=JUNCTION, beta_q1=model.Beta(166, -0.016), beta_q2=model.Beta(102, -0.046),
                  beta_q6=model.Beta(87, -0.058), leakage=model.Leakage(11.7e-12, 81e-12, 1.18),
                  resistors=resistors, offset_mv=-0.027, step_mv=0.35, trim=32)
    fields.update(changes)
    return model.Macro(**fields)


# JUNCTION

def test_vbe_at_reference_is_scaled_v0():
    assert JUNCTION.vbe(27.0, JUNCTION.i0) == pytest.approx(1.023 * 0.61, abs=1e-12)


def test_vbe_falls_with_temperature_and_rises_with_current():
    assert JUNCTION.vbe(125.0, JUNCTION.i0) < JUNCTION.vbe(-40.0, JUNCTION.i0)
    doubled = JUNCTION.vbe(27.0, 2 * JUNCTION.i0) - JUNCTION.vbe(27.0, JUNCTION.i0)
    assert doubled == pytest.approx(1.023 * vt(27.0) * math.log(2), rel=1e-9)


def test_delta_vbe_is_n_vt_ln_ratio():
    assert JUNCTION.delta_vbe(125.0, 32) == pytest.approx(JUNCTION.ideality(125.0) * vt(125.0) * math.log(32))
    assert JUNCTION.ideality(125.0) == pytest.approx(1.023 + 98 * 171e-6)


def test_collector_inverts_vbe():
    for temp in (-40.0, 27.0, 125.0):
        assert JUNCTION.collector(temp, JUNCTION.vbe(temp, 3e-6)) == pytest.approx(3e-6, rel=1e-9)


def test_vbe_refuses_no_current():
    with pytest.raises(MeasureError):
        JUNCTION.vbe(27.0, 0.0)


# FITS

def test_junction_fit_recovers_parameters():
    currents = [0.235e-6 * (1 + 1e-3 * t) for t in TEMPS]
    vbe = [JUNCTION.vbe(t, i) for t, i in zip(TEMPS, currents)]
    fitted, misfit = model.fit_junction(TEMPS, vbe, currents, JUNCTION.n0, JUNCTION.n1)
    assert fitted.vg0 == pytest.approx(1.04, abs=1e-6)
    assert fitted.eta == pytest.approx(2.24, abs=1e-4)
    assert fitted.vbe(80.0, 1e-6) == pytest.approx(JUNCTION.vbe(80.0, 1e-6), abs=1e-7)
    assert misfit < 1e-9


def test_ideality_fit_recovers_slope_sign():
    high = [1e-6] * len(TEMPS)
    low = [1e-6 / 32] * len(TEMPS)
    vbe_high = [JUNCTION.vbe(t, 1e-6) for t in TEMPS]
    vbe_low = [JUNCTION.vbe(t, 1e-6 / 32) for t in TEMPS]
    n0, n1, misfit = model.fit_ideality(TEMPS, vbe_high, vbe_low, high, low)
    assert n0 == pytest.approx(1.023, abs=1e-9)
    assert n1 == pytest.approx(171e-6, rel=1e-6)
    assert misfit < 1e-12


def test_junction_fit_needs_27c():
    temps = [t for t in TEMPS if t != 27]
    with pytest.raises(MeasureError):
        model.fit_junction(temps, [0.6] * len(temps), [1e-6] * len(temps), 1.0, 0.0)


def test_beta_falls_with_heat_for_negative_deg():
    beta = model.Beta(100.0, -0.05)
    assert beta(27.0) == pytest.approx(100.0 * math.exp(0.05 / vt(27.0)))
    assert beta(125.0) < beta(-40.0)


def test_leakage_fit_recovers_floor_and_activation():
    truth = model.Leakage(1.2e-11, 8e-11, 1.18)
    fitted = model.fit_leakage(TEMPS, [truth(t) for t in TEMPS])
    assert fitted.ea_ev == pytest.approx(1.18, rel=2e-2)
    assert fitted.at_125c == pytest.approx(8e-11, rel=2e-2)
    assert fitted.floor == pytest.approx(1.2e-11, rel=2e-2)


def test_leakage_fit_needs_a_hot_rise():
    with pytest.raises(MeasureError):
        model.fit_leakage(TEMPS, [1e-11] * len(TEMPS))


def test_resistor_fit_recovers_coefficients():
    truth = model.Resistor(65e3, 112e-6, 0.38e-6)
    temps = list(range(-40, 126, 5))
    fitted, misfit = model.fit_resistor(temps, [truth(t) for t in temps])
    assert fitted.r27 == pytest.approx(65e3, rel=1e-9)
    assert fitted.tc1 == pytest.approx(112e-6, rel=1e-6)
    assert fitted.tc2 == pytest.approx(0.38e-6, rel=1e-5)
    assert misfit < 1e-9


def test_fits_refuse_bad_numbers():
    with pytest.raises(MeasureError):
        model.fit_resistor([0, 10, 20, 30], [1.0, float("nan"), 1.0, 1.0])
    with pytest.raises(MeasureError):
        model.fit_resistor([0, 10, 20, 30], [1.0, -1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        model.fit_resistor([0, 10, 20], [1.0, 1.1, 1.2])


# CURVATURE TERM

def test_q6_base_current_known_answer():
    assert model.q6_base_current(20e-6, 0.3, 400.0, 100.0, 30e3) == pytest.approx(
        10e-6 / (1 + 401 * 100 / 30e3), rel=1e-12)


def test_q6_is_off_cold_and_on_hot():
    cold, hot = model.vref_terms(macro(), -40.0), model.vref_terms(macro(), 125.0)
    assert cold["q6_term"] < 1e-6
    assert 1e-3 < hot["q6_term"] < 20e-3


def test_q6_solution_balances_array_and_string():
    plant = macro()
    current = 14e-6
    vbe6, ib6 = model.q6_solution(plant, 125.0, current)
    array = model.Q6_UNITS * plant.junction.collector(125.0, vbe6) / plant.beta_q6(125.0)
    assert ib6 == pytest.approx(array, rel=1e-6)


def test_larger_r0_shrinks_the_q6_term():
    wide = macro()
    narrow = macro()
    narrow.resistors = dict(wide.resistors, r0=model.Resistor(2 * 84.9, 78e-6, 0.37e-6))
    assert model.vref_terms(narrow, 125.0)["q6_term"] < model.vref_terms(wide, 125.0)["q6_term"]


# CORE

def test_ptat_loop_holds_dvbe_and_balance():
    plant = macro()
    for temp in (-40.0, 27.0, 125.0):
        terms = model.vref_terms(plant, temp)
        ic1, ic2 = terms["ic1"], terms["ic2"]
        dvbe = plant.junction.delta_vbe(temp, 4 * ic2 / ic1)
        assert ic1 * (1 + 1 / plant.beta_q1(temp)) * plant.r("r1", temp) == pytest.approx(dvbe, rel=1e-9)
        leak = plant.leakage(temp)
        drops = plant.r("rc1", temp) * (ic1 + 192 * leak) - plant.r("rc2", temp) * (ic2 + 48 * leak)
        assert drops == pytest.approx(terms["difference"], abs=1e-12)


def test_vref_is_divider_times_vb_plus_base_term():
    plant = macro()
    terms = model.vref_terms(plant, 27.0)
    assert terms["vref"] == pytest.approx(terms["vb"] * plant.divider_gain(27.0) + terms["base_term"], rel=1e-12)
    assert 1.1 < terms["vref"] < 1.3
    assert terms["vb"] == pytest.approx(terms["vbe2"] + terms["string"] - terms["q6_term"] / plant.divider_gain(27.0))


def test_higher_code_lowers_vref():
    plant = macro()
    assert model.vref(plant, 27.0, 33) < model.vref(plant, 27.0, 31)
    assert model.offset_gain(plant) < 0


def test_held_difference_and_trim():
    plant = macro(offset_mv=0.1, step_mv=0.35)
    assert model.held_difference(plant, 34) == pytest.approx(1e-3 * (0.1 + 0.7))
    assert model.trimmed_code(plant, 1.0) == 29
    assert model.trimmed_code(plant, -1.0) == 35
    assert model.residual_offset_mv(plant, 1.0) == pytest.approx(1.0 - 3 * 0.35)
    assert model.trimmed_code(plant, 100.0) == 0
    assert model.trimmed_code(plant, -100.0) == 63


# NOISE AND SPREAD

def test_flat_noise_integrates_to_root_bandwidth():
    freqs = [0.1 * 10 ** (k / 20) for k in range(41)]
    assert model.output_noise_rms(freqs, [1e-6] * 41, 0.1, 10.0) == pytest.approx(1e-6 * math.sqrt(9.9), rel=1e-9)


def test_noise_needs_points_in_band():
    with pytest.raises(MeasureError):
        model.output_noise_rms([100.0, 1000.0], [1e-6, 1e-6], 0.1, 10.0)


def test_spread_draws_repeat_and_match_their_sigma():
    first = model.spread_draws([3.0, 4.0], 0.0, 20000, seed=1)
    assert first == model.spread_draws([3.0, 4.0], 0.0, 20000, seed=1)
    mean = sum(first) / len(first)
    sigma = math.sqrt(sum((d - mean) ** 2 for d in first) / (len(first) - 1))
    assert sigma == pytest.approx(5.0, rel=0.03)


# BENCH

def test_largest_error_either_order():
    temps = [-40, 27, 125]
    assert modelbench.largest_error(temps, [1.0, 1.002, 1.0], [1.0, 1.0, 1.001]) == (pytest.approx(2.0), 27)
    assert modelbench.largest_error(temps, [1.0, 1.0, 1.002], [1.0, 1.001, 1.0]) == (pytest.approx(2.0), 125)
    assert modelbench.largest_error(temps, [0.997, 1.0, 1.0], [1.0, 1.0, 1.002]) == (pytest.approx(3.0), -40)


def test_largest_error_refuses_unequal_lengths():
    with pytest.raises(MeasureError):
        modelbench.largest_error([0, 1], [1.0, 1.0], [1.0])
    with pytest.raises(MeasureError):
        modelbench.largest_error([], [], [])


def sweep_text():
    return "".join(f"{t} {1.23 + 1e-6 * t:.7f}\n" for t in range(-40, 126))


def test_sweep_table_reads_every_point(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text())
    temps, vrefs = modelbench.sweep_table(path)
    assert temps == TEMPS
    assert vrefs[0] == pytest.approx(1.23 - 40e-6)


@pytest.mark.parametrize("garble", ["drop", "field", "word", "empty"])
def test_sweep_table_refuses_garbled_input(tmp_path, garble):
    lines = sweep_text().splitlines()
    if garble == "drop":
        del lines[70]
    elif garble == "field":
        lines[3] += " 1.0"
    elif garble == "word":
        lines[5] = "-35 nan"
    else:
        lines = []
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        modelbench.sweep_table(path)


def test_sweep_table_missing_file(tmp_path):
    with pytest.raises(OSError):
        modelbench.sweep_table(tmp_path / "sweep.txt")


def test_trim_fit_reads_step_and_refuses_one_row(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("0 -2.7e-05 0 1.2321\n0.5 1.5e-04 0.5 1.2316\n1 3.25e-04 1 1.2311\n")
    offset, step = modelbench.fit_trim(path)
    assert offset == pytest.approx(-0.027)
    assert step == pytest.approx(0.352)
    path.write_text("0 -2.7e-05 0 1.2321\n")
    with pytest.raises(MeasureError):
        modelbench.fit_trim(path)
    path.write_text("0 -2.7e-05 0 1.2321\n0.5 1.5e-04 0.5 1.2316\n")
    with pytest.raises(MeasureError):
        modelbench.fit_trim(path)


def test_unit_fit_refuses_short_or_garbled_table(tmp_path):
    path = tmp_path / "unit.txt"
    row = " ".join(f"{t} 0.6" for t in [0] * len(modelbench.UNIT_COLUMNS))
    path.write_text(row + "\n")
    with pytest.raises(MeasureError):
        modelbench.fit_units(path)
    path.write_text("1 2 3\n")
    with pytest.raises(MeasureError):
        modelbench.fit_units(path)


def test_saved_macro_round_trips():
    plant = macro()
    again = model.macro_from_dict(json.loads(modelbench.saved(plant)))
    for temp in (-40.0, 27.0, 125.0):
        assert model.vref(again, temp) == pytest.approx(model.vref(plant, temp), abs=1e-12)


def test_random_is_not_seeded_by_the_model():
    random.seed(5)
    before = random.random()
    random.seed(5)
    model.spread_draws([1.0], 0.1, 10, seed=3)
    assert random.random() == before


# OFFSET GAIN

def test_offset_gain_of_a_known_plant(monkeypatch):
    # VREF = 1.2 + 2.5 D + 100 D^2 in the held difference D, whose central difference is
    # exact: 2.5 + 200 D. At code 40, D = -0.027 + 8 * 0.35 = 2.773 mV, so the gain is 3.0546,
    # and at code 20, D = -4.227 mV gives 1.6546.
    def terms(plant, temp_c, code=None):
        difference = model.held_difference(plant, plant.trim if code is None else code)
        return {"vref": 1.2 + 2.5 * difference + 100 * difference ** 2}
    monkeypatch.setattr(model, "vref_terms", terms)
    plant = macro(offset_mv=-0.027, step_mv=0.35, trim=40)
    assert model.offset_gain(plant) == pytest.approx(3.0546, rel=1e-6)
    assert model.offset_gain(plant, code=20) == pytest.approx(1.6546, rel=1e-6)


def test_offset_gain_predicts_vref_over_four_codes():
    # four codes move the held difference by 1.4 mV, and VREF by the gain times that
    plant = macro()
    change = model.vref(plant, 27.0, 34) - model.vref(plant, 27.0, 30)
    assert model.offset_gain(plant) == pytest.approx(change / 1.4e-3, rel=1e-3)
    assert model.offset_gain(macro(step_mv=0.7)) == pytest.approx(model.offset_gain(plant), rel=1e-3)


# UNIT AND RESISTOR FITS OF THE MODEL BENCH

UNIT_ORDER = ["vbe2", "vbe1", "vbe6", "ic2", "ic1", "ic6", "ib2", "ib1", "ib6", "leak"]  # as unit.sp writes
BETAS = {"1": model.Beta(166.0, -0.016), "2": model.Beta(102.0, -0.046), "6": model.Beta(87.0, -0.058)}
LEAKAGE = model.Leakage(11.7e-12, 81e-12, 1.18)


def write_wrdata(path, temps, columns):
    path.write_text("".join(" ".join(f"{t:.6e} {column[k]:.12e}" for column in columns) + "\n"
                            for k, t in enumerate(temps)))


def unit_columns(temp):
    # Q2 at the junction's i0 at 27 C and Q1 at a quarter of it, with unequal tempcos
    currents = {"2": 0.235e-6 * (1 + 3.3e-3 * (temp - 27)), "1": 0.05875e-6 * (1 + 2.9e-3 * (temp - 27)),
                "6": 0.2e-6}
    row = {f"vbe{name}": JUNCTION.vbe(temp, current) for name, current in currents.items()}
    row.update({f"ic{name}": current for name, current in currents.items()})
    row.update({f"ib{name}": current / BETAS[name](temp) for name, current in currents.items()})
    row["leak"] = LEAKAGE(temp)
    return row


def test_unit_fit_known_answers(tmp_path):
    rows = [unit_columns(t) for t in TEMPS]
    path = tmp_path / "unit.txt"
    write_wrdata(path, TEMPS, [[row[name] for row in rows] for name in UNIT_ORDER])
    junction, betas, leakage, misfits = modelbench.fit_units(path)

    # the junction is Q2's: i0 is its current at 27 C and V0 its VBE there over n0. Q1's
    # would give 0.05875 uA and a V0 lower by VT.ln(4), 36 mV.
    assert junction.i0 == pytest.approx(0.235e-6, rel=1e-9)
    assert junction.v0 == pytest.approx(0.61, abs=1e-7)
    assert junction.vg0 == pytest.approx(1.04, abs=1e-6)
    assert junction.eta == pytest.approx(2.24, abs=1e-4)
    assert junction.n0 == pytest.approx(1.023, abs=1e-9)
    assert junction.n1 == pytest.approx(171e-6, rel=1e-6)

    for name, truth in BETAS.items():
        assert betas[name].beta_inf == pytest.approx(truth.beta_inf, rel=1e-6), name
        assert betas[name].deg_ev == pytest.approx(truth.deg_ev, abs=1e-7), name
    assert leakage.floor == pytest.approx(LEAKAGE.floor, rel=2e-2)
    assert leakage.at_125c == pytest.approx(LEAKAGE.at_125c, rel=2e-2)
    assert misfits["vbe_misfit_uv"] < 1e-3 and misfits["ideality_misfit"] < 1e-9


def test_unit_fit_needs_the_whole_span(tmp_path):
    temps = [t for t in TEMPS if t <= 120]
    rows = [unit_columns(t) for t in temps]
    path = tmp_path / "unit.txt"
    write_wrdata(path, temps, [[row[name] for row in rows] for name in UNIT_ORDER])
    with pytest.raises(MeasureError):
        modelbench.fit_units(path)


# as resistors.sp writes them, each with its own law
RESISTOR_TABLES = {"string.txt": ["r1", "r2", "r3", "r0"], "loads.txt": ["rc1", "rc2"],
                   "divider.txt": ["rt", "rb"]}
RESISTOR_TRUTH = {
    "r1": model.Resistor(65.0e3, 112e-6, 0.38e-6), "r2": model.Resistor(1354.6, 118e-6, 0.41e-6),
    "r3": model.Resistor(31.15e3, 106e-6, 0.35e-6), "r0": model.Resistor(84.9, 78e-6, 0.37e-6),
    "rc1": model.Resistor(168.9e3, 140e-6, 0.39e-6), "rc2": model.Resistor(21.11e3, 133e-6, 0.43e-6),
    "rt": model.Resistor(18.47e3, 147e-6, 0.36e-6), "rb": model.Resistor(100.3e3, 126e-6, 0.33e-6),
}


def write_resistor_tables(folder, temps, bumps=None):
    """Tables of RESISTOR_TRUTH; bumps adds a pattern to named resistors."""
    bumps = bumps or {}
    for table, names in RESISTOR_TABLES.items():
        columns = [[RESISTOR_TRUTH[name](t) + bumps.get(name, [0.0] * len(temps))[k] for k, t in enumerate(temps)]
                   for name in names]
        write_wrdata(folder / table, temps, columns)


def test_resistor_fit_known_answers(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_resistor_tables(tmp_path, list(range(-40, 126, 5)))
    resistors, worst = modelbench.fit_resistors()
    assert sorted(resistors) == sorted(RESISTOR_TRUTH)
    for name, truth in RESISTOR_TRUTH.items():
        assert resistors[name].r27 == pytest.approx(truth.r27, rel=1e-9), name
        assert resistors[name].tc1 == pytest.approx(truth.tc1, rel=1e-6), name
        assert resistors[name].tc2 == pytest.approx(truth.tc2, rel=1e-5), name
    assert worst < 1e-12


@pytest.mark.parametrize("r2_ppm, rb_ppm", [(30, 12), (10, 40)])
def test_resistor_fit_reports_the_worst_misfit(tmp_path, monkeypatch, r2_ppm, rb_ppm):
    # On four points 55 C apart the pattern -1, 3, -3, 1 is orthogonal to every quadratic, so
    # the fit ignores it and its residual is the pattern itself: 3 eps over R27.
    monkeypatch.chdir(tmp_path)
    pattern = [-1, 3, -3, 1]

    def bump(name, ppm):
        eps = ppm * 1e-6 * RESISTOR_TRUTH[name].r27 / 3
        return [eps * p for p in pattern]
    write_resistor_tables(tmp_path, [-40, 15, 70, 125], {"r2": bump("r2", r2_ppm), "rb": bump("rb", rb_ppm)})
    resistors, worst = modelbench.fit_resistors()
    assert worst == pytest.approx(1e-6 * max(r2_ppm, rb_ppm), rel=1e-6)
    assert resistors["r2"].r27 == pytest.approx(1354.6, rel=1e-9)


def test_resistor_fit_refuses_a_missing_or_garbled_table(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_resistor_tables(tmp_path, list(range(-40, 126, 5)))
    (tmp_path / "divider.txt").unlink()
    with pytest.raises(OSError):
        modelbench.fit_resistors()
    write_resistor_tables(tmp_path, list(range(-40, 126, 5)))
    lines = (tmp_path / "string.txt").read_text().splitlines()
    (tmp_path / "string.txt").write_text("\n".join(line.rsplit(" ", 2)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError):
        modelbench.fit_resistors()


SPREAD_TEXT = """# Spread of VREF by device group

Written by `make spread` (hokan/records.py) on 2026-12-25 from commit abc1234, from the schematic.

| Group | sigma (mV) | least (mV) | greatest (mV) | samples without a value |
|---|---|---|---|---|
| hbt | 2.97 | 1224.5 | 1236.8 | 0 |
| collector loads | 1.24 | 1229.4 | 1234.6 | 0 |
| emitter string | 0.87 | 1229.4 | 1233.3 | 0 |
| divider | 0.45 | 1230.9 | 1232.8 | 0 |
| input pair | 1.68 | 1229.0 | 1236.1 | 0 |
"""


def test_spread_shares_read_from_the_record():
    shares, commit = modelbench.spread_shares(SPREAD_TEXT)
    assert commit == "abc1234"
    assert shares == {"hbt": 2.97, "collector loads": 1.24, "emitter string": 0.87, "divider": 0.45}


def test_spread_shares_refuse_a_missing_group():
    with pytest.raises(MeasureError):
        modelbench.spread_shares(SPREAD_TEXT.replace("| divider |", "| dividers |"))
    with pytest.raises(MeasureError):
        modelbench.spread_shares(SPREAD_TEXT.replace("from commit abc1234", "from a run"))


def test_unit_counts_follow_the_generator():
    import importlib.util
    spec = importlib.util.spec_from_file_location("generator", model._GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    counts = generator.HBT_COUNTS
    assert (model.Q1_UNITS, model.Q2_UNITS, model.Q6_UNITS) == (counts["q1"], counts["q2"], counts["q6"])
    assert sum(counts.values()) == generator.ROWS * generator.COLS
