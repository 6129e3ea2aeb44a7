#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# population.py    Model error after trim over a large population
# ----------------------------------------------------------------------------
"""python3 benches/population.py, run by signoff as a command bench.

The corner's committed parameters (model/corners/CORNER.spice) are spread by
draws from the covariance of the model bench's mismatch samples
(model/spreads.txt), and each draw is trimmed at 25 C and swept from -40 to
125 C by the model's transfer equations.  A few draws are also simulated
with the compiled model, which must give the same VOUT.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import ROOT, Session, report, set_code              # noqa: E402
from sasket.measure import MeasureError                               # noqa: E402
from sasket.model import (CARD, TRANSFER, draw_population, model_card,  # noqa: E402
                          percentile_error, read_card, read_spreads, transfer_vout,
                          trimmed_errors)
from sasket.spice import FALLBACK, SpiceError                         # noqa: E402

# The typical corner's samples give the spreads at every corner, because the
# model bench's mismatch run is at typ only.
DRAWS = 4000
SEED = 1

# Draws simulated with the compiled model, and the largest difference from
# the equations that is taken as agreement: the solver's own error is
# about reltol x VOUT, 0.6 uV at reltol 1e-6.
CHECKED = 3
CHECK_TEMPS = (-40.0, 25.0, 125.0)
CHECK_MATCH = 10e-6

DECK = """* population: compiled model of one draw
.include {header}
VSUP    VDD 0 {vdd:g}
VEN     EN 0 {vdd:g}
{trims}
NSASKET VDD 0 VOUT EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sasket_draw
CLOAD   VOUT 0 10p
{card}
.end
"""


def simulated(folder, parameters, code, vdd):
    trims = "\n".join(f"VT{bit}     TRIM{bit} 0 0" for bit in range(6))
    text = DECK.format(header=os.environ["SIGNOFF_HEADER"], vdd=vdd, trims=trims,
                       card=model_card("sasket_draw", parameters, CARD))
    session = Session(text, folder, f"draw_{code}")
    try:
        set_code(session, code, vdd, "vt{bit} dc")
        vout = []
        for temp in CHECK_TEMPS:
            session.command(f"option temp={temp:g}")
            if FALLBACK.search(session.command("op")):
                raise SpiceError("the model's operating point was solved as a transient")
            vout.append(session.value("v(vout)"))
    finally:
        session.close()
    return np.array(vout)


def population(env):
    corner = env.get("SIGNOFF_CORNER", "")
    vdd = float(env["SIGNOFF_VDD"])
    card = ROOT / "model" / "corners" / f"{corner}.spice"
    spreads = ROOT / "model" / "spreads.txt"
    for path in (card, spreads):
        if not path.exists():
            raise MeasureError(f"{path.relative_to(ROOT)} is missing")
    _, nominal = read_card(card.read_text())
    missing = [key for key in CARD if key not in nominal]
    if missing:
        raise MeasureError(f"{card.name} holds no {', '.join(missing)}")
    deviations = read_spreads(spreads.read_text())

    draws = draw_population(nominal, deviations, DRAWS, SEED)
    codes, worst = trimmed_errors(draws)

    difference = 0.0
    for index in range(CHECKED):
        parameters = dict(nominal, **{key: float(draws[key][index]) for key in TRANSFER})
        expected = transfer_vout(parameters, np.array(CHECK_TEMPS), codes[index])
        got = simulated(env["SIGNOFF_DIR"], parameters, int(codes[index]), vdd)
        difference = max(difference, float(np.max(np.abs(got - expected))))
    if difference > CHECK_MATCH:
        raise MeasureError(f"the compiled model and its equations differ by "
                           f"{difference * 1e6:.1f} uV")

    return {"error_c": percentile_error(worst), "worst_c": float(np.max(worst)),
            "median_c": float(np.median(worst)), "draws": len(worst),
            "samples": len(deviations), "lowest_code": int(np.min(codes)),
            "highest_code": int(np.max(codes)), "equation_match_uv": difference * 1e6}


def main():
    def run():
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
        return population(dict(os.environ))

    return report("population", run)


if __name__ == "__main__":
    sys.exit(main())
