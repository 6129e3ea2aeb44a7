#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# line.py    VOUT over a supply sweep of 1.08 to 1.32 V
# ----------------------------------------------------------------------------
"""python3 benches/line.py, run by signoff as a command bench.

Each supply is one operating point solved as a DC state by the starts of
solve(), because the first point of a DC sweep does not start from the
nodeset and stalled on the extracted core at slow_cold.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import Session, deck, environment, report, solve   # noqa: E402
from sasket.measure import line_shift                                 # noqa: E402

CIRCUIT = """
VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
XB    SUP VOUT SMP SUP bench_top
.nodeset v(xb.xdut.vbp)={vdd-0.5}
"""

SUPPLIES = [round(1.08 + 0.02 * step, 2) for step in range(13)]


def sweep(session, supplies=SUPPLIES):
    """VOUT at each supply; the reset of each start drops the alter, so it is set again."""
    vout = []
    for volts in supplies:
        solve(session, "op", lambda session: session.command(f"alter vsup dc={volts:g}"))
        vout.append(session.value("v(vout)"))
    return vout


def line(env):
    session = Session(deck("line: VOUT over the supply", env, CIRCUIT), env["SIGNOFF_DIR"], "line")
    try:
        vout = sweep(session)
    finally:
        session.close()
    return {"shift_mv": line_shift(SUPPLIES, vout, float(env["SIGNOFF_TEMP"]))}


def main():
    return report("line", lambda: line(environment()))


if __name__ == "__main__":
    sys.exit(main())
