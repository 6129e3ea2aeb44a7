#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# powerup.py    VOUT error after a 10 us supply ramp from 0 V
# ----------------------------------------------------------------------------
"""python3 benches/powerup.py, run by signoff as a command bench.

The live reference is the operating point at the full supply.  The ramp
runs from 1 us to 11 us, and VOUT is judged by its largest error from 30 to
40 us after the ramp starts, because a single reading can fall on a
crossing of a ring.  The old single reading, 20 us after the ramp ends, is
printed as error_31us_mv.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import Session, deck, environment, report, solve   # noqa: E402
from sasket.measure import powerup_error, powerup_worst_error         # noqa: E402
from sasket.spice import read_table                                   # noqa: E402

CIRCUIT = """
VSUP  SUP 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
VSMP  SMP 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
XB    SUP VOUT SMP SUP bench_top
.nodeset v(xb.xdut.vbp)={vdd-0.5}
"""

T_RAMP_START = 1e-6
WINDOW = (T_RAMP_START + 30e-6, T_RAMP_START + 40e-6)
T_SINGLE = T_RAMP_START + 30e-6
TRAN = "tran 20n 42u 0 20n"
PROBES = ["v(sup)", "v(vout)", "v(xb.xdut.vbp)", "v(xb.xdut.kick)"]


def simulate(session, folder):
    """Live VOUT from the operating point, then the ramp's record from powerup.txt."""
    session.command("set wr_singlescale")
    session.command("set wr_vecnames")
    solve(session, "op")
    live = session.value("v(vout)")
    solve(session, TRAN)
    session.command(f"wrdata powerup.txt {' '.join(PROBES)}")
    time, supply, vout = read_table(Path(folder) / "powerup.txt", PROBES[:2])
    return live, time, supply, vout


def figures(live, time, supply, vout, temp):
    return {"error_mv": powerup_worst_error(time, supply, vout, *WINDOW, live, temp),
            "error_31us_mv": powerup_error(time, supply, vout, T_SINGLE, live, temp),
            "live_mv": live * 1e3}


def powerup(env):
    session = Session(deck("powerup: 10 us supply ramp from 0 V", env, CIRCUIT),
                      env["SIGNOFF_DIR"], "powerup")
    try:
        record = simulate(session, env["SIGNOFF_DIR"])
    finally:
        session.close()
    return figures(*record, float(env["SIGNOFF_TEMP"]))


def main():
    return report("powerup", lambda: powerup(environment()))


if __name__ == "__main__":
    sys.exit(main())
