#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# transfer.py    VOUT over -40 to 125 C at mid trim code
# ----------------------------------------------------------------------------
"""python3 benches/transfer.py, run by signoff as a command bench.

Each temperature is one operating point at reltol 1e-6 from the live
nodeset, solved by the starts of solve().  With leakage devices on node A a
plain operating point fell back to a transient at one temperature of 34,
where plain Newton from the nodeset converged at once.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import (MACRO, Session, deck, environment, report,  # noqa: E402
                          temperature_sweep)
from sasket.measure import check_alive, transfer_figures               # noqa: E402

TEMPS = np.arange(-40.0, 125.1, 5.0)
MID_CODE = 32


def transfer(env):
    session = Session(deck("transfer: VOUT over -40 to 125 C at code 32", env, MACRO),
                      env["SIGNOFF_DIR"], "transfer")
    try:
        vout = temperature_sweep(session, TEMPS, MID_CODE, float(env["SIGNOFF_VDD"]),
                                 "transfer")
    finally:
        session.close()
    check_alive(TEMPS, vout)
    return transfer_figures(TEMPS, vout)


def main():
    return report("transfer", lambda: transfer(environment()))


if __name__ == "__main__":
    sys.exit(main())
