#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    Verilog-A model from block figures, against the transistors
# ----------------------------------------------------------------------------
"""python3 benches/model.py, run by signoff as a command bench.

The block figures come from operating points of the macro in one ngspice
session, so in a mismatch run they all belong to the sample's draw.  The
compiled model (signoff loads it from the [spice] osdi list) then chooses
the trim code at 25 C and sweeps -40 to 125 C.  Without mismatch the macro
is swept at the same code and the two are compared.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import (MACRO, Session, dc_point, deck, environment, report,  # noqa: E402
                          set_code, temperature_sweep)
from sasket.measure import check_alive, choose_code, ideal_vout, temperature_error  # noqa: E402
from sasket.model import (MID_CODE, TREF, agreement, block_figures, gain_curve,  # noqa: E402
                          model_card, pair_fit, tap_line)
from sasket.spice import FALLBACK, SpiceError, read_table  # noqa: E402

# ----------------------------------------------------------------------------
# Block figures of the macro
# ----------------------------------------------------------------------------

TAPS = 64
PROBES = {"va": "v(xb.xdut.va)", "vb": "v(xb.xdut.vb)", "ve2": "v(xb.xdut.xcore.e2)",
          "vptat": "v(xb.xdut.vptat)", "fb": "v(xb.xdut.fb)", "vout": "v(vout)"}
STRING = {f"t{code}": f"v(xb.xdut.xtrim.t{code})" for code in range(TAPS)}

# Three temperatures give the pair's temperature terms and the core gain's
# curvature.
CURVE_TEMPS = (TREF, -40.0, 125.0)

# A mismatch sample beyond the trim's reach is measured, not stopped.
DEAD = 0.25

# FB is a gate, so the selected tap and FB differ by the switch tree's
# leakage alone, microvolts at 25 C.
TAP_MATCH = 20e-6


def block_parameters(session, vdd):
    """Model parameters of one draw, and the block figures at every temperature.

    The network's taps are node voltages of the string, read at the 25 C
    point: no DC current leaves the string, so one solution gives the ratio
    at every code.
    """
    points = {}
    for temp in CURVE_TEMPS:
        probes = dict(PROBES, **STRING) if temp == TREF else PROBES
        nodes = dc_point(session, temp, MID_CODE, vdd, probes)
        check_alive([temp], [nodes["vout"]], reach=DEAD)
        points[temp] = block_figures(nodes)
        if temp == TREF:
            taps = np.array([nodes[name] for name in STRING]) / nodes["vout"]
            if abs(nodes[f"t{MID_CODE}"] - nodes["fb"]) > TAP_MATCH:
                raise SpiceError(f"FB lies {(nodes['fb'] - nodes[f't{MID_CODE}']) * 1e6:.1f} uV "
                                 f"from tap t{MID_CODE}: code {MID_CODE} selects another tap")

    temps = list(points)
    parameters = pair_fit(temps, [points[temp]["dvbe"] for temp in temps])
    parameters.update(gain_curve(temps, [points[temp]["core_gain"] for temp in temps]))
    parameters.update(tap_line(np.arange(TAPS), taps))
    parameters["core_offset"] = points[TREF]["core_offset"]
    parameters["buffer_offset"] = points[TREF]["buffer_offset"]
    return parameters, points, taps


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

MODEL = """
VSUP    SUP 0 {vdd:g}
RSUP    SUP VDD 1
{trims}
NSASKET VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sasket_blocks
CLOAD   VOUT 0 10p
{card}
"""


def model_session(folder, name, parameters, vdd):
    trims = "\n".join(f"VT{bit}     C{bit} 0 0\nRT{bit}     C{bit} TRIM{bit} 1k" for bit in range(6))
    body = MODEL.format(vdd=vdd, trims=trims, card=model_card("sasket_blocks", parameters))
    return Session(f"* {name}: Verilog-A model of the macro\n{body}.end\n", folder, name)


# trim sources of the model deck
MODEL_TRIM = "vt{bit} dc"


def model_vout(session, temp, code, vdd):
    set_code(session, code, vdd, MODEL_TRIM)
    session.command(f"option temp={temp:g}")
    reply = session.command("op")
    if FALLBACK.search(reply):
        raise SpiceError("the model's operating point was solved as a transient")
    return session.value("v(vout)")


SWEEP = np.arange(-40.0, 125.1, 5.0)


def model_sweep(session, code, vdd):
    set_code(session, code, vdd, MODEL_TRIM)
    session.command("set wr_singlescale")
    session.command("set wr_vecnames")
    session.command(f"dc temp {SWEEP[0]:g} {SWEEP[-1]:g} 5")
    session.command("wrdata model_trimmed.txt v(vout)")
    temps, vout = read_table(Path(session.folder) / "model_trimmed.txt", ["v(vout)"])
    if len(temps) != len(SWEEP) or np.any(np.abs(temps - SWEEP) > 1e-6):
        raise SpiceError("the model's sweep did not run over -40 to 125 C in 5 C steps")
    return temps, vout


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# The macro is swept in 10 C steps with both ends, which keeps the run
# short; the model's 5 C sweep holds every one of these points.
MACRO_SWEEP = np.append(np.arange(-40.0, 120.1, 10.0), 125.0)


def model(env):
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    population = bool(os.environ.get("SIGNOFF_SEED"))
    macro = Session(deck("model: block figures and sweep of the macro", env, MACRO),
                    folder, "macro")
    try:
        parameters, points, taps = block_parameters(macro, vdd)

        # code chosen by the model, as the trim bench chooses it
        chooser = model_session(folder, "model_code", parameters, vdd)
        try:
            code, _ = choose_code(lambda code: model_vout(chooser, TREF, code, vdd),
                                  float(ideal_vout(TREF)))
        finally:
            chooser.close()

        # the string's own ratio at the chosen code
        line_tap = parameters["tap_first"] - code * parameters["tap_step"]
        parameters["tap_first"] = taps[code] + code * parameters["tap_step"]

        sweeper = model_session(folder, "model_sweep", parameters, vdd)
        try:
            temps, vout_model = model_sweep(sweeper, code, vdd)
        finally:
            sweeper.close()

        figures = {}
        if not population:
            vout_macro = temperature_sweep(macro, MACRO_SWEEP, code, vdd, "macro_trimmed")
            check_alive(MACRO_SWEEP, vout_macro, reach=DEAD)
            shared = np.isin(SWEEP, MACRO_SWEEP)
            figures["agreement_mv"] = agreement(temps[shared], vout_model[shared],
                                                MACRO_SWEEP, vout_macro)
    finally:
        macro.close()

    figures.update({
        "trim_error_c": abs(temperature_error(temps, vout_model)),
        "code": code,
        "network_line_error_ppm": (line_tap / taps[code] - 1.0) * 1e6,
        "dvbe_25c_mv": points[TREF]["dvbe"] * 1e3,
        "area_error_pct": parameters["area_error"] * 100,
        "tnf_ppm_per_k": parameters["tnf"] * 1e6,
        "core_gain": parameters["core_gain"],
        "gain_tc1_ppm_per_k": parameters["gain_tc1"] * 1e6,
        "gain_tc2_ppm_per_k2": parameters["gain_tc2"] * 1e6,
        "core_offset_mv": parameters["core_offset"] * 1e3,
        "buffer_offset_mv": parameters["buffer_offset"] * 1e3,
    })
    return figures


def main():
    return report("model", lambda: model(environment()))


if __name__ == "__main__":
    sys.exit(main())
