# ----------------------------------------------------------------------------
# post.py    Figures of the plain-deck benches
# ----------------------------------------------------------------------------
"""python3 -m sasket.post BENCH, run by signoff in the project root after each deck.

Each reads the table its deck wrote in $SIGNOFF_DIR and prints `name = number`.
A dead circuit, a stimulus that did not act or an operating point that fell
back to a transient ends with exit status 1.
"""

import os
import re
import sys
from pathlib import Path

from sasket.bench import report
from sasket.measure import MeasureError, average_current, check_alive, fit_line
from sasket.spice import (FALLBACK, SpiceError, check_tight, deck_tolerances, outward_sweep,
                          read_table)

IDD_FLOOR = 20e-6              # core alone draws about 10 uA
CORE_GAIN = 0.4                # VPTAT / VOUT at code 32
CORE_DEAD = 0.25


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set to a number") from None


def run_file(name):
    path = folder() / name
    if not path.exists():
        raise SpiceError(f"{name} was not written")
    return path.read_text()


def logged(name):
    """A `name = number` line of the deck's own log."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", run_file("run.log"))
    if len(found) != 1:
        raise SpiceError(f"run.log holds {len(found)} lines of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise SpiceError(f"{name} = {found[0]} is not a number") from None


def dc_states():
    """Stop if an operating point, a transient's own included, fell back to a transient."""
    if FALLBACK.search(run_file("run.log")):
        raise SpiceError("an operating point was solved as a transient, not as a DC state")


def tight_checks():
    """Stop unless the deck ran at the tight tolerances and solved DC states."""
    check_tight(deck_tolerances(run_file("run.sp")))
    dc_states()


# A core far outside the trim's reach is measured and fails its row; only a
# dead or latched core, a quarter or more off 0.8 mV/K x T, stops the bench.
def core():
    temps, vptat = outward_sweep(read_table(folder() / "core_cold.txt", ["v(vptat)"]),
                                 read_table(folder() / "core_hot.txt", ["v(vptat)"]))
    tight_checks()
    check_alive(temps, vptat / CORE_GAIN, reach=CORE_DEAD)
    slope, _, deviation = fit_line(temps, vptat)
    return {"slope_mv_per_k": slope * 1e3, "deviation_mv": deviation * 1e3}


def current():
    time, isup, vout = read_table(folder() / "current.txt", ["i(vsup)", "v(vout)"])
    dc_states()
    check_alive([temperature()], [vout[-1]])
    return {"idd_ua": average_current(time, -isup, 10e-6, 20e-6, IDD_FLOOR)}


BENCHES = {"core": core, "current": current}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m sasket.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return report(argv[0], BENCHES[argv[0]])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
