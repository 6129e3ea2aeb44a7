# ----------------------------------------------------------------------------
# model.py    Verilog-A model parameters from block figures
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from sasket.measure import KELVIN, SLOPE_IDEAL, MeasureError, finite_pairs

BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K

# npn13G2 emission coefficient at tnom, from the kit's VBIC card
RATIO = 8.0
NF = 1.018
TNOM = 27.0

TREF = 25.0
MID_CODE = 32


def _finite(*values):
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"{value} is not a finite figure")


def emission(temp_c, tnf, tnf2, nf=NF, tnom=TNOM):
    step = temp_c - tnom
    return nf * (1.0 + tnf * step + tnf2 * step ** 2)


def ideal_dvbe(temp_c, area_error=0.0, tnf=1.5e-4, tnf2=0.0, ratio=RATIO):
    """dVBE = n(T) kT/q ln(ratio (1 + dQ)), as the model computes it."""
    thermal = BOLTZMANN_OVER_Q * (temp_c + KELVIN)
    return emission(temp_c, tnf, tnf2) * thermal * math.log(ratio * (1.0 + area_error))


def pair_fit(temps_c, dvbes, ratio=RATIO):
    """area_error, tnf and tnf2 that give the pair's dVBE at three temperatures or more.

    The emission coefficient at tnom stays the kit's, so the ratio error and
    the temperature terms are read from dVBE / (nf kT/q), which is
    ln(ratio (1 + dQ)) (1 + tnf dT + tnf2 dT^2); more than three points are
    fitted by least squares.
    """
    temps, values = finite_pairs(temps_c, dvbes)
    if np.any(values <= 0):
        raise MeasureError(f"dVBE of {np.min(values) * 1e3:.3f} mV: the pair is not biased")
    scaled = values / (NF * BOLTZMANN_OVER_Q * (temps + KELVIN))
    second, first, log_ratio = np.polyfit(temps - TNOM, scaled, 2)
    return {"area_error": float(math.exp(log_ratio) / ratio - 1.0),
            "tnf": float(first / log_ratio), "tnf2": float(second / log_ratio)}


# ----------------------------------------------------------------------------
# Block figures from node voltages
# ----------------------------------------------------------------------------

# Node voltages of one operating point: VA (Q1), VB (top of R1), VE2 (Q2),
# VPTAT, FB and VOUT.  I1 R1 = VB - VE2, so the core gain (I3/I1)(R2/R1) is
# VPTAT / (VB - VE2) and the loop amplifier's offset is VB - VA.
NODES = ("va", "vb", "ve2", "vptat", "fb", "vout")


def block_figures(nodes):
    """dVBE, core offset and gain, and buffer offset of one point."""
    missing = [name for name in NODES if name not in nodes]
    if missing:
        raise MeasureError(f"no voltage for {', '.join(missing)}")
    va, vb, ve2, vptat, fb, vout = (float(nodes[name]) for name in NODES)
    _finite(va, vb, ve2, vptat, fb, vout)
    if vb - ve2 <= 0 or vout <= 0:
        raise MeasureError(f"VB - VE2 = {(vb - ve2) * 1e3:.3f} mV and VOUT = {vout * 1e3:.1f} mV: "
                           f"the core or the buffer is dead")
    return {
        "dvbe": va - ve2,
        "core_offset": vb - va,
        "core_gain": vptat / (vb - ve2),
        "buffer_offset": fb - vptat,
    }


def _quadratic(temps_c, values, tref):
    temps, values = finite_pairs(temps_c, values)
    second, first, zero = np.polyfit(temps - tref, values, 2)
    return float(zero), float(first), float(second)


def gain_curve(temps_c, gains, tref=TREF):
    """core_gain, gain_tc1 and gain_tc2 of the quadratic about tref through the points.

    Three points give the quadratic exactly; more are fitted by least squares.
    """
    zero, first, second = _quadratic(temps_c, gains, tref)
    if zero <= 0:
        raise MeasureError(f"core gain of {zero:.4g} at {tref:g} C")
    return {"core_gain": zero, "gain_tc1": first / zero, "gain_tc2": second / zero}


def offset_curve(name, temps_c, offsets, tref=TREF):
    """NAME, NAME_tc1 and NAME_tc2 of an offset's quadratic about tref, in V, V/K and V/K^2."""
    zero, first, second = _quadratic(temps_c, offsets, tref)
    return {name: zero, f"{name}_tc1": first, f"{name}_tc2": second}


def current_curve(temps_c, currents, tref=TREF):
    """idd, idd_tc1 and idd_tc2 of the supply current's quadratic about tref."""
    zero, first, second = _quadratic(temps_c, currents, tref)
    if zero <= 0:
        raise MeasureError(f"supply current of {zero * 1e6:.3g} uA at {tref:g} C")
    return {"idd": zero, "idd_tc1": first / zero, "idd_tc2": second / zero}


def tap_line(codes, taps):
    """tap_first and tap_step of tap = tap_first - code x tap_step, by least squares."""
    codes = np.asarray(codes, dtype=float)
    taps = np.asarray(taps, dtype=float)
    if codes.ndim != 1 or codes.shape != taps.shape or len(np.unique(codes)) < 2:
        raise MeasureError("the network needs taps at two codes or more")
    if not (np.all(np.isfinite(taps)) and np.all((taps > 0) & (taps < 1))):
        raise MeasureError(f"tap fractions {taps} are not between 0 and 1")
    slope, first = np.polyfit(codes, taps, 1)
    if slope >= 0:
        raise MeasureError("the tap fraction does not fall with the code: gain falls with it")
    return {"tap_first": float(first), "tap_step": float(-slope)}


def tap_curve(temps_c, lines, tref=TREF):
    """tap_first, tap_step and their relative quadratics about tref from one tap_line a temperature."""
    firsts = [line["tap_first"] for line in lines]
    steps = [line["tap_step"] for line in lines]
    first, first_tc1, first_tc2 = _quadratic(temps_c, firsts, tref)
    step, step_tc1, step_tc2 = _quadratic(temps_c, steps, tref)
    if not (0 < first < 1 and step > 0):
        raise MeasureError(f"tap_first {first:.5g} and tap_step {step:.4g} at {tref:g} C")
    return {"tap_first": first, "tap_first_tc1": first_tc1 / first,
            "tap_first_tc2": first_tc2 / first, "tap_step": step,
            "tap_step_tc1": step_tc1 / step, "tap_step_tc2": step_tc2 / step}


def supply_curve(temps_c, floors, tref=TREF):
    """vdd_min and vdd_min_tc1 of the line through the lowest valid supplies, about tref.

    Two temperatures give the line exactly; vdd_min_tc2 is zero.
    """
    temps, floors = finite_pairs(temps_c, floors, least=2)
    first, zero = np.polyfit(temps - tref, floors, 1)
    second = 0.0
    if zero <= 0:
        raise MeasureError(f"lowest supply of {zero:.3g} V at {tref:g} C")
    return {"vdd_min": float(zero), "vdd_min_tc1": float(first), "vdd_min_tc2": second}


# ----------------------------------------------------------------------------
# Supply and pins
# ----------------------------------------------------------------------------

def switching_point(vin, vout, vdd):
    """Input of an inverting stage where its output crosses VDD / 2, as a share of VDD.

    The sweep must start with the output above VDD / 2 and end below it; the
    first crossing is interpolated.
    """
    vin, vout = finite_pairs(vin, vout)
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply of {vdd} V")
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    above = vout - 0.5 * vdd
    if above[0] <= 0 or above[-1] >= 0:
        raise MeasureError(f"the output runs {vout[0]:.3f} to {vout[-1]:.3f} V and does not "
                           f"fall through {0.5 * vdd:.3f} V")
    index = int(np.nonzero(above <= 0)[0][0])
    share = above[index - 1] / (above[index - 1] - above[index])
    return float((vin[index - 1] + share * (vin[index] - vin[index - 1])) / vdd)


def lowest_supply(supplies, vout, band):
    """Lowest supply of a downward sweep above which VOUT stays within band of its first point.

    The band's first crossing is interpolated.  A sweep that never leaves
    the band has not reached the lowest supply, and stops.
    """
    supplies, vout = finite_pairs(supplies, vout)
    if np.any(np.diff(supplies) >= 0):
        raise MeasureError("the supply sweep does not fall")
    error = np.abs(vout - vout[0])
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        raise MeasureError(f"VOUT stays within {band * 1e3:g} mV down to {supplies[-1]:.3f} V: "
                           f"the sweep ends above the lowest supply")
    index = int(outside[0])
    share = (band - error[index - 1]) / (error[index] - error[index - 1])
    return float(supplies[index - 1] + share * (supplies[index] - supplies[index - 1]))


# ----------------------------------------------------------------------------
# Model card and agreement
# ----------------------------------------------------------------------------

# Parameters of the transfer, set by the macro's operating points and
# drawn anew in every mismatch sample
TRANSFER = ("area_error", "tnf", "tnf2", "core_gain", "gain_tc1", "gain_tc2",
            "core_offset", "core_offset_tc1", "core_offset_tc2",
            "buffer_offset", "buffer_offset_tc1", "buffer_offset_tc2",
            "tap_first", "tap_first_tc1", "tap_first_tc2",
            "tap_step", "tap_step_tc1", "tap_step_tc2")
PARAMETERS = TRANSFER

# Parameters of the supply and the pins, from the model bench, and of the
# transients, fitted to the power-up and kick benches
SUPPLY = ("vdd_min", "vdd_min_tc1", "vdd_min_tc2", "idd", "idd_tc1", "idd_tc2", "idd_off",
          "enable_trip", "trim_trip")
DYNAMIC = ("tau_on", "ugf", "slew_rate", "rout", "isource", "isink")
STATIC = TRANSFER + SUPPLY
CARD = STATIC + DYNAMIC


def model_card(name, parameters, keys=PARAMETERS):
    """A .model line of the Verilog-A module sasket with the parameters named in keys."""
    missing = [key for key in keys if key not in parameters]
    if missing:
        raise MeasureError(f"no model parameter {', '.join(missing)}")
    for key in keys:
        _finite(parameters[key])
    fields = " ".join(f"{key}={parameters[key]:.10g}" for key in keys)
    return f".model {name} sasket {fields}"


def read_card(text):
    """Name and parameters of the one .model card of the module sasket in a SPICE text."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    cards = [line.split() for line in lines if line.lower().startswith(".model")]
    if len(cards) != 1 or len(cards[0]) < 3 or cards[0][2].lower() != "sasket":
        raise MeasureError(f"{len(cards)} .model cards, one of the module sasket needed")
    parameters = {}
    for field in " ".join(cards[0][3:]).replace(" = ", "=").split():
        key, equals, value = field.partition("=")
        try:
            parameters[key] = float(value)
        except ValueError:
            raise MeasureError(f"model field {field} is not key=number") from None
        if not equals or not math.isfinite(parameters[key]):
            raise MeasureError(f"model field {field} is not key=number")
    return cards[0][1], parameters


def read_parameters(path, keys):
    """The `key = value` lines of a parameters.txt that the model bench wrote, for every key."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        key, equals, value = (part.strip() for part in line.partition("="))
        try:
            found[key] = float(value)
        except ValueError:
            raise MeasureError(f"{path.name}: unreadable line {line.strip()!r}") from None
        if not equals or not math.isfinite(found[key]):
            raise MeasureError(f"{path.name}: unreadable line {line.strip()!r}")
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasureError(f"{path.name} holds no {', '.join(missing)}")
    return {key: found[key] for key in keys}


# ----------------------------------------------------------------------------
# Generated parameter files
# ----------------------------------------------------------------------------

GENERATOR = "scripts/model_params.py"


def corner_file(corner, parameters, source, notes=()):
    """SPICE text of one corner's .model card, one parameter a line, after any notes."""
    card = model_card(f"sasket_{corner}", parameters, CARD).split()
    width = max(len(key) for key in CARD)
    body = "\n".join(f"+ {field.partition('=')[0]:<{width}} = {field.partition('=')[2]}"
                     for field in card[3:])
    comments = "".join(f"* {note}\n" for note in notes)
    return (f"* Generated by {GENERATOR} from {source}; do not edit\n{comments}"
            f".model sasket_{corner} sasket\n{body}\n")


def defaults_include(parameters, source, notes=()):
    """Verilog-A macros that model/sasket.va takes as its parameter defaults, after any notes."""
    model_card("defaults", parameters, CARD)
    width = max(len(key) for key in CARD) + len("SASKET_")
    lines = [f"`define {'SASKET_' + key.upper():<{width}} {parameters[key]:.10g}" for key in CARD]
    comments = "".join(f"// {note}\n" for note in notes)
    return (f"// Generated by {GENERATOR} from {source}; do not edit\n{comments}"
            + "\n".join(lines) + "\n")


def spreads_file(samples, source):
    """Text of each mismatch sample's transfer parameters less the samples' mean."""
    matrix = np.asarray([[sample[key] for key in TRANSFER] for sample in samples], dtype=float)
    if matrix.ndim != 2 or len(matrix) < 2 or not np.all(np.isfinite(matrix)):
        raise MeasureError(f"{len(samples)} samples give no spreads")
    deviations = matrix - matrix.mean(axis=0)
    rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in deviations)
    return (f"# Generated by {GENERATOR} from {source}; do not edit\n"
            f"# deviation of each of {len(samples)} mismatch samples from their mean, typ\n"
            f"{' '.join(TRANSFER)}\n{rows}\n")


def read_spreads(text):
    """The rows of a spreads file as one dict of transfer parameters a sample."""
    lines = [line.split() for line in text.splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 3 or tuple(lines[0]) != TRANSFER:
        raise MeasureError("the spreads file has no header of the transfer parameters or no rows")
    samples = []
    for row in lines[1:]:
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"unreadable spreads row {' '.join(row)}") from None
        if len(values) != len(TRANSFER) or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"spreads row of {len(values)} values: {' '.join(row)}")
        samples.append(dict(zip(TRANSFER, values)))
    return samples


def agreement(temps_model, vout_model, temps_macro, vout_macro):
    """Largest difference between two sweeps over the same temperatures, in mV."""
    temps_a = np.asarray(temps_model, dtype=float)
    temps_b = np.asarray(temps_macro, dtype=float)
    vout_a = np.asarray(vout_model, dtype=float)
    vout_b = np.asarray(vout_macro, dtype=float)
    if temps_a.shape != vout_a.shape or temps_b.shape != vout_b.shape or len(temps_a) < 2:
        raise MeasureError("a sweep is empty or ragged")
    if temps_a.shape != temps_b.shape or np.any(np.abs(temps_a - temps_b) > 1e-6):
        raise MeasureError("the model and the macro were swept over different temperatures")
    difference = vout_a - vout_b
    if not np.all(np.isfinite(difference)):
        raise MeasureError("a sweep holds a NaN or an infinity")
    return float(np.max(np.abs(difference))) * 1e3


# ----------------------------------------------------------------------------
# Transfer equations and the trim population
# ----------------------------------------------------------------------------

def transfer_vout(parameters, temp_c, code):
    """VOUT of the model, powered and enabled, from the equations of model/sasket.va.

    Every parameter may be an array of draws, and temp_c and code broadcast
    against them.
    """
    p = parameters
    temp_k = np.asarray(temp_c, dtype=float) + KELVIN
    step = temp_k - (TREF + KELVIN)
    drift = temp_k - (TNOM + KELVIN)
    emission = NF * (1.0 + p["tnf"] * drift + p["tnf2"] * drift ** 2)
    dvbe = emission * BOLTZMANN_OVER_Q * temp_k * np.log(RATIO * (1.0 + p["area_error"]))
    gain = p["core_gain"] * (1.0 + p["gain_tc1"] * step + p["gain_tc2"] * step ** 2)
    core = p["core_offset"] + p["core_offset_tc1"] * step + p["core_offset_tc2"] * step ** 2
    buffer = (p["buffer_offset"] + p["buffer_offset_tc1"] * step
              + p["buffer_offset_tc2"] * step ** 2)
    tap = (p["tap_first"] * (1.0 + p["tap_first_tc1"] * step + p["tap_first_tc2"] * step ** 2)
           - code * p["tap_step"] * (1.0 + p["tap_step_tc1"] * step + p["tap_step_tc2"] * step ** 2))
    return (gain * (dvbe + core) + buffer) / tap


POPULATION_TEMPS = np.arange(-40.0, 125.1, 5.0)
CODES = 64


def trimmed_errors(parameters, temps=POPULATION_TEMPS):
    """Code chosen at 25 C and the worst |error| in C after it, for every draw.

    The code is the one whose VOUT at 25 C lies nearest 2.0 mV/K x T, the
    lower one on a tie, as sasket.measure.choose_code takes it.
    """
    p = {key: np.atleast_1d(np.asarray(parameters[key], dtype=float)) for key in TRANSFER}
    draws = len(p["core_gain"])
    codes = np.arange(CODES, dtype=float)
    at_trim = transfer_vout({key: value[:, None] for key, value in p.items()}, TREF, codes)
    target = SLOPE_IDEAL * (TREF + KELVIN)
    code = np.argmin(np.abs(at_trim - target), axis=1)
    vout = transfer_vout({key: value[:, None] for key, value in p.items()}, temps[None, :],
                         code[:, None].astype(float))
    error = (vout - SLOPE_IDEAL * (temps[None, :] + KELVIN)) / SLOPE_IDEAL
    worst = np.max(np.abs(error), axis=1)
    if worst.shape != (draws,) or not np.all(np.isfinite(worst)):
        raise MeasureError("a draw gave no error after trim")
    return code, worst


# Fewer samples than this give no usable covariance.
LEAST_SAMPLES = 5


def draw_population(nominal, deviations, count, seed):
    """count parameter sets: the nominal ones plus normal deviations with the samples' covariance."""
    if count < 1:
        raise MeasureError(f"{count} draws")
    matrix = np.asarray([[row[key] for key in TRANSFER] for row in deviations], dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] < LEAST_SAMPLES or not np.all(np.isfinite(matrix)):
        raise MeasureError(f"{len(deviations)} mismatch samples are too few for the spreads")
    covariance = np.cov(matrix, rowvar=False)
    generator = np.random.default_rng(seed)
    drawn = generator.multivariate_normal(np.zeros(len(TRANSFER)), covariance, size=count,
                                          method="eigh")
    return {key: nominal[key] + drawn[:, index] for index, key in enumerate(TRANSFER)}


def percentile_error(worst, share=99.865):
    """The share-th percentile of the worst errors, with at least 2,000 draws behind it."""
    worst = np.asarray(worst, dtype=float)
    if worst.ndim != 1 or len(worst) < 2000 or not np.all(np.isfinite(worst)):
        raise MeasureError(f"{worst.size} draws, at least 2000 finite ones needed")
    return float(np.percentile(worst, share))


# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------

def minimise(cost, start, steps, evaluations):
    """Nelder-Mead search for the least cost from start, with initial simplex steps.

    Returns the best point and its cost after at most the given number of
    cost evaluations.
    """
    start = np.asarray(start, dtype=float)
    simplex = [start] + [start + np.eye(len(start))[index] * steps[index]
                         for index in range(len(start))]
    costs = [cost(point) for point in simplex]
    used = len(costs)
    while used < evaluations:
        order = np.argsort(costs)
        simplex = [simplex[index] for index in order]
        costs = [costs[index] for index in order]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        reflected_cost = cost(reflected)
        used += 1
        if reflected_cost < costs[0]:
            expanded = centre + 2.0 * (centre - simplex[-1])
            expanded_cost = cost(expanded)
            used += 1
            if expanded_cost < reflected_cost:
                simplex[-1], costs[-1] = expanded, expanded_cost
            else:
                simplex[-1], costs[-1] = reflected, reflected_cost
        elif reflected_cost < costs[-2]:
            simplex[-1], costs[-1] = reflected, reflected_cost
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_cost = cost(contracted)
            used += 1
            if contracted_cost < costs[-1]:
                simplex[-1], costs[-1] = contracted, contracted_cost
            else:
                for index in range(1, len(simplex)):
                    simplex[index] = simplex[0] + 0.5 * (simplex[index] - simplex[0])
                    costs[index] = cost(simplex[index])
                    used += 1
    best = int(np.argmin(costs))
    return simplex[best], float(costs[best])
