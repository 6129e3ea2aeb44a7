#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py    Power-down through EN and wake-up from the off state
# ----------------------------------------------------------------------------
"""python3 benches/power.py, run by signoff as a command bench.

EN is driven at the fixture's ENABLE pin.  The power-down run starts from
the live operating point and takes EN low at 1 us; VOUT is read 10 us
later and the supply current 100 us later.  The wake-up run starts from the
operating point with EN low, which is the state of a macro held off for
long, and takes EN high at 1 us.  Its error is the largest over 30 to 40 us
after EN rises, and over 20 to 40 us for the goal.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import Session, deck, environment, report, solve   # noqa: E402
from sasket.measure import off_figures, wake_error                    # noqa: E402
from sasket.spice import read_table                                   # noqa: E402

# The DC value of VEN sets the live operating point; its waveform starts
# the transient.
CIRCUIT = """
VSUP  SUP 0 {{vdd}}
VSMP  SMP 0 {{vdd}}
VEN   ENP 0 dc {{vdd}} pwl({wave})
XB    SUP VOUT SMP ENP bench_top
.nodeset v(xb.xdut.vbp)={{vdd-0.5}}
"""

T_EDGE = 1e-6
EDGE = 10e-9
FALL = "0 {vdd} 1u {vdd} 1.01u 0"
RISE = "0 0 1u 0 1.01u {vdd}"
PROBES = ["v(enp)", "v(vout)", "i(vsup)"]


def run(env, name, title, wave, tran):
    """Live VOUT from the operating point, then the record of the transient."""
    session = Session(deck(f"power: {title}", env, CIRCUIT.format(wave=wave)),
                      env["SIGNOFF_DIR"], name)
    try:
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        solve(session, "op")
        live = session.value("v(vout)")
        solve(session, tran)
        session.command(f"wrdata {name}.txt {' '.join(PROBES)}")
    finally:
        session.close()
    time, enable, vout, current = read_table(Path(env["SIGNOFF_DIR"]) / f"{name}.txt", PROBES)
    return live, time, enable, vout, -current


def power(env):
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])

    # power-down
    live, time, enable, vout, idd = run(env, "power_down", "EN falls at 1 us", FALL,
                                        "tran 50n 102u 0 200n")
    figures = off_figures(time, enable, vout, idd, T_EDGE + EDGE, vdd, temp)

    # wake-up
    live, time, enable, vout, _ = run(env, "power_wake", "EN rises at 1 us from the off state",
                                      RISE, "tran 20n 42u 0 20n")
    t_rise = T_EDGE + EDGE
    figures["wake_error_mv"] = wake_error(time, enable, vout, t_rise, 30e-6, 40e-6, live, vdd,
                                          temp)
    figures["wake_error_20us_mv"] = wake_error(time, enable, vout, t_rise, 20e-6, 40e-6, live,
                                               vdd, temp)
    figures["live_mv"] = live * 1e3
    return figures


def main():
    return report("power", lambda: power(environment()))


if __name__ == "__main__":
    sys.exit(main())
