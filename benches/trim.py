#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py    One-point gain trim at 25 C and the error after it
# ----------------------------------------------------------------------------
"""python3 benches/trim.py, run by signoff as a command bench.

The code search and both temperature sweeps run in one ngspice session, so
every step sees the same mismatch draw.  Every solution is taken at reltol
1e-6 from the live nodeset.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import (MACRO, Session, dc_point, deck, environment,  # noqa: E402
                          report, temperature_sweep)
from sasket.measure import (check_alive, choose_code,                  # noqa: E402
                            ideal_vout, predicted_code, temperature_error)

# A mismatch sample can lie beyond the reach of the trim and still be
# alive; it is measured, and fails its row, rather than stopping the bench.
DEAD = 0.25

TEMP_TRIM = 25.0
MID_CODE = 32
TAPS = 64


def vout_at(session, temp, code, vdd):
    return dc_point(session, temp, code, vdd, {"vout": "v(vout)"})["vout"]


# The untrimmed error is only reported, and a gain error is largest at an
# end, so its sweep takes the ends and the trim point.  The error after the
# trim takes 10 C steps with both ends.  Both keep each sample short.
UNTRIMMED_TEMPS = np.array([-40.0, 25.0, 125.0])
TRIMMED_TEMPS = np.append(np.arange(-40.0, 120.1, 10.0), 125.0)


def sweep(session, code, vdd, name, temps):
    vout = temperature_sweep(session, temps, code, vdd, name)
    check_alive(temps, vout, reach=DEAD)
    return abs(temperature_error(temps, vout))


# The code search starts from the code that the string's taps at the middle
# code predict, and simulates codes until the target is bracketed, so it
# takes the code that a binary search over simulated codes takes, in three
# operating points where the binary search took eight.
def trim(env):
    vdd = float(env["SIGNOFF_VDD"])
    target = float(ideal_vout(TEMP_TRIM))
    session = Session(deck("trim: code search at 25 C and sweeps", env, MACRO),
                      env["SIGNOFF_DIR"], "trim")
    try:
        def vout_at_code(code):
            value = vout_at(session, TEMP_TRIM, code, vdd)
            check_alive([TEMP_TRIM], [value], reach=DEAD)
            return value

        probes = {"vout": "v(vout)", "fb": "v(xb.xdut.fb)"}
        probes.update({f"t{code}": f"v(xb.xdut.xtrim.t{code})" for code in range(TAPS)})
        mid = dc_point(session, TEMP_TRIM, MID_CODE, vdd, probes)
        check_alive([TEMP_TRIM], [mid["vout"]], reach=DEAD)
        guess = predicted_code(mid["fb"], mid["vout"], [mid[f"t{code}"] for code in range(TAPS)],
                               target)
        code, seen = choose_code(vout_at_code, target, guess=guess,
                                 known={MID_CODE: mid["vout"]})
        untrimmed = sweep(session, MID_CODE, vdd, "sweep_mid", UNTRIMMED_TEMPS)
        trimmed = sweep(session, code, vdd, "sweep_trimmed", TRIMMED_TEMPS)
    finally:
        session.close()
    return {"error_c": trimmed, "untrimmed_error_c": untrimmed, "code": code,
            "codes_tried": len(seen)}


def main():
    return report("trim", lambda: trim(environment()))


if __name__ == "__main__":
    sys.exit(main())
