#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loops.py    Loop-gain benches of the buffer and the core
# ----------------------------------------------------------------------------
"""python3 benches/loops.py stability|core_loop, run by signoff as a command bench.

Each loop is broken at one net by a double-injection probe (Middlebrook,
as used by Tian) and simulated twice in one ngspice session, first with
the voltage and then with the current injection.
"""

import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sasket.bench import ROOT, STARTS, Session, deck, environment, report, solve  # noqa: E402
from sasket.measure import check_alive, loop_gain, loop_margins     # noqa: E402
from sasket.netlist import break_net, drivers, node_name            # noqa: E402
from sasket.spice import read_table                                 # noqa: E402

BODY = """
VSUP  SUP 0 {vdd}
VSMP  SMP 0 {sample}
XB    SUP VOUT SMP SUP bench_top
.param loop_v=0 loop_i=0
.nodeset v(xb.xdut.vbp)={vdd-0.5}
"""

TOP = [("XB", "bench_top"), ("XDUT", "sasket")]

# A loop broken at its probe starts from source stepping: from the live
# nodeset, gmin stepping took 26 minutes for the auxiliary loop at
# fast_cold, where source stepping gave the same operating point in 31 s.
SOURCE_FIRST = STARTS[-1:] + STARTS[:-1]


def probe_loop(env, name, chain, net, instances, sample):
    """Loop gain of one loop broken at `net` in the last subcircuit of chain.

    The break goes into netlist/sasket.spice when that subcircuit is the top
    level, else into the cell netlist that signoff wrote.
    """
    subckt = chain[-1][1]
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    top = (ROOT / "netlist" / "sasket.spice").read_text()
    in_top = subckt.lower() == "sasket"
    broken = break_net(top if in_top else cells, subckt, net, instances, f"{net}_AMP", "return")
    if in_top:
        top = broken
    else:
        cells = broken
    full = cells + top + (ROOT / "benches" / "fixture.spice").read_text() + BODY
    prefix = ".".join(instance.lower() for instance, _ in chain)
    forward = node_name(full, chain, net)
    back = f"{prefix}.{net}_amp".lower()
    source = f"v.{prefix}.vloopprobe"

    folder = Path(env["SIGNOFF_DIR"])
    text = deck(f"{name}: loop broken at {net}", env, BODY.replace("{sample}", sample),
                cells=None if in_top else cells, top=top if in_top else None)
    session = Session(text, folder, name)
    try:
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        solve(session, "op", starts=SOURCE_FIRST)
        check_alive([float(env["SIGNOFF_TEMP"])], [session.value("v(vout)")])
        runs = {}
        for kind, (volts, amps) in {"v": (1, 0), "i": (0, 1)}.items():
            session.command(f"alterparam loop_v={volts}")
            session.command(f"alterparam loop_i={amps}")
            solve(session, "ac dec 40 10 1g", starts=SOURCE_FIRST)
            table = folder / f"{name}_{kind}.txt"
            session.command(f"wrdata {table.name} v({forward}) v({back}) i({source})")
            runs[kind] = read_table(table, [f"v({forward})", f"v({back})", f"i({source})"])
    finally:
        session.close()
    freq, v_forward, v_return, _ = runs["v"]
    _, _, _, i_probe = runs["i"]
    gain = loop_gain(v_forward, v_return, i_probe)
    with open(folder / f"{name}_gain.txt", "w") as table:
        table.write("frequency magnitude_db phase_deg\n")
        for f, g in zip(freq, gain):
            table.write(f"{f:.6e} {20 * math.log10(abs(g)):.4f} {math.degrees(cmath.phase(g)):.3f}\n")
    return freq, gain


def stability(env):
    """Buffer loop at VOUT, sampling switch open and closed; the worst of both."""
    results = []
    for state, level in (("open", "0"), ("closed", "{vdd}")):
        freq, gain = probe_loop(env, f"stability_{state}", TOP, "VOUT", ["Xbuffer"], level)
        results.append(loop_margins(freq, gain))
    return {"ugf_mhz": min(r["ugf_mhz"] for r in results),
            "phase_margin_deg": min(r["phase_margin_deg"] for r in results),
            "gain_margin_db": min(r["gain_margin_db"] for r in results)}


def core_loop(env):
    """Core loop at the loop amplifier output, and the regulated cascode at its amplifier."""
    chain = TOP + [("XCORE", "ptat_core")]
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    freq, gain = probe_loop(env, "core_loop", chain, "VBP", drivers(cells, "ptat_core", "VBP"),
                            "{vdd}")
    main = loop_margins(freq, gain)
    freq, gain = probe_loop(env, "aux_loop", chain, "GAUX", drivers(cells, "ptat_core", "GAUX"),
                            "{vdd}")
    aux = loop_margins(freq, gain)
    return {"phase_margin_deg": main["phase_margin_deg"], "ugf_mhz": main["ugf_mhz"],
            "gain_margin_db": main["gain_margin_db"],
            "aux_phase_margin_deg": aux["phase_margin_deg"], "aux_ugf_mhz": aux["ugf_mhz"]}


BENCHES = {"stability": stability, "core_loop": core_loop}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: loops.py stability|core_loop", file=sys.stderr)
        return 2
    return report(argv[0], lambda: BENCHES[argv[0]](environment()))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
