# ----------------------------------------------------------------------------
# bench.py    Decks and ngspice sessions of the command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from sasket.measure import MeasureError
from sasket.netlist import NetlistError
from sasket.spice import (DC_OPTIONS, FALLBACK, FATAL, SpiceError, check_tight, outward_sweep,
                          read_table, tolerances)

ROOT = Path(__file__).resolve().parent.parent
MARK = "@@sasket-done@@"
NUMBER = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def environment():
    """The corner and files that signoff hands to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD",
             "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff through make: {', '.join(missing)} unset")
    env = {name: os.environ[name] for name in names}
    env["STDCELLS"] = str(Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" /
                          "spice" / "sg13g2_stdcell.spice")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "STDCELLS"):
        if not Path(env[name]).exists():
            raise SpiceError(f"{name} names a missing file: {env[name]}")
    return env


def deck(title, env, body, cells=None, top=None):
    """A bench deck around the macro: corner header, cells, top level, fixture.

    cells and top replace the text of the cell netlist and of
    netlist/sasket.spice, for a loop broken inside them.
    """
    folder = Path(env["SIGNOFF_DIR"])
    cells_path = Path(env["SIGNOFF_NETLIST"])
    top_path = ROOT / "netlist" / "sasket.spice"
    if cells is not None:
        cells_path = folder / "cells_probed.spice"
        cells_path.write_text(cells)
    if top is not None:
        top_path = folder / "sasket_probed.spice"
        top_path.write_text(top)
    lines = [f"* {title}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {cells_path}",
             f".include {env['STDCELLS']}",
             f".include {top_path}",
             f".include {ROOT / 'benches' / 'load.spice'}",
             f".include {ROOT / 'benches' / 'fixture.spice'}",
             body.strip(),
             ".end"]
    return "\n".join(lines) + "\n"


class Session:
    """One interactive ngspice run of a deck, driven command by command."""

    def __init__(self, deck_text, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path = self.folder / f"{name}.sp"
        self.path.write_text(deck_text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")
        # A zero step deselects ngspice's transient operating point, which
        # it otherwise runs after failed stepping: on the extracted macro
        # that fallback ran for over 15 minutes where the next start of
        # solve() took 2 s.  Its other fields are ngspice's defaults.
        self.command("optran 1 1 1 0 10u 0")

    def command(self, line):
        """Run one command and return its output; any ngspice error stops the bench."""
        if self.process.poll() is not None:
            raise SpiceError(f"ngspice has ended before: {line}")
        started = time.monotonic()
        self.process.stdin.write(f"{line}\necho {MARK}\n")
        self.process.stdin.flush()
        out = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise SpiceError(f"ngspice ended during: {line}\n{''.join(out)[-1500:]}")
            if text.strip() == MARK:
                break
            out.append(text)
        reply = "".join(out)
        self.log.write(reply)
        # Each command's wall time, for reading where a bench spends it.
        self.log.write(f"@@ {time.monotonic() - started:.2f} s: {line}\n")
        bad = FATAL.search(reply)
        if bad:
            raise SpiceError(f"{line}: {bad.group(0).strip()}\n{reply[-1500:]}")
        return reply

    def value(self, expression):
        """The value of one real expression after the last analysis."""
        reply = self.command(f"print {expression}")
        for text in reply.splitlines():
            match = NUMBER.match(text)
            if match:
                return float(match.group(2))
        raise SpiceError(f"print {expression} gave no number:\n{reply[-800:]}")

    def restart(self):
        """A new ngspice run of the same deck, with the same mismatch draw."""
        return Session(self.path.read_text(), self.folder, f"{self.path.stem}_again")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()
        return self.process.returncode


# The starts of an operating point, in the order tried, each with its name.
# With the leakage devices on node A, source stepping failed in 42 of 116
# line points and 15 of 33 core-loop points of one whole run, each failure
# costing minutes, while gmin stepping from the live nodeset solved every
# one of them and every trim point; source stepping, which ramps every
# source from zero as a slow power-up does, is kept as the last start.
#
# Plain Newton alone failed at every trim point tried (codes 0, 32 and 63
# of a typ sample, on KLU and on the sparse solver), with ngspice naming the
# MOS model's noise node as singular, so every start here is a stepping one,
# and each runs one method only: a start that fell through ngspice's chain
# of methods on the sparse solver ground for minutes.  gmin stepping
# runs on KLU first: with a source on the EN pin, or with the start-up's EN
# switches at slow_cold, the sparse solver reordered the matrix into a
# fill-in that took 217 s (over 300 s at slow_cold) where KLU took 9 s (6 s)
# for the same 1020 iterations.  At reltol 1e-6, KLU's dynamic gmin stepping
# from its default factor of 10 failed at code 63 of a trim sample at typ
# (20 s) where a factor of 3 solved it in 7 s and the sparse solver's in
# 14 s; the factor of 3 took 12 s where the default took 8 s on an easy
# point, so the default goes first.  In one model sample at typ, 25 C, the
# factors of 10 and 3 and the sparse solver (63 s) failed where a factor of
# 2 solved the point in 8 s, so the sparse solver, whose failures took up
# to 311 s, comes after it.
GMIN_KLU = ("gmin stepping", "option klu noopiter srcsteps=0")
GMIN_KLU_GENTLE = ("gmin stepping in steps of 3", "option klu noopiter srcsteps=0 gminfactor=3")
GMIN_KLU_GENTLER = ("gmin stepping in steps of 2",
                    "option klu noopiter srcsteps=0 gminfactor=2")
GMIN_SPARSE = ("gmin stepping on the sparse solver", "option sparse noopiter srcsteps=0")
SOURCE_SPARSE = ("source stepping", "option sparse noopiter gminsteps=0")
STARTS = (GMIN_KLU, GMIN_KLU_GENTLE, GMIN_KLU_GENTLER, GMIN_SPARSE, SOURCE_SPARSE)

# Plain Newton with ngspice's own chain of methods after it, on the sparse
# solver: the slow start above, kept for states that the single methods
# miss, such as the macro with EN low at slow_cold, where every node lies
# at a rail through leakage alone.
CHAIN_SPARSE = ("plain Newton and ngspice's own stepping on the sparse solver", "option sparse")

# The starts that begin from the nodeset guess; source stepping ignores it,
# and failed at reltol 1e-6 in every trim point tried.
FROM_GUESS = STARTS[:4]

# A point tried again in a new run takes gmin stepping on the sparse solver,
# which solved a trim point at code 31 that the starts from the guess
# missed in the first run.
RESTART_STARTS = (GMIN_SPARSE,)


def solve(session, analysis, setup=None, starts=STARTS):
    """Run one analysis whose operating point is solved as a DC state.

    Each start resets the circuit, which keeps its mismatch draw and its
    alterparam values but drops option and alter commands, so setup(session)
    sets them again.  A start that fails or falls back to a transient is
    dropped and the next is tried; when all are dropped the bench stops.
    Returns the analysis's reply.
    """
    misses = []
    for name, option in starts:
        session.command("reset")
        if setup:
            setup(session)
        if option:
            session.command(option)
        try:
            reply = session.command(analysis)
        except SpiceError as problem:
            misses.append(f"{name}: {str(problem).splitlines()[0]}")
            continue
        if FALLBACK.search(reply):
            misses.append(f"{name}: solved as a transient, not as a DC state")
            continue
        return reply
    raise SpiceError(f"{analysis}: no operating point from any start; " + "; ".join(misses))


# ----------------------------------------------------------------------------
# Operating points of the macro
# ----------------------------------------------------------------------------

# The macro in its fixture, sampling switch closed, with the live nodeset
MACRO = """
VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
XB    SUP VOUT SMP SUP bench_top
.nodeset v(xb.xdut.vbp)={vdd-0.5}
"""


# Transients that must show the output's inner loop run on the trapezoidal
# rule at steps of 1 ns.  Gear's rule at 5 to 100 ns damped a 20 MHz mode
# numerically, so an output that oscillated with the sampling switch open
# read as settled; the trapezoidal rule keeps a growing mode growing at any
# step, and 1 ns resolves it.
RESOLVED = "option method=trap"


def resolved(session):
    """A setup for solve(): the trapezoidal rule of the resolved transients."""
    session.command(RESOLVED)


def record_vout(env, name, title, body, analysis, top=None):
    """VOUT over a resolved transient from a DC state, as the table NAME.txt."""
    folder = Path(env["SIGNOFF_DIR"])
    session = Session(deck(title, env, body, top=top), folder, name)
    try:
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        solve(session, analysis, resolved)
        session.command(f"wrdata {name}.txt v(vout)")
    finally:
        session.close()
    return read_table(folder / f"{name}.txt", ["v(vout)"])


# The sampling kick of the kick bench, which the model's fit repeats: the
# switch closes at T_KICK, and the record runs 8 us past it, because VOUT
# must stay within 1 mV of the last sample over the final 5 us.
T_KICK = 1e-6
KICK_TRAN = "tran 1n 9u 0 1n"


def kick_circuit(code):
    """The fixture with the sampling switch closing at T_KICK, at one trim code."""
    return f"""
VSUP  SUP 0 {{vdd}}
VSMP  SMP 0 pulse(0 {{vdd}} {T_KICK:g} 1n 1n 100u 200u)
XB    SUP VOUT SMP SUP bench_top {trim_bits(code)}
"""


def trim_bits(code):
    """The fixture's trim parameters b0 to b5 for one code."""
    if not 0 <= code <= 63:
        raise SpiceError(f"trim code {code} lies outside 0 to 63")
    return " ".join(f"b{bit}={code >> bit & 1}" for bit in range(6))


def bench_code(default=32):
    """The trim code that signoff hands to a bench as SIGNOFF_CODE, else the default."""
    text = os.environ.get("SIGNOFF_CODE", "").strip()
    if not text:
        return default
    try:
        code = float(text)
    except ValueError:
        raise SpiceError(f"SIGNOFF_CODE = {text!r} is not a trim code") from None
    if code != int(code):
        raise SpiceError(f"SIGNOFF_CODE = {text!r} is not a whole trim code")
    trim_bits(int(code))
    return int(code)


def set_code(session, code, vdd, source="@v.xb.vb{bit}[dc]"):
    """Trim sources to one code; by default those of the bench fixture XB."""
    for bit in range(6):
        level = vdd if code >> bit & 1 else 0.0
        session.command(f"alter {source.format(bit=bit)} = {level}")


def dc_setup(code, vdd, temp):
    """A setup for solve(): the tight tolerances, the trim code and the temperature."""
    def setup(session):
        session.command(DC_OPTIONS)
        set_code(session, code, vdd)
        session.command(f"option temp={temp:g}")
    return setup


# Each operating point starts afresh from the live nodeset.  A point that no
# start solves is tried in a new ngspice run of the same deck, then by a
# two-point DC sweep from the nearest solved temperature, whose second point
# starts from the first.  A second op after a changed temperature does not:
# it starts over, and fell to the zero-current state.
def dc_point(session, temp, code, vdd, probes, near=None):
    """Named values of one operating point at the tight tolerances, solved as a DC state."""
    try:
        solve(session, "op", dc_setup(code, vdd, temp), FROM_GUESS)
    except SpiceError as fresh:
        again = session.restart()
        try:
            solve(again, "op", dc_setup(code, vdd, temp), RESTART_STARTS)
            check_tight(tolerances(again.command("option")))
            return {name: again.value(expression) for name, expression in probes.items()}
        except SpiceError:
            if near is None:
                raise fresh from None
        finally:
            again.close()
        try:
            solve(session, f"dc temp {near:g} {temp:g} {temp - near:g}",
                  dc_setup(code, vdd, near), FROM_GUESS)
        except SpiceError as stepped:
            raise SpiceError(f"{fresh}; from {near:g} C: {stepped}") from None
        check_tight(tolerances(session.command("option")))
        values = {}
        for name, expression in probes.items():
            session.command(f"let sasket_point = {expression}")
            values[name] = session.value("sasket_point[1]")
        return values
    check_tight(tolerances(session.command("option")))
    return {name: session.value(expression) for name, expression in probes.items()}


# A whole sweep runs as one DC sweep of temperature, each point starting
# from the one before: 34 points at reltol 1e-6 took 46 s at typ, where fresh
# operating points took over a minute each.  A sweep that fails is taken
# point by point.
def temperature_sweep(session, temps, code, vdd, name, probe="v(vout)"):
    """probe at each temperature, also written to NAME.txt as a wrdata table."""
    temps = np.asarray(temps, dtype=float)
    try:
        values = dc_sweep(session, temps, code, vdd, probe)
    except SpiceError:
        values = []
        solved = None
        for temp in temps:
            values.append(dc_point(session, temp, code, vdd, {"value": probe},
                                   near=solved)["value"])
            solved = temp
        values = np.array(values)
    np.savetxt(Path(session.folder) / f"{name}.txt", np.column_stack([temps, values]),
               fmt="%.10e", header=f"temp-sweep {probe}", comments=" ")
    return values


# The largest temperature step of each side of a sweep from 25 C.  Above
# 25 C a point of a 5 C sweep took 2 s and a 25 C step (25 to 125 C in four)
# took the whole side in 15 s against 49 s; below 25 C, 13 C steps failed
# their first start where 5 C steps took 16 s for the side (trim sample 4 at
# typ, core extracted).
COLD_STEP = 5.0
HOT_STEP = 25.0


def side_step(offsets_milli, most):
    """The largest step, at most `most` C, that reaches every offset of one side."""
    whole = int(np.gcd.reduce(np.asarray(offsets_milli, dtype=int)))
    cap = round(most * 1000)
    for count in range(max(1, -(-whole // cap)), whole + 1):
        if whole % count == 0:
            return whole // count
    raise SpiceError("no temperature step reaches the sweep's points")


def dc_sweep(session, temps, code, vdd, probe):
    """probe at rising temps from DC sweeps at the tight tolerances.

    The sweeps run outwards from the temperature nearest 25 C, where the
    trim's operating points are solved, because a fresh point at -40 C
    failed in a trim sample where the same sample's 25 C point did not; each
    side steps by the largest step up to COLD_STEP or HOT_STEP that reaches
    every temperature on it.
    """
    offsets = np.round((temps - temps[0]) * 1000).astype(int)
    if len(temps) < 2 or np.any(np.diff(offsets) <= 0):
        raise SpiceError("the temperatures do not rise")
    step_milli = int(np.gcd.reduce(np.diff(offsets)))
    grid = temps[0] + step_milli / 1000 * np.arange(offsets[-1] // step_milli + 1)
    if len(grid) < 3:
        raise SpiceError("the temperatures give fewer than three sweep points")
    start = float(grid[np.argmin(np.abs(grid - 25.0))])
    if start in (grid[0], grid[-1]):
        start = float(grid[1])
    # start lies strictly inside the grid, so both sides hold temperatures
    middle = round((start - temps[0]) * 1000)
    cold_step = side_step(middle - offsets[offsets < middle], COLD_STEP)
    hot_step = side_step(offsets[offsets > middle] - middle, HOT_STEP)

    def part(stop, increment):
        solve(session, f"dc temp {start:g} {stop:g} {increment:g}", dc_setup(code, vdd, start),
              FROM_GUESS)
        check_tight(tolerances(session.command("option")))
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        session.command(f"let sweep_value = {probe}")
        session.command("wrdata sweep_value.txt sweep_value")
        scale, values = read_table(Path(session.folder) / "sweep_value.txt", ["sweep_value"])
        return scale, np.real(values)

    scale, values = outward_sweep(part(float(temps[0]), -cold_step / 1000),
                                  part(float(temps[-1]), hot_step / 1000))
    wanted = temps[0] + np.concatenate([middle - cold_step * np.arange(middle // cold_step, 0, -1),
                                        middle + hot_step * np.arange(
                                            (offsets[-1] - middle) // hot_step + 1)]) / 1000
    if len(scale) != len(wanted) or not np.allclose(scale, wanted, atol=1e-6):
        raise SpiceError(f"the DC sweeps ran {len(scale)} points, not the {len(wanted)} asked")
    return values[np.searchsorted(scale, temps - 1e-6)]


def report(name, compute):
    """Print the figures of one bench as `name = number`; exit status 1 if it stopped."""
    try:
        figures = compute()
    except (MeasureError, NetlistError, SpiceError) as stop:
        print(f"{name}: {stop}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
