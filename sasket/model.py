# ----------------------------------------------------------------------------
# model.py    Verilog-A model parameters from block figures
# ----------------------------------------------------------------------------

import math

import numpy as np

from sasket.measure import KELVIN, MeasureError, finite_pairs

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


def gain_curve(temps_c, gains, tref=TREF):
    """core_gain, gain_tc1 and gain_tc2 of the quadratic about tref through the points.

    Three points give the quadratic exactly; more are fitted by least squares.
    """
    temps, values = finite_pairs(temps_c, gains)
    second, first, zero = np.polyfit(temps - tref, values, 2)
    if zero <= 0:
        raise MeasureError(f"core gain of {zero:.4g} at {tref:g} C")
    return {"core_gain": float(zero), "gain_tc1": float(first / zero),
            "gain_tc2": float(second / zero)}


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


# ----------------------------------------------------------------------------
# Model card and agreement
# ----------------------------------------------------------------------------

PARAMETERS = ("area_error", "tnf", "tnf2", "core_gain", "gain_tc1", "gain_tc2", "core_offset",
              "buffer_offset", "tap_first", "tap_step")


def model_card(name, parameters):
    """A .model line of the Verilog-A module sasket with every block parameter."""
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise MeasureError(f"no model parameter {', '.join(missing)}")
    for key in PARAMETERS:
        _finite(parameters[key])
    fields = " ".join(f"{key}={parameters[key]:.10g}" for key in PARAMETERS)
    return f".model {name} sasket {fields}"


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
