#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    Verilog-A model from block figures, against the transistors
# ----------------------------------------------------------------------------
"""python3 benches/model.py, run by signoff as a command bench.

The block figures come from operating points of the macro in one ngspice
session, so in a mismatch run they all belong to the sample's draw.  The
compiled model (signoff loads it from the [spice] osdi list) then chooses
the trim code at 25 C and sweeps -40 to 125 C.  Without mismatch the bench
also measures the supply and the pins, and compares the model with the
macro at temperatures and codes that set no parameter.  Every parameter
found is written to parameters.txt, which scripts/model_params.py reads.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import (CHAIN_SPARSE, FROM_GUESS, STARTS, Session, deck,  # noqa: E402
                          environment, report, set_code, solve)
from sasket.measure import check_alive, choose_code, ideal_vout, temperature_error  # noqa: E402
from sasket.model import (MID_CODE, STATIC, TRANSFER, TREF, agreement,  # noqa: E402
                          block_figures, current_curve, gain_curve, lowest_supply,
                          model_card, offset_curve, pair_fit, supply_curve, switching_point,
                          tap_curve, tap_line)
from sasket.spice import (DC_OPTIONS, FALLBACK, SpiceError, check_tight, read_table,  # noqa: E402
                          tolerances)

# ----------------------------------------------------------------------------
# Operating points of the macro
# ----------------------------------------------------------------------------

# The enable pin follows the supply through its own source, which pulls it
# to 0 V for the off state; in a transient it falls at 1 us.
CIRCUIT = """
VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
VEN   ENABLE SUP dc 0 pwl(0 0 1u 0 1.01u {-vdd})
XB    SUP VOUT SMP ENABLE bench_top
.nodeset v(xb.xdut.vbp)={vdd-0.5}
"""

TAPS = 64
PROBES = {"va": "v(xb.xdut.va)", "vb": "v(xb.xdut.vb)", "ve2": "v(xb.xdut.xcore.e2)",
          "vptat": "v(xb.xdut.vptat)", "fb": "v(xb.xdut.fb)", "vout": "v(vout)",
          "idd": "-i(vsup)"}
STRING = {f"t{code}": f"v(xb.xdut.xtrim.t{code})" for code in range(TAPS)}

# Three temperatures give the pair's temperature terms and the quadratics
# of the gain, the offsets, the taps and the supply current.
CURVE_TEMPS = (TREF, -40.0, 125.0)

# A mismatch sample beyond the trim's reach is measured, not stopped.
DEAD = 0.25

# FB is a gate, so the selected tap and FB differ by the switch tree's
# leakage alone, microvolts at 25 C and tens of microvolts at 125 C.
TAP_MATCH = 100e-6


# A point that no fresh start solves is stepped from a solved temperature
# near it by a DC sweep of temperature in steps of at most 5 C, each point
# starting from the one before, as the transfer sweeps run: in the model
# bench's 40 samples at typ, three points at 125 C found no fresh solution
# (one of them after 311 s of gmin stepping on the sparse solver).
SWEEP_STEP = 5.0


def macro_point(session, temp, code, probes, supply, enable=True, tight=True,
                starts=FROM_GUESS, near=None):
    """Named values of one operating point at a supply, solved as a DC state."""
    def setup_at(at):
        def setup(session):
            if tight:
                session.command(DC_OPTIONS)
            set_code(session, code, supply)
            for source in ("vsup", "vsmp"):
                session.command(f"alter {source} dc={supply:g}")
            session.command(f"alter ven dc={0.0 if enable else -supply:g}")
            session.command(f"option temp={at:g}")
        return setup

    try:
        solve(session, "op", setup_at(temp), starts)
    except SpiceError as fresh:
        if near is None or near == temp:
            raise
        steps = math.ceil(abs(temp - near) / SWEEP_STEP)
        try:
            solve(session, f"dc temp {near:g} {temp:g} {(temp - near) / steps:g}",
                  setup_at(near), starts)
        except SpiceError as stepped:
            raise SpiceError(f"{fresh}; from {near:g} C: {stepped}") from None
        if tight:
            check_tight(tolerances(session.command("option")))
        return swept_point(session, probes, temp, steps)
    if tight:
        check_tight(tolerances(session.command("option")))
    return {name: session.value(expression) for name, expression in probes.items()}


def swept_point(session, probes, temp, steps):
    """Named values at the last point of a DC sweep of temperature."""
    scale, values = sweep_end(session, probes)
    if len(scale) != steps + 1 or abs(scale[-1] - temp) > 1e-6:
        raise SpiceError(f"the sweep to {temp:g} C ran {len(scale)} points ending at "
                         f"{scale[-1]:g} C, not {steps + 1} ending there")
    return values


def sweep_end(session, probes):
    """The scale of the last DC sweep and the named values at its last point, from wrdata."""
    names = list(probes)
    vectors = [f"sasket_p{index}" for index in range(len(names))]
    for vector, name in zip(vectors, names):
        session.command(f"let {vector} = {probes[name]}")
    path = Path(session.folder) / "sweep_end.txt"
    path.unlink(missing_ok=True)
    session.command("set wr_singlescale")
    session.command("set wr_vecnames")
    session.command(f"wrdata {path.name} {' '.join(vectors)}")
    scale, *columns = read_table(path, vectors)
    return scale, {name: float(np.real(column[-1])) for name, column in zip(names, columns)}


def block_parameters(session, vdd):
    """Transfer parameters of one draw, the block figures and the taps at each temperature.

    The network's taps are node voltages of the string: no DC current
    leaves the string, so one solution gives the ratio at every code.
    """
    points, taps = {}, {}
    for temp in CURVE_TEMPS:
        nodes = macro_point(session, temp, MID_CODE, dict(PROBES, **STRING), vdd, near=TREF)
        check_alive([temp], [nodes["vout"]], reach=DEAD)
        points[temp] = dict(block_figures(nodes), idd=nodes["idd"])
        taps[temp] = np.array([nodes[name] for name in STRING]) / nodes["vout"]
        if abs(nodes[f"t{MID_CODE}"] - nodes["fb"]) > TAP_MATCH:
            raise SpiceError(f"FB lies {(nodes['fb'] - nodes[f't{MID_CODE}']) * 1e6:.1f} uV "
                             f"from tap t{MID_CODE} at {temp:g} C: code {MID_CODE} selects "
                             f"another tap")

    temps = list(points)
    figure = {name: [points[temp][name] for temp in temps] for name in points[TREF]}
    parameters = pair_fit(temps, figure["dvbe"])
    parameters.update(gain_curve(temps, figure["core_gain"]))
    parameters.update(offset_curve("core_offset", temps, figure["core_offset"]))
    parameters.update(offset_curve("buffer_offset", temps, figure["buffer_offset"]))
    parameters.update(tap_curve(temps, [tap_line(np.arange(TAPS), taps[temp]) for temp in temps]))
    parameters.update(current_curve(temps, figure["idd"]))
    return parameters, points, taps


# ----------------------------------------------------------------------------
# Supply and pins of the macro
# ----------------------------------------------------------------------------

# VOUT counts as valid within 1 mV of its value at the corner's supply.  The
# supply is swept downwards from the live state, so each point starts from
# the last and the sweep stays on the live branch, and it stops at 0.6 V,
# where the core cannot run.  The trim pins stay at the corner's levels,
# which only drive gates.  The sweep runs at 25 C and at -40 C, where the
# core needs the most headroom.  Points where the core has collapsed are
# slow to solve (at 125 C one sweep in 5 mV steps took over ten minutes of
# CPU time, at 25 C one or two), so the steps are 20 mV and the crossing
# of the band is interpolated.
VALID_BAND = 1e-3
SUPPLY_LOW = 0.6
SUPPLY_STEP = 20e-3
SUPPLY_TEMPS = (TREF, -40.0)


def supply_sweep(session, temp, vdd):
    def setup(session):
        set_code(session, MID_CODE, vdd)
        session.command(f"option temp={temp:g}")

    full = macro_point(session, temp, MID_CODE, {"vout": "v(vout)"}, vdd, tight=False)["vout"]
    check_alive([temp], [full], reach=DEAD)
    solve(session, f"dc vsup {vdd:g} {SUPPLY_LOW:g} {-SUPPLY_STEP:g}", setup, FROM_GUESS)
    name = f"supply_{temp:g}.txt"
    session.command(f"wrdata {name} v(vout)")
    supplies, vout = read_table(Path(session.folder) / name, ["v(vout)"])
    if abs(vout[0] - full) > VALID_BAND:
        raise SpiceError(f"the supply sweep at {temp:g} C starts at {vout[0] * 1e3:.1f} mV, "
                         f"not at the live {full * 1e3:.1f} mV")
    return lowest_supply(supplies, vout, VALID_BAND)


def supply_parameters(session, vdd):
    """vdd_min and its slope, and VOUT and the supply current with EN low."""
    session.command("set wr_singlescale")
    session.command("set wr_vecnames")
    floors = [supply_sweep(session, temp, vdd) for temp in SUPPLY_TEMPS]
    parameters = supply_curve(SUPPLY_TEMPS, floors)

    off = off_point(session, vdd)
    if abs(off["vout"]) < OFF_VOUT and 0 <= off["idd"] < OFF_CURRENT:
        parameters["idd_off"] = off["idd"]
    return parameters, floors, off


# EN low: ENABLE is SUP less the corner's supply.  With every node at a rail
# through leakage alone, no start solved the point at slow_cold or slow_hot,
# so it is then reached by a DC sweep of ENABLE from the live state down in
# twenty steps, each point starting from the one before.  With the buffer's
# short D3 mirror that sweep too stopped at slow_cold, near the EN
# inverters' switching point, so the last resort reads the off state 100 us
# after EN falls in a transient from the live state, as the power bench
# does (17 s at slow_cold).
EN_STEPS = 20
OFF_END = 101e-6
OFF_TRAN = f"tran 20n {OFF_END * 1e6:g}u 0 100n"


def off_point(session, vdd):
    """VOUT and the supply current with EN low, at 25 C and the middle code."""
    probes = {"vout": "v(vout)", "idd": "-i(vsup)"}
    try:
        return macro_point(session, TREF, MID_CODE, probes, vdd, enable=False, tight=False,
                           starts=STARTS + (CHAIN_SPARSE,))
    except SpiceError as fresh:
        def setup(session):
            set_code(session, MID_CODE, vdd)
            session.command(f"option temp={TREF:g}")

        try:
            solve(session, f"dc ven 0 {-vdd:g} {-vdd / EN_STEPS:g}", setup, FROM_GUESS)
        except SpiceError as swept:
            try:
                solve(session, OFF_TRAN, setup)
            except SpiceError as settled:
                raise SpiceError(f"{fresh}; from EN high: {swept}; after EN falls: "
                                 f"{settled}") from None
            scale, values = sweep_end(session, probes)
            if abs(scale[-1] - OFF_END) > 1e-9:
                raise SpiceError(f"the EN transient ended at {scale[-1]:g} s, not at "
                                 f"{OFF_END:g} s")
            return values
        scale, values = sweep_end(session, probes)
        if len(scale) != EN_STEPS + 1 or abs(scale[-1] + vdd) > 1e-9:
            raise SpiceError(f"the EN sweep ran {len(scale)} points ending at {scale[-1]:g} V")
        return values


# A macro whose VOUT and supply current stay above these with EN low has not
# turned off; its off current is then not a parameter, and the generator
# keeps the budget's figure.
OFF_VOUT = 5e-3
OFF_CURRENT = 10e-6


# The first trim inverter in the network and a kit inverter as the first
# stage of the EN buffer, each swept on its own at 25 C.
PINS = """
VPSUP   PSUP 0 {vdd}
VPIN    PIN 0 0
VPOUT   POUT 0 0.6
XPTRIM  PSUP 0 POUT PFB PIN 0 0 0 0 0 trim_network
XPEN    PENB PIN PSUP 0 sg13g2_inv_1
"""


def pin_parameters(env, vdd):
    folder = Path(env["SIGNOFF_DIR"])
    session = Session(deck("model: switching points of the trim and enable inputs", env, PINS),
                      folder, "pins")
    try:
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        session.command(f"option temp={TREF:g}")
        session.command(f"dc vpin 0 {vdd:g} 1m")
        session.command("wrdata pins.txt v(xptrim.trim0b) v(penb)")
    finally:
        session.close()
    vin, trim, enable = read_table(folder / "pins.txt", ["v(xptrim.trim0b)", "v(penb)"])
    return {"trim_trip": switching_point(vin, trim, vdd),
            "enable_trip": switching_point(vin, enable, vdd)}


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

MODEL = """
VSUP    SUP 0 {vdd:g}
RSUP    SUP VDD 1
VEN     EN 0 {vdd:g}
{trims}
NSASKET VDD 0 VOUT EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sasket_blocks
CLOAD   VOUT 0 10p
{card}
"""


def model_session(folder, name, parameters, vdd, keys):
    trims = "\n".join(f"VT{bit}     C{bit} 0 0\nRT{bit}     C{bit} TRIM{bit} 1k" for bit in range(6))
    body = MODEL.format(vdd=vdd, trims=trims, card=model_card("sasket_blocks", parameters, keys))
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
# Agreement
# ----------------------------------------------------------------------------

# None of these points set a parameter: the fit takes -40, 25 and 125 C at
# code 32, and the ends of the code range are compared beside the chosen
# code.
CHECK_TEMPS = (-35.0, 5.0, 30.0, 80.0, 105.0, 120.0)
END_CODES = (0, 63)
END_TEMPS = (-35.0, 120.0)


def check_points(code):
    points = [(temp, code) for temp in CHECK_TEMPS]
    return points + [(temp, end) for end in END_CODES if end != code for temp in END_TEMPS]


def compare(macro, folder, parameters, keys, code, vdd):
    points = check_points(code)
    vout_macro = []
    for temp, point_code in points:
        value = macro_point(macro, temp, point_code, {"vout": "v(vout)"}, vdd, near=TREF)["vout"]
        vout_macro.append(value)
    session = model_session(folder, "model_check", parameters, vdd, keys)
    try:
        vout_model = [model_vout(session, temp, point_code, vdd) for temp, point_code in points]
    finally:
        session.close()
    rows = np.array([(temp, point_code, model, transistors) for (temp, point_code), model,
                     transistors in zip(points, vout_model, vout_macro)])
    np.savetxt(Path(folder) / "agreement.txt", rows, fmt="%.10e",
               header="temp code model macro", comments=" ")
    index = np.arange(len(points), dtype=float)
    return agreement(index, vout_model, index, vout_macro)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def write_parameters(folder, parameters, keys):
    lines = [f"{key} = {parameters[key]:.12g}" for key in keys]
    (Path(folder) / "parameters.txt").write_text("\n".join(lines) + "\n")


def model(env):
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    population = bool(os.environ.get("SIGNOFF_SEED"))
    macro = Session(deck("model: block figures and checks of the macro", env, CIRCUIT),
                    folder, "macro")
    try:
        parameters, points, taps = block_parameters(macro, vdd)
        keys = TRANSFER
        if not population:
            supply, floors, off = supply_parameters(macro, vdd)
            parameters.update(supply)
            parameters.update(pin_parameters(env, vdd))
            keys = tuple(key for key in STATIC if key in parameters)

        # code chosen by the model, as the trim bench chooses it
        chooser = model_session(folder, "model_code", parameters, vdd, keys)
        try:
            code, _ = choose_code(lambda code: model_vout(chooser, TREF, code, vdd),
                                  float(ideal_vout(TREF)))
        finally:
            chooser.close()

        sweeper = model_session(folder, "model_sweep", parameters, vdd, keys)
        try:
            temps, vout_model = model_sweep(sweeper, code, vdd)
        finally:
            sweeper.close()

        # Only typ is judged, and the comparison's ten tight points would
        # double the bench at the other corners.
        figures = {}
        if not population and os.environ.get("SIGNOFF_CORNER") == "typ":
            figures["agreement_mv"] = compare(macro, folder, parameters, keys, code, vdd)
    finally:
        macro.close()
    write_parameters(folder, parameters, keys)

    line = parameters["tap_first"] - code * parameters["tap_step"]
    figures.update({
        "trim_error_c": abs(temperature_error(temps, vout_model)),
        "code": code,
        "network_line_error_ppm": (line / taps[TREF][code] - 1.0) * 1e6,
        "dvbe_25c_mv": points[TREF]["dvbe"] * 1e3,
        "area_error_pct": parameters["area_error"] * 100,
        "tnf_ppm_per_k": parameters["tnf"] * 1e6,
        "core_gain": parameters["core_gain"],
        "gain_tc1_ppm_per_k": parameters["gain_tc1"] * 1e6,
        "gain_tc2_ppm_per_k2": parameters["gain_tc2"] * 1e6,
        "core_offset_mv": parameters["core_offset"] * 1e3,
        "core_offset_tc1_uv_per_k": parameters["core_offset_tc1"] * 1e6,
        "buffer_offset_mv": parameters["buffer_offset"] * 1e3,
        "buffer_offset_tc1_uv_per_k": parameters["buffer_offset_tc1"] * 1e6,
        "tap_first_tc1_ppm_per_k": parameters["tap_first_tc1"] * 1e6,
        "tap_step_tc1_ppm_per_k": parameters["tap_step_tc1"] * 1e6,
        "idd_ua": parameters["idd"] * 1e6,
    })
    if not population:
        figures.update({
            "vdd_min_25c_mv": floors[0] * 1e3,
            "vdd_min_cold_mv": floors[1] * 1e3,
            "idd_en_low_ua": off["idd"] * 1e6,
            "vout_en_low_mv": off["vout"] * 1e3,
            "trim_trip_pct": parameters["trim_trip"] * 100,
            "enable_trip_pct": parameters["enable_trip"] * 100,
        })
    return figures


def main():
    return report("model", lambda: model(environment()))


if __name__ == "__main__":
    sys.exit(main())
