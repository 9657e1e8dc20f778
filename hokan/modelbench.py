import argparse
import contextlib
import dataclasses
import io
import json
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from hokan import model, records, tcbench
from hokan.bench import deck_text
from hokan.measure import MeasureError, beta_fit, box_tc_ppm, read_table
from hokan.spice import ROOT, environment, final_voltages, nodesets, run, sar_model, value, with_options

DECKS = ROOT / "benches/model"
UNIT_COLUMNS = ["vbe2", "vbe1", "vbe6", "ic2", "ic1", "ic6", "ib2", "ib1", "ib6", "leak"]
TABLES = {"string.txt": ["r1", "r2", "r3", "r0"], "loads.txt": ["rc1", "rc2"], "divider.txt": ["rt", "rb"]}
SWEEP = (-40, 125)


# DECKS

def simulate(deck, header, netlist, sar):
    run(deck_text(DECKS / deck, header, netlist, sar), Path(deck).stem)


def simulate_trim(header, netlist, sar):
    """The trim deck from the tc bench's calibrated state, since the macro's operating point
    does not converge from scratch."""
    text = deck_text(DECKS / "trim.sp", header, netlist, sar)
    calibrated = final_voltages("calibrate.raw")
    levels = {"xa." + name[len("xanalog."):]: level for name, level in calibrated.items()
              if name.startswith("xanalog.")}
    levels["vref"] = calibrated["vref"]
    Path("trim_start.inc").write_text(nodesets(levels))
    run(with_options(text, f'.include "{Path("trim_start.inc").resolve()}"'), "trim")


# FITS

def columns(path, names):
    temps, values = read_table(path, len(names))
    return [round(t, 6) for t in temps], dict(zip(names, values))


def fit_units(path):
    temps, unit = columns(path, UNIT_COLUMNS)
    if temps[0] > SWEEP[0] or temps[-1] < SWEEP[1]:
        raise MeasureError(f"{path} does not span {SWEEP[0]} to {SWEEP[1]} C")
    n0, n1, ideality_misfit = model.fit_ideality(temps, unit["vbe2"], unit["vbe1"], unit["ic2"], unit["ic1"])
    junction, vbe_misfit = model.fit_junction(temps, unit["vbe2"], unit["ic2"], n0, n1)
    betas = {}
    for name in ("1", "2", "6"):
        ratio = [ic / ib for ic, ib in zip(unit["ic" + name], unit["ib" + name])]
        betas[name] = model.Beta(*beta_fit(temps, ratio))
    leakage = model.fit_leakage(temps, unit["leak"])
    misfits = {"vbe_misfit_uv": 1e6 * vbe_misfit, "ideality_misfit": ideality_misfit}
    return junction, betas, leakage, misfits


def fit_resistors():
    resistors, worst = {}, 0.0
    for path, names in TABLES.items():
        temps, table = columns(path, names)
        for name in names:
            resistors[name], misfit = model.fit_resistor(temps, table[name])
            worst = max(worst, misfit)
    return resistors, worst


def fit_trim(path):
    """Held V(C2) - V(C1) at code 32 and its change to code 33, in mV."""
    control, (held, _) = read_table(path, 2)
    if len(held) < 2 or control[0] != 0 or control[-1] != 1:
        raise MeasureError(f"{path} does not run from code 32 to code 33")
    return 1e3 * held[0], 1e3 * (held[-1] - held[0])


def fitted_macro(code):
    junction, betas, leakage, misfits = fit_units("unit.txt")
    resistors, misfits["resistor_misfit_ppm"] = fit_resistors()
    offset_mv, step_mv = fit_trim("trim.txt")
    if step_mv <= 0:
        raise MeasureError(f"the trim step is {step_mv:.4f} mV, not positive")
    macro = model.Macro(junction, betas["1"], betas["2"], betas["6"], leakage, resistors, offset_mv, step_mv, code)
    misfits["resistor_misfit_ppm"] *= 1e6
    return macro, misfits


# TRANSISTORS

def transistor_sweep():
    """Calibrate and sweep through hokan.tcbench; its own figures go to tc.log, not to this
    bench's output. The model is compared with the sweep as built only."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = tcbench.main([], without_q6=False)
    Path("tc.log").write_text(printed.getvalue())
    if status:
        raise MeasureError(f"the tc bench's calibration and sweep returned {status}")
    code = round(value(printed.getvalue(), "code"))
    temps, vrefs = sweep_table("sweep.txt")
    return code, temps, vrefs


def sweep_table(path):
    """The tc sweep's VREF at every 1 C point."""
    temps, vrefs = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: {len(words)} fields, 2 expected")
        try:
            temps.append(int(words[0]))
            vrefs.append(float(words[1]))
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not math.isfinite(vrefs[-1]):
            raise MeasureError(f"{path}:{number}: VREF is not a finite number")
    if temps != list(range(SWEEP[0], SWEEP[1] + 1)):
        raise MeasureError(f"{path} does not hold every 1 C point from {SWEEP[0]} to {SWEEP[1]} C")
    return temps, vrefs


def largest_error(temps, model_v, transistor_v):
    """Largest |model - transistors| in mV and the temperature where it lies."""
    if len(temps) != len(model_v) or len(temps) != len(transistor_v) or not temps:
        raise MeasureError("the model and the transistors do not cover the same points")
    errors = [abs(m - t) for m, t in zip(model_v, transistor_v)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return 1e3 * errors[worst], temps[worst]


# OUTPUT

def parameters(macro):
    """Fitted parameters as printed figures, in the units that the model note uses."""
    junction, resistors = macro.junction, macro.resistors
    figures = {
        "vg0_v": junction.vg0, "vbe0_v": junction.n0 * junction.v0, "eta": junction.eta,
        "ideality_n0": junction.n0, "ideality_n1_ppm": 1e6 * junction.n1,
        "beta1_inf": macro.beta_q1.beta_inf, "deg1_mev": 1e3 * macro.beta_q1.deg_ev,
        "beta2_inf": macro.beta_q2.beta_inf, "deg2_mev": 1e3 * macro.beta_q2.deg_ev,
        "beta6_inf": macro.beta_q6.beta_inf, "deg6_mev": 1e3 * macro.beta_q6.deg_ev,
        "leak_floor_pa": 1e12 * macro.leakage.floor, "leak_125c_pa": 1e12 * macro.leakage.at_125c,
        "leak_ea_ev": macro.leakage.ea_ev,
        "rppd_tc1_ppm": 1e6 * resistors["r1"].tc1, "rppd_tc2_ppm": 1e6 * resistors["r1"].tc2,
        "r0_tc1_ppm": 1e6 * resistors["r0"].tc1,
        "offset_mv": macro.offset_mv, "step_mv": macro.step_mv,
    }
    for name in model.RESISTORS:
        figures[f"{name}_ohm"] = resistors[name].r27
    return figures


def saved(macro):
    """The fitted macro as JSON, for the records that start this bench themselves."""
    return json.dumps(dataclasses.asdict(macro), indent=1, default=float)


# RECORDS
# Sigma of VREF by device group at code 32, read from the record "Spread of VREF by device
# group" (make spread, 30 seeds at tt). The input pair and the rest of the macro are left
# out because the calibration trims their offset, which leaves the residual of the trim.
SPREAD_RECORD = ROOT / "doc/records/spread.md"
SPREAD_GROUPS = ("hbt", "collector loads", "emitter string", "divider")
SPREAD_DRAWS = 100000
SPREAD_SEED = 1
SPREAD_LIMIT_3SIGMA_MV = 12.0
NOISE_BAND = (0.1, 10.0)
RECORD_BUILD = ROOT / "build/records/model"


def record_run(bench, out):
    """One bench at tt through signoff; the folder of its run, or the error that stopped it."""
    command = ["signoff", "sim", "signoff/hokan.toml", bench, "--corner", "tt", "--samples", "0",
               "-j", "1", "--out", str(out)]
    try:
        records.run(command)
    except MeasureError as error:
        return None, str(error)
    folder = out / "spec" / bench / "tt"
    if not folder.is_dir():
        return None, f"signoff sim left no run of {bench} in {out}"
    return folder, None


def spread_shares(text):
    """Sigma in mV of each core group and the commit, from the text of the spread record."""
    commit = re.search(r"from commit (\S+?)[,.]? ", text)
    if not commit:
        raise MeasureError("the spread record names no commit")
    shares = {}
    for group in SPREAD_GROUPS:
        row = re.search(rf"(?m)^\| {re.escape(group)} \| ([0-9.]+) \|", text)
        if not row:
            raise MeasureError(f"the spread record has no row for {group}")
        shares[group] = float(row[1])
    return shares, commit[1]


def spread_lines(macro):
    gain = abs(model.offset_gain(macro))
    residual = gain * macro.step_mv / 2
    if not SPREAD_RECORD.is_file():
        raise MeasureError(f"no spread record at {SPREAD_RECORD}; run make spread first")
    shares, commit = spread_shares(SPREAD_RECORD.read_text())
    draws = model.spread_draws(list(shares.values()), residual, SPREAD_DRAWS, SPREAD_SEED)
    mean = sum(draws) / len(draws)
    sigma = math.sqrt(sum((d - mean) ** 2 for d in draws) / (len(draws) - 1))
    ordered = sorted(draws)
    low, high = ordered[int(0.00135 * len(draws))], ordered[int(0.99865 * len(draws)) - 1]
    rows = [f"| {group} | {share:.2f} | normal |" for group, share in shares.items()]
    rows.append(f"| residual of the trim | {residual / math.sqrt(3):.3f} | even over +-{residual:.3f} mV |")
    return [
        "## VREF spread after calibration", "",
        f"Model, {SPREAD_DRAWS} draws with seed {SPREAD_SEED}. Each core group is drawn with the sigma that the "
        f"record \"Spread of VREF by device group\" (commit {commit}) measured on the schematic at tt. The offset of the input pair "
        "and the rest of the macro is trimmed, so it is replaced by the residual of the trim, spread evenly over "
        f"half a step ({macro.step_mv / 2:.4f} mV at the input) times the model's offset gain of {gain:.3f}.", "",
        "| Source | sigma (mV) | Draw |", "|---|---|---|"] + rows + [
        "",
        f"Model: sigma {sigma:.2f} mV, 3 sigma {3 * sigma:.2f} mV against the specification's "
        f"{SPREAD_LIMIT_3SIGMA_MV:.0f} mV; 99.73 % of the draws lie from {low:+.2f} to {high:+.2f} mV about "
        f"the mean. The spread is about the sample mean, as in the mismatch run.", ""]


def trim_lines(macro):
    gain = model.offset_gain(macro)
    rows = []
    for code in model.CODES:
        centre = (model.MID_CODE - code) * macro.step_mv
        low = "below" if code == model.CODES[-1] else f"{centre - macro.step_mv / 2:+.3f}"
        high = "above" if code == model.CODES[0] else f"{centre + macro.step_mv / 2:+.3f}"
        vref_mv = 1e3 * model.vref(macro, model.T0, code)
        rows.append(f"| {code} | {low} | {high} | {vref_mv:.3f} |")
    reach = [(model.CODES[-1] - model.MID_CODE + 0.5) * -macro.step_mv, (model.MID_CODE + 0.5) * macro.step_mv]
    return [
        "## Offset and quantisation over every code", "",
        f"Model, at 27 C. The step at the OTA input is {macro.step_mv:.4f} mV and the held collector difference "
        f"at code 32 is {macro.offset_mv:+.4f} mV (both fitted from the closed loop at tt). With the rounding unit "
        "the SAR ends on the code nearest to zero held difference, so each code in the table below trims "
        f"one band of untrimmed input offsets, and the residual lies within +-{macro.step_mv / 2:.4f} mV at the input, "
        f"+-{abs(gain) * macro.step_mv / 2:.3f} mV at VREF, for untrimmed offsets from {reach[0]:+.2f} to "
        f"{reach[1]:+.2f} mV. Beyond them the end codes leave the excess in place. The last column is the "
        "model's VREF at that code with no untrimmed offset, which shows the trim's reach.", "",
        "| Code | band from (mV) | band to (mV) | VREF, no untrimmed offset (mV) |", "|---|---|---|---|"] + rows + [""]


def noise_lines(table, bench_log):
    if not table.exists():
        said = [line for line in bench_log.read_text().splitlines() if line.startswith("error:")]
        raise MeasureError(f"the noise bench wrote no {table.name} ({said[-1] if said else 'and gave no reason'})")
    freqs, (density,) = read_table(table, 1)
    total = model.output_noise_rms(freqs, density, *NOISE_BAND)
    marks = [f for f in freqs if any(abs(math.log10(f) - math.log10(d)) < 1e-3 for d in (0.1, 0.3162, 1, 3.162, 10))]
    rows = [f"| {f:.3g} | {1e6 * d:.3f} |" for f, d in zip(freqs, density) if f in marks]
    printed = records.printed(bench_log.read_text()) if bench_log.exists() else []
    bench_value = dict(printed).get("vn_uvrms")
    check = (f" The noise bench printed {bench_value:.3f} uV for the same band." if bench_value is not None
             else " The noise bench printed no total.")
    return [
        "## Output noise", "",
        "Estimate from .noise of the closed loop at code 32 at tt (benches/noise.sp, extracted core), because "
        "ngspice has no periodic noise analysis. The model integrates the squared density by trapezoids.", "",
        "| Frequency (Hz) | density (uV/rtHz) |", "|---|---|"] + rows + [
        "", f"Model: {1e6 * total:.3f} uV rms from {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz.{check}", ""]


def write_model_record(lines):
    records.RECORDS.mkdir(parents=True, exist_ok=True)
    text = ["# Model of the macro", "",
            f"Written by `make model-records` (hokan/modelbench.py) on {date.today().isoformat()} from commit "
            f"{records.TREE[0]}. Every figure is from the model, fitted at tt from the schematic with the "
            "extracted core, unless a line says otherwise. Do not edit by hand.", ""] + lines
    (records.RECORDS / "model.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))


def model_records(jobs):
    records.TREE[0] = records.tree()
    shutil.rmtree(RECORD_BUILD, ignore_errors=True)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        bench_run, noise_run = pool.map(lambda bench: record_run(bench, RECORD_BUILD / bench), ["model", "noise"])
    lines, failed = [], []

    macro = None
    folder, error = bench_run
    if folder is not None:
        try:
            macro = model.macro_from_dict(json.loads((folder / "model.json").read_text()))
            found = records.figures(folder)
            lines += ["## Fit", "",
                      f"The model bench at tt: VREF of the model against the transistors' (calibrated code "
                      f"{found['code']:.0f}, -40 to 125 C) differs by at most {found['vref_err_mv']:.3f} mV, at "
                      f"{found['vref_err_at_c']:.0f} C. Q6's term at VREF at 125 C is {found['q6_term_mv']:.3f} mV "
                      "(model).", ""]
        except (OSError, ValueError, KeyError, MeasureError) as error_text:
            error = f"the model bench's run holds no usable model ({error_text})"
    if macro is None:
        failed.append(f"model bench: {error}")
    else:
        for section in (spread_lines, trim_lines):
            try:
                lines += section(macro)
            except MeasureError as error_text:
                failed.append(f"{section.__name__}: {error_text}")

    folder, error = noise_run
    try:
        if folder is None:
            raise MeasureError(error)
        lines += noise_lines(folder / "noise.txt", folder / "command.log")
    except (OSError, MeasureError) as error_text:
        failed.append(f"noise: {error_text}")

    if failed:
        lines += ["## Failures", ""] + [f"- {line}" for line in failed] + [""]
    write_model_record(lines)
    return 1 if failed else 0


def main(argv):
    if argv[1:2] == ["records"]:
        parser = argparse.ArgumentParser(prog="python3 -m hokan.modelbench records")
        parser.add_argument("--jobs", type=int, default=2)
        return model_records(parser.parse_args(argv[2:]).jobs)
    header, netlist, _ = environment()
    sar = sar_model()

    # TRANSISTORS
    code, temps, vrefs = transistor_sweep()

    # BLOCKS
    simulate("unit.sp", header, netlist, sar)
    simulate("resistors.sp", header, netlist, sar)
    simulate_trim(header, netlist, sar)

    # MODEL
    macro, misfits = fitted_macro(code)
    Path("model.json").write_text(saved(macro))
    terms = [model.vref_terms(macro, t) for t in temps]
    error_mv, where = largest_error(temps, [term["vref"] for term in terms], vrefs)
    hot = terms[-1]

    print(f"vref_err_mv = {error_mv:.4f}")
    print(f"vref_err_at_c = {where}")
    print(f"q6_term_mv = {1e3 * hot['q6_term']:.4f}")
    print(f"q6_collector_125c_ua = {1e6 * hot['ib6'] * macro.beta_q6(temps[-1]):.3f}")
    print(f"model_tc_ppm = {box_tc_ppm(temps, [term['vref'] for term in terms]):.3f}")
    print(f"code = {code}")
    print(f"model_code = {model.trimmed_code(macro, macro.offset_mv)}")
    print(f"offset_gain = {model.offset_gain(macro):.4f}")
    for name, figure in {**parameters(macro), **misfits}.items():
        print(f"{name} = {figure:.6g}")
    for temp in tcbench.PRINTED:
        index = temps.index(temp)
        print(f"model_vref_{'m' if temp < 0 else ''}{abs(temp)}c = {terms[index]['vref']:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, KeyError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
