#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring.py    Output ring after a small charge, sampling switch open
# ----------------------------------------------------------------------------
"""python3 benches/ring.py, run by signoff as a command bench.

The macro starts from its live operating point with the sampling switch
open, so VOUT carries the 10 pF load alone, as it does between samples.
A 1 ns pulse of 5 uA puts 5 fC into VOUT at 0.5 us, and VOUT must be flat
again 2 to 3.5 us later.  A DC operating point sits on an unstable
equilibrium as readily as on a stable one, so without the charge an
oscillating output would read as quiet.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import environment, record_vout, report   # noqa: E402
from sasket.measure import check_alive, ring_figures         # noqa: E402

T_INJECT = 0.5e-6
CHARGE = 5e-15
LOAD = 10e-12

# The pulse's edges of 0.1 ns and its top of 0.9 ns carry the current of
# 1 ns at its full height.
CIRCUIT = f"""
VSUP  SUP 0 {{vdd}}
VSMP  SMP 0 0
XB    SUP VOUT SMP SUP bench_top
IQ    0 VOUT pulse(0 {CHARGE / 1e-9:g} {T_INJECT:g} 0.1n 0.1n 0.9n 1)
.nodeset v(xb.xdut.vbp)={{vdd-0.5}}
"""

# The steps resolve the output's inner loop (sasket.bench.RESOLVED).
TRAN = "tran 1n 4.5u 0 1n"


def simulate(env):
    return record_vout(env, "ring", "ring: 5 fC into VOUT at 0.5 us, sampling switch open",
                       CIRCUIT, TRAN)


def ring(env):
    time, vout = simulate(env)
    check_alive([float(env["SIGNOFF_TEMP"])], [vout[-1]])
    return ring_figures(time, vout, T_INJECT, CHARGE / LOAD)


def main():
    return report("ring", lambda: ring(environment()))


if __name__ == "__main__":
    sys.exit(main())
