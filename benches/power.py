#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py    Power-down through EN and wake-up from the off state
# ----------------------------------------------------------------------------
"""python3 benches/power.py [open], run by signoff as a command bench.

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

The sampling switch is closed.  With `open` it is open and the steps
resolve the output's inner loop (sasket.bench.RESOLVED), which takes 20 to
45 minutes a corner, so that run is a make target outside sign-off.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import Session, deck, environment, report, resolved, solve  # noqa: E402
from sasket.measure import off_figures, wake_error                    # noqa: E402
from sasket.spice import read_table                                   # noqa: E402

# The DC value of VEN sets the live operating point; its waveform drives
# the transient.
CIRCUIT = """
VSUP  SUP 0 {{vdd}}
VSMP  SMP 0 {sample}
VEN   ENP 0 dc {{vdd}} pwl(0 {{vdd}} 1u {{vdd}} 1.01u 0 101.01u 0 101.02u {{vdd}})
XB    SUP VOUT SMP ENP bench_top
.nodeset v(xb.xdut.vbp)={{vdd-0.5}}
"""

T_FALL = 1.01e-6
T_RISE = 101.02e-6
HOLD = T_RISE - T_FALL - 10e-9
PROBES = ["v(enp)", "v(vout)", "i(vsup)"]

# sampling switch level, transient and its setup for each state
SWITCH = {"closed": ("{vdd}", "tran 20n 142u 0 100n", None),
          "open": ("0", "tran 1n 142u 0 1n", resolved)}


def simulate(env, state="closed"):
    """Live VOUT from the operating point, then the record of the transient."""
    sample, analysis, setup = SWITCH[state]
    session = Session(deck(f"power: EN low from 1 us to 101 us, switch {state}", env,
                           CIRCUIT.format(sample=sample)), env["SIGNOFF_DIR"], "power")
    try:
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        solve(session, "op")
        live = session.value("v(vout)")
        solve(session, analysis, setup)
        session.command(f"wrdata power.txt {' '.join(PROBES)}")
    finally:
        session.close()
    time, enable, vout, current = read_table(Path(env["SIGNOFF_DIR"]) / "power.txt", PROBES)
    return live, time, enable, vout, -current


def power(env, state="closed"):
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    live, time, enable, vout, idd = simulate(env, state)
    off = time < T_RISE
    figures = off_figures(time[off], enable[off], vout[off], idd[off], T_FALL, vdd, temp,
                          hold=HOLD)
    wake = time >= T_RISE - 1e-6
    for name, start in (("wake_error_mv", 30e-6), ("wake_error_20us_mv", 20e-6)):
        figures[name] = wake_error(time[wake], enable[wake], vout[wake], T_RISE, start, 40e-6,
                                   live, vdd, temp)
    figures["live_mv"] = live * 1e3
    return figures


def main(argv):
    if len(argv) > 1 or (argv and argv[0] not in SWITCH):
        print("usage: power.py [open]", file=sys.stderr)
        return 2
    state = argv[0] if argv else "closed"
    return report("power", lambda: power(environment(), state))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
