#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kick.py    Sampling kick on the transistors and on the model
# ----------------------------------------------------------------------------
"""python3 benches/kick.py, run by signoff as a command bench.

A discharged 4 pF sampling capacitor is connected to VOUT at 1 us, first on
the transistors and then on the Verilog-A model with the corner's committed
parameter file in the same fixture.  The trim code is SIGNOFF_CODE where
signoff sets it, else 32.  The transistors' figures keep the names of the old
deck bench, and the model's carry the prefix model_.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import (KICK_TRAN, ROOT, T_KICK, bench_code, environment,  # noqa: E402
                          kick_circuit, record_vout, report)
from sasket.measure import TRIM_REACH, check_alive, kick_figures, relative_error  # noqa: E402
from sasket.spice import SpiceError                                            # noqa: E402


def alive_reach(code):
    """The alive check's reach, widened by up to 0.15 % a step for a code away from 32."""
    return TRIM_REACH + 0.0015 * abs(code - 32)


# live state of the transistors: VBP held near its operating point
NODESET = ".nodeset v(xb.xdut.vbp)={vdd-0.5}"

# The model takes the place of the macro's top level, so the fixture, its
# trim and enable pins and the kit's switch stay as they are.
MODEL_TOP = """
.include {card}
.subckt sasket VDD VSS VOUT EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
NMODEL VDD VSS VOUT EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sasket_{corner}
.ends sasket
"""


def parameter_file(corner):
    return ROOT / "model" / "corners" / f"{corner}.spice"


def record(env, name, title, body, top=None):
    """VOUT over the kick, solved from a DC state, as a table NAME.txt."""
    return record_vout(env, name, title, body, KICK_TRAN, top)


def transistors(env, code):
    time, vout = record(env, "kick", "kick: discharged 4 pF sampling capacitor at 1 us",
                        kick_circuit(code) + NODESET)
    check_alive([float(env["SIGNOFF_TEMP"])], [vout[-1]], alive_reach(code))
    return kick_figures(time, vout, T_KICK)


def model(env, code):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    card = parameter_file(corner)
    if not card.exists():
        raise SpiceError(f"no model parameter file for corner {corner}: {card} is missing")
    top = MODEL_TOP.format(card=card, corner=corner)
    time, vout = record(env, "kick_model", "kick: the model at the sampling kick",
                        kick_circuit(code), top)
    check_alive([float(env["SIGNOFF_TEMP"])], [vout[-1]], alive_reach(code))
    return kick_figures(time, vout, T_KICK)


def kick(env):
    code = bench_code()
    figures = transistors(env, code)
    fitted = model(env, code)
    figures.update({f"model_{key}": value for key, value in fitted.items()})
    figures["model_droop_error_pct"] = relative_error(fitted["droop_mv"], figures["droop_mv"])
    figures["model_settle_error_pct"] = relative_error(fitted["settle_us"], figures["settle_us"])
    return figures


def main():
    return report("kick", lambda: kick(environment()))


if __name__ == "__main__":
    sys.exit(main())
