# ----------------------------------------------------------------------------
# table.py    Transfer table of one run
# ----------------------------------------------------------------------------
"""python3 -m sasket.table RUN_FOLDER prints VOUT of a transfer run against the ideal line."""

import sys

from sasket.measure import MeasureError, SLOPE_IDEAL, ideal_vout, transfer_figures
from pathlib import Path

from sasket.spice import SpiceError, read_table


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m sasket.table RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        temps, vout = read_table(folder / "transfer.txt", ["v(vout)"])
        figures = transfer_figures(temps, vout)
    except (MeasureError, SpiceError) as stop:
        print(f"table: {stop}", file=sys.stderr)
        return 1
    print("| T (C) | VOUT (mV) | 2.0 mV/K x T (mV) | error (C) |")
    print("|---:|---:|---:|---:|")
    for temp, value in zip(temps, vout):
        ideal = float(ideal_vout(temp))
        print(f"| {temp:.0f} | {value * 1e3:.2f} | {ideal * 1e3:.2f} | "
              f"{(value - ideal) / SLOPE_IDEAL:+.2f} |")
    print()
    print(f"slope {figures['slope_mv_per_k']:.4f} mV/K, VOUT at 25 C "
          f"{figures['vout_25c_mv']:.2f} mV, deviation from the fitted line "
          f"{figures['deviation_mv']:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
