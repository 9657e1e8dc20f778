import importlib.util
import math
import random
from dataclasses import dataclass
from pathlib import Path

import numpy

from hokan.measure import BOLTZMANN_EV, KELVIN, MeasureError

T0 = 27.0  # C, reference temperature of every fitted law

# CORE
# The unit counts are those that scripts/gen_core_array.py types into the array and that
# the layout script draws, read from the generator so that the model follows a change.
_GENERATOR = Path(__file__).resolve().parent.parent / "scripts" / "gen_core_array.py"
_spec = importlib.util.spec_from_file_location("gen_core_array", _GENERATOR)
_generator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_generator)
Q1_UNITS = _generator.HBT_COUNTS["q1"]
Q2_UNITS = _generator.HBT_COUNTS["q2"]
Q6_UNITS = _generator.HBT_COUNTS["q6"]
MID_CODE = 32
CODES = range(64)
RESISTORS = ("rc1", "rc2", "r1", "r2", "r3", "r0", "rt", "rb")


def kelvin(temp_c):
    return temp_c + KELVIN


def thermal_voltage(temp_c):
    return BOLTZMANN_EV * kelvin(temp_c)


# JUNCTION

@dataclass
class Junction:
    """VBE of one npn13G2 unit. The usual form at the reference collector current i0,
    VG0 - (VG0 - V0).T/T0 - eta.VT.ln(T/T0) + VT.ln(IC/i0), scaled by the emission
    coefficient n(T) = n0 + n1.(T - T0) of the kit's VBIC card."""
    vg0: float
    v0: float
    eta: float
    i0: float
    n0: float
    n1: float

    def ideality(self, temp_c):
        return self.n0 + self.n1 * (temp_c - T0)

    def vbe(self, temp_c, collector):
        if collector <= 0:
            raise MeasureError(f"no VBE for a collector current of {collector:g} A")
        vt = thermal_voltage(temp_c)
        ratio = kelvin(temp_c) / kelvin(T0)
        inner = (self.vg0 - (self.vg0 - self.v0) * ratio - self.eta * vt * math.log(ratio)
                 + vt * math.log(collector / self.i0))
        return self.ideality(temp_c) * inner

    def collector(self, temp_c, vbe):
        """Inverse of vbe: the collector current of one unit at a given VBE."""
        reference = self.vbe(temp_c, self.i0)
        return self.i0 * math.exp((vbe - reference) / (self.ideality(temp_c) * thermal_voltage(temp_c)))

    def delta_vbe(self, temp_c, density_ratio):
        """VBE of a unit at density_ratio times the current of another."""
        return self.ideality(temp_c) * thermal_voltage(temp_c) * math.log(density_ratio)


@dataclass
class Beta:
    """beta(T) = beta_inf.exp(-dEG/kT); dEG is negative where beta falls with heat."""
    beta_inf: float
    deg_ev: float

    def __call__(self, temp_c):
        return self.beta_inf * math.exp(-self.deg_ev / (BOLTZMANN_EV * kelvin(temp_c)))


@dataclass
class Leakage:
    """Collector-substrate current of one unit at the core's collector level: a floor
    (the solver's junction shunt) plus thermal generation with activation energy ea_ev,
    given by its value at 125 C."""
    floor: float
    at_125c: float
    ea_ev: float

    def __call__(self, temp_c):
        arrhenius = math.exp(-self.ea_ev / BOLTZMANN_EV * (1 / kelvin(temp_c) - 1 / kelvin(125.0)))
        return self.floor + self.at_125c * arrhenius


@dataclass
class Resistor:
    """rppd resistor: R(T) = R27.(1 + tc1.dT + tc2.dT^2)."""
    r27: float
    tc1: float
    tc2: float

    def __call__(self, temp_c):
        delta = temp_c - T0
        return self.r27 * (1 + self.tc1 * delta + self.tc2 * delta * delta)


# MACRO

@dataclass
class Macro:
    junction: Junction
    beta_q1: Beta
    beta_q2: Beta
    beta_q6: Beta
    leakage: Leakage
    resistors: dict
    offset_mv: float  # V(C2) - V(C1) that the loop holds at code 32
    step_mv: float    # change of V(C2) - V(C1) per code, at the OTA input
    trim: float = MID_CODE    # calibrated code

    def r(self, name, temp_c):
        return self.resistors[name](temp_c)

    def divider_gain(self, temp_c):
        return 1 + self.r("rt", temp_c) / self.r("rb", temp_c)


def macro_from_dict(saved):
    """A Macro from the dictionary that dataclasses.asdict made of one."""
    try:
        return Macro(
            junction=Junction(**saved["junction"]), beta_q1=Beta(**saved["beta_q1"]),
            beta_q2=Beta(**saved["beta_q2"]), beta_q6=Beta(**saved["beta_q6"]),
            leakage=Leakage(**saved["leakage"]),
            resistors={name: Resistor(**saved["resistors"][name]) for name in RESISTORS},
            offset_mv=saved["offset_mv"], step_mv=saved["step_mv"], trim=saved["trim"])
    except (KeyError, TypeError) as error:
        raise MeasureError(f"the saved model lacks {error}") from None


def held_difference(macro, code):
    """V(C2) - V(C1) in V that the closed loop holds at a trim code."""
    return 1e-3 * (macro.offset_mv + (code - MID_CODE) * macro.step_mv)


def trimmed_code(macro, offset_mv):
    """Code that the SAR settles on for an untrimmed input offset, with its rounding unit:
    the code nearest to a zero held difference, clamped to the range."""
    code = MID_CODE - round(offset_mv / macro.step_mv)
    return min(max(code, CODES[0]), CODES[-1])


def residual_offset_mv(macro, offset_mv):
    """Held difference after the trim, at the input, for an untrimmed offset."""
    return offset_mv + (trimmed_code(macro, offset_mv) - MID_CODE) * macro.step_mv


def load_balance(macro, temp_c, ic1, difference):
    """IC2 from the loop holding Rc1.(IC1 + leak) - Rc2.(IC2 + leak) = V(C2) - V(C1)."""
    leak = macro.leakage(temp_c)
    rc1, rc2 = macro.r("rc1", temp_c), macro.r("rc2", temp_c)
    return (rc1 * (ic1 + Q1_UNITS * leak) - difference) / rc2 - Q2_UNITS * leak


def ptat_currents(macro, temp_c, difference, iterations=60):
    """IC1 and IC2 where dVBE = n.VT.ln(4.IC2/IC1) stands across R1 at IE1 = IC1.(1 + 1/beta1)."""
    r1 = macro.r("r1", temp_c)
    emitter = 1 + 1 / macro.beta_q1(temp_c)
    ratio = macro.r("rc1", temp_c) / macro.r("rc2", temp_c)
    ic1 = macro.junction.delta_vbe(temp_c, Q1_UNITS / Q2_UNITS * ratio) / (r1 * emitter)
    for _ in range(iterations):
        ic2 = load_balance(macro, temp_c, ic1, difference)
        if ic2 <= 0:
            raise MeasureError(f"no collector current in Q2 at {temp_c} C")
        density = (ic2 / Q2_UNITS) / (ic1 / Q1_UNITS)
        updated = macro.junction.delta_vbe(temp_c, density) / (r1 * emitter)
        if abs(updated - ic1) < 1e-15:
            return updated, load_balance(macro, temp_c, updated, difference)
        ic1 = updated
    raise MeasureError(f"the PTAT currents did not settle at {temp_c} C")


def q6_base_current(core_current, vbe6, beta6, r0, r3):
    """IB6 = (I - VBE6/R3) / (1 + (beta6 + 1).R0/R3), from VX = (I - IB6).R3 = VBE6 + IE6.R0."""
    return (core_current - vbe6 / r3) / (1 + (beta6 + 1) * r0 / r3)


def q6_solution(macro, temp_c, core_current):
    """VBE6 and IB6 where the string's IB6 equals the array's IC6/beta6, by bisection."""
    r0, r3 = macro.r("r0", temp_c), macro.r("r3", temp_c)
    beta6 = macro.beta_q6(temp_c)
    low, high = 0.0, core_current * r3
    for _ in range(200):
        vbe6 = 0.5 * (low + high)
        taken = Q6_UNITS * macro.junction.collector(temp_c, vbe6) / beta6
        if taken > q6_base_current(core_current, vbe6, beta6, r0, r3):
            high = vbe6
        else:
            low = vbe6
    vbe6 = 0.5 * (low + high)
    return vbe6, q6_base_current(core_current, vbe6, beta6, r0, r3)


def vref_terms(macro, temp_c, code=None):
    """VREF and its named terms at one temperature and trim code, volts and amperes."""
    code = macro.trim if code is None else code
    difference = held_difference(macro, code)
    ic1, ic2 = ptat_currents(macro, temp_c, difference)
    beta1, beta2 = macro.beta_q1(temp_c), macro.beta_q2(temp_c)
    core_current = ic1 * (1 + 1 / beta1) + ic2 * (1 + 1 / beta2)
    vbe6, ib6 = q6_solution(macro, temp_c, core_current)
    r2, r3, rt = macro.r("r2", temp_c), macro.r("r3", temp_c), macro.r("rt", temp_c)
    gain = macro.divider_gain(temp_c)

    vbe2 = macro.junction.vbe(temp_c, ic2 / Q2_UNITS)
    string = core_current * (r2 + r3)
    q6_drop = ib6 * r3
    vb = vbe2 + string - q6_drop
    base_current = ic1 / beta1 + ic2 / beta2
    vref = vb * gain + base_current * rt
    return {
        "vref": vref, "vb": vb, "vbe2": vbe2, "string": string, "core_current": core_current,
        "ic1": ic1, "ic2": ic2, "vbe6": vbe6, "ib6": ib6, "q6_term": q6_drop * gain,
        "base_term": base_current * rt, "leakage": macro.leakage(temp_c), "difference": difference,
    }


def vref(macro, temp_c, code=None):
    return vref_terms(macro, temp_c, code)["vref"]


def offset_gain(macro, temp_c=T0, code=None):
    """dVREF / d(V(C2) - V(C1)), by a central difference of one step."""
    code = macro.trim if code is None else code
    return (vref(macro, temp_c, code + 0.5) - vref(macro, temp_c, code - 0.5)) / (1e-3 * macro.step_mv)


# FITS

def _least_squares(columns, values):
    matrix = numpy.array(columns, dtype=float).T
    values = numpy.array(values, dtype=float)
    if not numpy.all(numpy.isfinite(matrix)) or not numpy.all(numpy.isfinite(values)):
        raise MeasureError("a value to fit is not a finite number")
    if len(values) < len(columns) + 1:
        raise MeasureError(f"{len(values)} points for {len(columns)} parameters")
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, values, rcond=None)
    if rank < len(columns):
        raise MeasureError("the points do not fix every parameter")
    return list(solution), float(numpy.max(numpy.abs(matrix @ solution - values)))


def fit_ideality(temps_c, vbe_high, vbe_low, ic_high, ic_low):
    """n0 and n1 of n(T) from two units at different densities: dVBE = n.VT.ln(IC ratio)."""
    ns = [(high - low) / (thermal_voltage(t) * math.log(a / b))
          for t, high, low, a, b in zip(temps_c, vbe_high, vbe_low, ic_high, ic_low)]
    (n0, n1), worst = _least_squares([[1.0] * len(ns), [t - T0 for t in temps_c]], ns)
    return n0, n1, worst


def fit_junction(temps_c, vbe, collector, n0, n1):
    """Junction law through one unit's VBE(T); i0 is its current at 27 C. Also returns the
    largest misfit in V."""
    if T0 not in temps_c:
        raise MeasureError("the VBE sweep has no point at 27 C")
    i0 = collector[temps_c.index(T0)]
    columns, values = [[], [], []], []
    for t, v, ic in zip(temps_c, vbe, collector):
        n, vt, ratio = n0 + n1 * (t - T0), thermal_voltage(t), kelvin(t) / kelvin(T0)
        columns[0].append(n * (1 - ratio))
        columns[1].append(n * ratio)
        columns[2].append(-n * vt * math.log(ratio))
        values.append(v - n * vt * math.log(ic / i0))
    (vg0, v0, eta), worst = _least_squares(columns, values)
    return Junction(vg0, v0, eta, i0, n0, n1), worst


def fit_leakage(temps_c, current, cold=0.0, hot=60.0):
    """Leakage law of one unit: the floor is the mean at or below cold, and the excess
    above the floor at or above hot is fitted as ln(excess) against 1/kT."""
    floor_points = [i for t, i in zip(temps_c, current) if t <= cold]
    if len(floor_points) < 2:
        raise MeasureError("no cold points for the leakage floor")
    floor = sum(floor_points) / len(floor_points)
    hot_points = [(t, i - floor) for t, i in zip(temps_c, current) if t >= hot]
    if len(hot_points) < 3 or any(excess <= 0 for _, excess in hot_points):
        raise MeasureError("the leakage does not rise above its floor when hot")
    xs = [1 / (BOLTZMANN_EV * kelvin(t)) - 1 / (BOLTZMANN_EV * kelvin(125.0)) for t, _ in hot_points]
    (log_125c, slope), _ = _least_squares([[1.0] * len(xs), xs], [math.log(e) for _, e in hot_points])
    return Leakage(floor, math.exp(log_125c), -slope)


def fit_resistor(temps_c, ohms):
    """R27, tc1 and tc2 of one resistor, with its largest relative misfit."""
    if any(r <= 0 for r in ohms):
        raise MeasureError("a resistance is not positive")
    deltas = [t - T0 for t in temps_c]
    (a, b, c), worst = _least_squares([[1.0] * len(deltas), deltas, [d * d for d in deltas]], ohms)
    return Resistor(a, b / a, c / a), worst / a


# NOISE

def output_noise_rms(freqs, density, low, high):
    """RMS of an output noise density (V/sqrt(Hz)) from low to high, trapezoids on its square."""
    points = [(f, d * d) for f, d in zip(freqs, density) if low <= f <= high]
    if len(points) < 2:
        raise MeasureError(f"fewer than two noise points between {low} and {high} Hz")
    total = sum((f2 - f1) * (s1 + s2) / 2 for (f1, s1), (f2, s2) in zip(points, points[1:]))
    return math.sqrt(total)


# SPREAD

def spread_draws(shares_mv, residual_mv, count, seed):
    """VREF deviations in mV: one normal draw for each core group's sigma plus the VREF
    error of a residual offset spread evenly over +-residual_mv."""
    if count < 2:
        raise MeasureError("a spread needs two draws")
    generator = random.Random(seed)
    return [sum(generator.gauss(0.0, sigma) for sigma in shares_mv) + generator.uniform(-residual_mv, residual_mv)
            for _ in range(count)]
