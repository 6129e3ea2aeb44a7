#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# powerup.py    VOUT error after a 10 us supply ramp from 0 V
# ----------------------------------------------------------------------------
"""python3 benches/powerup.py, run by signoff as a command bench.

The live reference is the operating point at the full supply.  The ramp
runs from 1 us to 11 us, and VOUT is judged by its largest error from 30 to
40 us after the ramp starts, because a single reading can fall on a
crossing of a ring.  The ramp runs twice, with the sampling switch closed
(its gate follows the supply) and open, and the worse error is the figure.
The old single reading, 20 us after the ramp ends with the switch closed,
is printed as error_31us_mv.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import Session, deck, environment, report, resolved, solve  # noqa: E402
from sasket.measure import powerup_error, powerup_worst_error, worst_error    # noqa: E402
from sasket.spice import read_table                                           # noqa: E402

CIRCUIT = """
VSUP  SUP 0 dc {{vdd}} pwl(0 0 1u 0 11u {{vdd}})
VSMP  SMP 0 {sample}
XB    SUP VOUT SMP SUP bench_top
.nodeset v(xb.xdut.vbp)={{vdd-0.5}}
"""

# The closed run's record keeps the name powerup.txt, which the model's
# power-up fit reads.
SWITCH = {"closed": ("dc {vdd} pwl(0 0 1u 0 11u {vdd})", "powerup"),
          "open": ("0", "powerup_open")}

T_RAMP_START = 1e-6
WINDOW = (T_RAMP_START + 30e-6, T_RAMP_START + 40e-6)
T_SINGLE = T_RAMP_START + 30e-6

# The steps resolve the output's inner loop (sasket.bench.RESOLVED).
TRAN = "tran 1n 42u 0 1n"
PROBES = ["v(sup)", "v(vout)", "v(xb.xdut.vbp)", "v(xb.xdut.kick)"]


def simulate(session, folder, name="powerup"):
    """Live VOUT from the operating point, then the ramp's record from NAME.txt."""
    session.command("set wr_singlescale")
    session.command("set wr_vecnames")
    solve(session, "op")
    live = session.value("v(vout)")
    solve(session, TRAN, resolved)
    session.command(f"wrdata {name}.txt {' '.join(PROBES)}")
    time, supply, vout = read_table(Path(folder) / f"{name}.txt", PROBES[:2])
    return live, time, supply, vout


def run(env, state):
    sample, name = SWITCH[state]
    session = Session(deck(f"powerup: 10 us supply ramp from 0 V, switch {state}", env,
                           CIRCUIT.format(sample=sample)), env["SIGNOFF_DIR"], name)
    try:
        return simulate(session, env["SIGNOFF_DIR"], name)
    finally:
        session.close()


def figures(records, temp):
    """The worse error of the two switch states, each state's error and the single reading."""
    errors = {f"error_{state}_mv": powerup_worst_error(time, supply, vout, *WINDOW, live, temp)
              for state, (live, time, supply, vout) in records.items()}
    live, time, supply, vout = records["closed"]
    return {"error_mv": worst_error(errors), **errors,
            "error_31us_mv": powerup_error(time, supply, vout, T_SINGLE, live, temp),
            "live_mv": live * 1e3}


# The two ramps run side by side, each in its own single-threaded ngspice,
# because signoff runs a planted fault's corners two at a time and each
# ramp takes about 6 minutes at 1 ns steps.
def powerup(env):
    with ThreadPoolExecutor(len(SWITCH)) as pool:
        runs = {state: pool.submit(run, env, state) for state in SWITCH}
        records = {state: result.result() for state, result in runs.items()}
    return figures(records, float(env["SIGNOFF_TEMP"]))


def main():
    return report("powerup", lambda: powerup(environment()))


if __name__ == "__main__":
    sys.exit(main())
