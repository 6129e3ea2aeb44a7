#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup.py    Start-up from a ramp, zero current and held states
# ----------------------------------------------------------------------------
"""python3 benches/startup.py, run by signoff as a command bench.

The live reference is an operating point solved with VBP held 0.5 V below
VDD.  The same circuit is solved again from a zero-current guess (VBP at
VDD), ramped from 0 V over 1 ms, and released from VBP held at VDD, at 0 V
and at a partly started level; each must land on the live state.

The held states start from zero node voltages (uic) with the supply on and
VBP on its held level, and are held for 5 us before the release.  Solved as
operating points they are nearly singular: with VBP at VDD the core's
resistor strings carry only junction leakage, and the held-VDD point of the
extracted core found no solution at slow_cold.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np                                                    # noqa: E402

from sasket.bench import (FROM_GUESS, GMIN_KLU, GMIN_SPARSE, STARTS, Session,  # noqa: E402
                          deck, environment, report, solve)
from sasket.measure import (check_alive, held_start_error,            # noqa: E402
                            powerup_error, worst_error)
from sasket.spice import SpiceError, read_table                       # noqa: E402

CIRCUIT = """
VSUP  SUP 0 dc {{vdd}} pwl(0 0 10u 0 1010u {{vdd}})
VSMP  SMP 0 dc {{vdd}} pwl(0 0 10u 0 1010u {{vdd}})
XB    SUP VOUT SMP SUP bench_top
.nodeset v(xb.xdut.vbp)={guess}
"""

# The hold is bench stimulus on the VBP port: a source behind 10 Ohm and a
# switch, closed from the start (ON, for uic), that opens 5 us into the run.
HELD = """
VSUP  SUP 0 {{vdd}}
VSMP  SMP 0 {{vdd}}
XB    SUP VOUT SMP SUP bench_top
VHOLD HOLD 0 {level}
RHOLD HOLD HOLDSW 10
SHOLD HOLDSW xb.xdut.vbp RELEASE 0 hold_switch ON
VREL  RELEASE 0 pwl(0 1 5u 1 5.1u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ic v(xb.xdut.vbp)={level}
"""

T_RAMP_READ = 1060e-6
T_RELEASE = 5e-6
T_HELD_READ = T_RELEASE + 30e-6

# About half the live core current, read from the supply current just
# before the release
PARTIAL_STEP = 0.065


# The solution from the zero-current guess takes only the starts that
# begin from that guess.
def operating_point(env, name, guess, starts=STARTS):
    session = Session(deck(f"startup: operating point from VBP = {guess}", env,
                           CIRCUIT.format(guess=guess)), env["SIGNOFF_DIR"], name)
    try:
        solve(session, "op", starts=starts)
        return {probe: session.value(probe) for probe in ("v(vout)", "v(xb.xdut.vbp)", "i(vsup)")}
    finally:
        session.close()


# The start-up passes through picoampere currents, so the transients take
# abstol and chgtol below ngspice's defaults: at the defaults the 1 ms ramp
# at fast_cold stopped on "timestep too small" at 467 us (476 us with the
# push-pull buffer), as the core began to conduct.  A thousand times below,
# the ramp of one mismatch sample at slow_hot ran for over 24 minutes,
# against 168 s a hundred times below; but a hundred times below, one
# sample's ramp at slow_cold stopped on "timestep too small" at 910 us.  A
# transient is therefore run a hundred times below, and once more a
# thousand times below if that stops.
TOLERANCES = ("option abstol=1e-14 chgtol=1e-16", "option abstol=1e-15 chgtol=1e-17")


# The transients run on the sparse solver: on KLU the ramp of one mismatch
# sample at slow_hot took over 30 minutes as the supply passed through the
# macro's minimum, where the sparse solver took 45 s for the whole ramp
# (3,759 iterations).  KLU is kept as the ramp's second start.  A run from
# held initial conditions (uic) has no operating point to start, so it
# takes one start only; others would repeat it.
RAMP_STARTS = (GMIN_SPARSE, GMIN_KLU)
HELD_STARTS = (GMIN_SPARSE,)


def transient(env, name, title, body, tran, probes, uic=False):
    session = Session(deck(f"startup: {title}", env, body), env["SIGNOFF_DIR"], name)
    analysis = f"{tran} uic" if uic else tran
    try:
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        misses = []
        for tolerances in TOLERANCES:
            try:
                solve(session, analysis, lambda session: session.command(tolerances),
                      HELD_STARTS if uic else RAMP_STARTS)
                break
            except SpiceError as problem:
                misses.append(f"{tolerances}: {problem}")
        else:
            raise SpiceError("; ".join(misses))
        session.command(f"wrdata {name}.txt {' '.join(probes)}")
    finally:
        session.close()
    return read_table(Path(env["SIGNOFF_DIR"]) / f"{name}.txt", probes)


def startup(env):
    temp = float(env["SIGNOFF_TEMP"])
    vdd = float(env["SIGNOFF_VDD"])
    live = operating_point(env, "startup_live", "{vdd-0.5}")
    check_alive([temp], [live["v(vout)"]])
    zero = operating_point(env, "startup_zero", "{vdd}", FROM_GUESS)

    # slow ramp
    time, supply, vout = transient(env, "startup_ramp", "1 ms supply ramp from 0 V",
                                   CIRCUIT.format(guess="{vdd-0.5}"), "tran 1u 1070u 0 1u",
                                   ["v(sup)", "v(vout)"])
    errors = {"ramp_error_mv": powerup_error(time, supply, vout, T_RAMP_READ, live["v(vout)"], temp),
              "zero_start_error_mv": abs(zero["v(vout)"] - live["v(vout)"]) * 1e3}

    # held states; a step of at most 100 ns read VOUT at 35 us within 0.6 uV
    # of a step of at most 20 ns and took 32 s against 48 s (slow_hot, VBP
    # held at VDD, core extracted)
    levels = {"vdd": vdd, "zero": 0.0, "partial": live["v(xb.xdut.vbp)"] + PARTIAL_STEP}
    held_supply = {}
    for state, level in levels.items():
        time, vbp, vout, current = transient(
            env, f"startup_held_{state}", f"VBP held at {level:.4f} V, released at 5 us",
            HELD.format(level=f"{level:.6f}"), "tran 20n 36u 0 100n",
            ["v(xb.xdut.vbp)", "v(vout)", "i(vsup)"], uic=True)
        errors[f"held_{state}_error_mv"] = held_start_error(
            time, vbp, vout, level, T_RELEASE, T_HELD_READ, live["v(vout)"], temp)
        held_supply[state] = float(np.interp(T_RELEASE - 0.2e-6, time, current))

    return {"error_mv": worst_error(errors), **errors,
            "held_partial_supply_pct": held_supply["partial"] / live["i(vsup)"] * 100}


def main():
    return report("startup", lambda: startup(environment()))


if __name__ == "__main__":
    sys.exit(main())
