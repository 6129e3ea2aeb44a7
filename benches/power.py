#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py    Power-down through EN and wake-up from the off state
# ----------------------------------------------------------------------------
"""python3 benches/power.py, run by signoff as a command bench.

EN is driven at the fixture's ENABLE pin.  One transient starts from the
live operating point, takes EN low at 1 us and high again 100 us later.
VOUT is read 10 us after EN falls and the supply current just before EN
rises.  The wake-up error is the largest over 30 to 40 us after EN rises,
and over 20 to 40 us for the goal.

The wake-up starts from the state 100 us after EN fell, not from an
operating point with EN low: with every branch off, each node of the macro
floats on leakage, and every start of that operating point met a singular
matrix.  By then VOUT reads microvolts and the nodes that the switches hold
are at their off rails.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import Session, deck, environment, report, solve   # noqa: E402
from sasket.measure import off_figures, wake_error                    # noqa: E402
from sasket.spice import read_table                                   # noqa: E402

# The DC value of VEN sets the live operating point; its waveform drives
# the transient.
CIRCUIT = """
VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
VEN   ENP 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.01u 0 101.01u 0 101.02u {vdd})
XB    SUP VOUT SMP ENP bench_top
.nodeset v(xb.xdut.vbp)={vdd-0.5}
"""

T_FALL = 1.01e-6
T_RISE = 101.02e-6
HOLD = T_RISE - T_FALL - 10e-9
TRAN = "tran 20n 142u 0 100n"
PROBES = ["v(enp)", "v(vout)", "i(vsup)"]


def simulate(env):
    """Live VOUT from the operating point, then the record of the transient."""
    session = Session(deck("power: EN low from 1 us to 101 us", env, CIRCUIT),
                      env["SIGNOFF_DIR"], "power")
    try:
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        solve(session, "op")
        live = session.value("v(vout)")
        solve(session, TRAN)
        session.command(f"wrdata power.txt {' '.join(PROBES)}")
    finally:
        session.close()
    time, enable, vout, current = read_table(Path(env["SIGNOFF_DIR"]) / "power.txt", PROBES)
    return live, time, enable, vout, -current


def power(env):
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    live, time, enable, vout, idd = simulate(env)
    off = time < T_RISE
    figures = off_figures(time[off], enable[off], vout[off], idd[off], T_FALL, vdd, temp,
                          hold=HOLD)
    wake = time >= T_RISE - 1e-6
    for name, start in (("wake_error_mv", 30e-6), ("wake_error_20us_mv", 20e-6)):
        figures[name] = wake_error(time[wake], enable[wake], vout[wake], T_RISE, start, 40e-6,
                                   live, vdd, temp)
    figures["live_mv"] = live * 1e3
    return figures


def main():
    return report("power", lambda: power(environment()))


if __name__ == "__main__":
    sys.exit(main())
