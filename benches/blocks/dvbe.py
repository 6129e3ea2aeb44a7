#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dvbe.py    Delta VBE of the clusters over -40 to 125 C
# ----------------------------------------------------------------------------
"""python3 benches/blocks/dvbe.py, a command bench of the block runs.

Each temperature is one operating point at reltol 1e-6 from the live
nodeset, solved by the starts of solve().  A plain deck's operating points
stalled for over 20 minutes in gmin stepping on the schematic core with 160
leakage devices on node A.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sasket.bench import (MACRO, Session, deck, environment, report,  # noqa: E402
                          temperature_sweep)
from sasket.measure import hot_end_deviation, quadratic_residual, value_at  # noqa: E402

TEMPS = np.arange(-40.0, 125.1, 5.0)
MID_CODE = 32
PROBE = "v(xb.xdut.va)-v(xb.xdut.xcore.e2)"


def dvbe(env):
    vdd = float(env["SIGNOFF_VDD"])
    session = Session(deck("dvbe: delta VBE of the clusters over -40 to 125 C", env, MACRO),
                      env["SIGNOFF_DIR"], "dvbe")
    try:
        values = temperature_sweep(session, TEMPS, MID_CODE, vdd, "dvbe", PROBE)
    finally:
        session.close()
    return {"dvbe_25c_mv": value_at(TEMPS, values, 25.0) * 1e3,
            "quadratic_residual_uv": quadratic_residual(TEMPS, values) * 1e6,
            "hot_deviation_uv": hot_end_deviation(TEMPS, values) * 1e6}


def main():
    return report("dvbe", lambda: dvbe(environment()))


if __name__ == "__main__":
    sys.exit(main())
