#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    VOUT noise and its largest contributors
# ----------------------------------------------------------------------------
"""python3 benches/noise.py, run by signoff as a command bench.

The gmin-stepped operating point of the macro took 7 minutes against 21 s
before the EN switches, so plain Newton from the nodeset is tried first.
ngspice has no .noise on KLU, so the gmin-stepping start on KLU is left out.

A .noise of the settled macro with the sampling switch closed, 20 points a
decade from 10 Hz to 10 MHz.  The spectrum is written to noise.txt and the
devices, ranked by their rms share of VOUT's noise over the band, to
noise_contributors.txt.  An AC sweep of the same point with 1 V on VDD
gives the supply rejection at 1 kHz and 1 MHz, written to supply.txt.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import (CHAIN_SPARSE, MACRO, SOURCE_SPARSE, Session, deck,  # noqa: E402
                          environment, report, solve)
from sasket.measure import (NOISE_BAND, noise_contributors, noise_figures,  # noqa: E402
                            supply_rejection)
from sasket.spice import read_table                                       # noqa: E402

ANALYSIS = f"noise v(vout) vsup dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1"
SWEEP = f"ac dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}"
LISTED = 20
NOISE_STARTS = (CHAIN_SPARSE, SOURCE_SPARSE)


def simulate(session):
    """The spectrum of VOUT and the noise2 listing of every source."""
    solve(session, ANALYSIS, lambda session: session.command("alter vsup ac=1"), NOISE_STARTS)
    session.command("setplot noise1")
    session.command("set wr_singlescale")
    session.command("set wr_vecnames")
    session.command("wrdata noise.txt onoise_spectrum")
    freq, density = read_table(session.folder / "noise.txt", ["onoise_spectrum"])
    session.command("setplot noise2")
    listing = session.command("print all")
    total = session.value("onoise_total")
    return freq, density, listing, total


def ripple(session):
    """VOUT for 1 V of ripple on VDD, over the noise band."""
    solve(session, SWEEP, lambda session: session.command("alter vsup ac=1"))
    session.command("wrdata supply.txt v(vout)")
    return read_table(session.folder / "supply.txt", ["v(vout)"])


def noise(env):
    folder = Path(env["SIGNOFF_DIR"])
    session = Session(deck("noise: VOUT noise, switch closed", env, MACRO), folder, "noise")
    try:
        freq, density, listing, total = simulate(session)
        supply_freq, supply_gain = ripple(session)
    finally:
        session.close()
    figures = noise_figures(freq, density)
    ranked = noise_contributors(listing)
    lines = [f"{value * 1e6:10.2f} uV  {device}" for device, value in ranked[:LISTED]]

    # per instance of the macro
    cells = {}
    for device, value in ranked:
        cell = ".".join(device.split(".")[:3])
        cells[cell] = cells.get(cell, 0.0) + value ** 2
    lines += ["", "per instance of the macro"]
    lines += [f"{power ** 0.5 * 1e6:10.2f} uV  {cell}"
              for cell, power in sorted(cells.items(), key=lambda item: -item[1])]
    (folder / "noise_contributors.txt").write_text("\n".join(lines) + "\n")
    figures["noise_ngspice_mv"] = total * 1e3
    figures["largest_share_mv"] = ranked[0][1] * 1e3
    figures.update(supply_rejection(supply_freq, supply_gain))
    return figures


def main():
    return report("noise", lambda: noise(environment()))


if __name__ == "__main__":
    sys.exit(main())
