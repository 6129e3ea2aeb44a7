#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_params.py    Model parameter files from a sign-off run folder
# ----------------------------------------------------------------------------
"""python3 scripts/model_params.py RUN [RUN ...]

Each RUN is an out folder of `signoff run` or `signoff sim` holding the
model, kick and powerup benches.  For every corner where all three ran, the
model bench's parameters are taken as they are, the power-up time and the
output stage are fitted to the transistors' records by simulations of the
model in the kick bench's own fixture, and model/corners/CORNER.spice is
written.  The typical corner also gives model/sasket_typ.vams, the model's
defaults, and the model bench's mismatch samples give model/spreads.txt.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sasket.bench import KICK_TRAN, RESOLVED, T_KICK, Session, kick_circuit  # noqa: E402
from sasket.measure import MeasureError, kick_figures, settling_time    # noqa: E402
from sasket.model import (DYNAMIC, STATIC, TRANSFER, corner_file,  # noqa: E402
                          defaults_include, minimise, read_parameters, spreads_file)
from sasket.spice import SpiceError, read_table                         # noqa: E402

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
T_RAMP = (1e-6, 11e-6)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------


def bench_folders(runs, bench, record):
    """Folder of each corner's nominal run of a bench, and of its mismatch samples.

    Only folders that hold the bench's record count, so a run that stopped
    is passed over.
    """
    nominal, samples = {}, []
    for run in runs:
        for folder in sorted(Path(run).glob(f"**/spec/{bench}/*")):
            if not (folder / record).exists():
                continue
            corner, _, sample = folder.name.partition("_sample_")
            if sample:
                samples.append((corner, int(sample), folder))
            elif folder.name in CORNERS:
                if folder.name in nominal:
                    raise MeasureError(f"two runs of {bench} at {folder.name}: "
                                       f"{nominal[folder.name]} and {folder}")
                nominal[folder.name] = folder
    return nominal, samples


def spice_init(folder):
    """The .spiceinit of the run that holds folder, which loads the kit's and the model's OSDI."""
    for parent in folder.parents:
        if (parent / "spice" / ".spiceinit").exists():
            return parent / "spice"
    raise SpiceError(f"no spice/.spiceinit above {folder}")


# ----------------------------------------------------------------------------
# Model in the bench fixture
# ----------------------------------------------------------------------------

# The model's kick runs as the kick bench runs it, at code 32.
KICK = kick_circuit(32)
POWERUP = """
VSUP  SUP 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
VSMP  SMP 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
XB    SUP VOUT SMP SUP bench_top
"""
TRAN = {"kick": (KICK_TRAN, RESOLVED), "powerup": ("tran 20n 42u 0 20n", None)}


def fixture_deck(header, parameters, circuit):
    """A deck of the model in the bench fixture, its transient parameters as .param values."""
    fixed = " ".join(f"{key}={parameters[key]:.10g}" for key in STATIC)
    free = " ".join(f"{key}={{p_{key}}}" for key in DYNAMIC)
    lines = [
        "* model in the bench fixture",
        f".include {header}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/"
        "sg13g2_stdcell.spice",
        f".include {ROOT / 'benches' / 'load.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        ".param " + " ".join(f"p_{key}={parameters[key]:.10g}" for key in DYNAMIC),
        f".model sasket_fit sasket {fixed} {free}",
        ".subckt sasket VDD VSS VOUT EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5",
        "NMODEL VDD VSS VOUT EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sasket_fit",
        ".ends sasket",
        circuit.strip(),
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Fixture:
    """The model in one bench's fixture, rerun with other transient parameters."""

    def __init__(self, folder, name, header, parameters, circuit, init):
        os.environ["SPICE_USERINIT_DIR"] = str(init)
        self.folder = Path(folder)
        self.name = name
        self.session = Session(fixture_deck(header, parameters, circuit), folder, name)
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")

    def record(self, values):
        for key, value in values.items():
            self.session.command(f"alterparam p_{key}={value:.10g}")
        analysis, method = TRAN[self.name]
        self.session.command("reset")
        if method:
            self.session.command(method)
        self.session.command(analysis)
        self.session.command(f"wrdata {self.name}.txt v(vout)")
        return read_table(self.folder / f"{self.name}.txt", ["v(vout)"])

    def close(self):
        self.session.close()


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

POWERUP_BAND = 1e-3
POWERUP_HOLD = 5e-6


def powerup_time(time, vout):
    """Time from the start of the ramp until VOUT stays within 1 mV of its last sample."""
    return T_RAMP[0] + settling_time(time, vout, T_RAMP[0], POWERUP_BAND, POWERUP_HOLD)


def fit_power_up(fixture, parameters, target):
    """tau_on that gives the transistors' power-up time, by a secant on the model's own."""
    tau = parameters["tau_on"]
    for _ in range(6):
        reached = powerup_time(*fixture.record({"tau_on": tau}))
        if abs(reached - target) < 20e-9:
            break
        start = T_RAMP[0]
        tau *= max(target - start, 0.1e-6) / max(reached - start, 0.1e-6)
    return tau


# Droop and settling time are the compared figures.  The two-pole stage
# cannot give the transistors' droop and settling time together (at typ its
# best with equal weights was 9 % short and 25 % long, at slow_hot with a
# threefold weight 13 % short and 31 % long), so the settling time weighs
# six times the droop; the overshoot weighs little, because the transistors'
# ring is a large-signal effect that the stage follows only roughly.
WEIGHTS = {"droop_mv": 1.0, "settle_us": 6.0, "overshoot_mv": 0.05}
FITTED = ("ugf", "rout", "isource", "slew_rate")


def fit_kick(fixture, parameters, target, evaluations=160):
    """Output-stage parameters whose kick matches the transistors' figures."""
    def cost(logs):
        values = dict(zip(FITTED, np.exp(logs)))
        try:
            figures = kick_figures(*fixture.record(values), T_KICK)
        except (MeasureError, SpiceError):
            return 1e3
        return sum(weight * math.log((figures[key] + 1.0) / (target[key] + 1.0)) ** 2
                   for key, weight in WEIGHTS.items())

    start = np.log([parameters[key] for key in FITTED])
    best, _ = minimise(cost, start, np.full(len(FITTED), 0.5), evaluations)
    fitted = dict(zip(FITTED, np.exp(best)))
    figures = kick_figures(*fixture.record(fitted), T_KICK)
    return fitted, figures


# Off current of the power-down budget, for a circuit that does not yet turn
# off with EN low
OFF_BUDGET = 0.1e-6


def corner_parameters(corner, model_folder, kick_folder, powerup_folder, start, work,
                      evaluations):
    """Every parameter of one corner, and notes on those that are not the corner's own."""
    parameters, notes = dict(start), []
    measured = [key for key in STATIC if key != "idd_off"]
    parameters.update(read_parameters(model_folder / "parameters.txt", measured))
    try:
        parameters.update(read_parameters(model_folder / "parameters.txt", ["idd_off"]))
    except MeasureError:
        parameters["idd_off"] = OFF_BUDGET
        notes.append(f"idd_off is the budget's {OFF_BUDGET * 1e6:g} uA: the macro did not turn "
                     f"off with EN low")
    if model_folder.name != corner:
        notes.append(f"static parameters of {model_folder.name}: no model bench ran at {corner}")
    for note in notes:
        print(f"{corner}: {note}")
    header = kick_folder / "header.spice"
    init = spice_init(kick_folder)

    time, vout = read_table(kick_folder / "kick.txt", ["v(vout)"])
    kick_target = kick_figures(time, vout, T_KICK)
    time, vout = read_table(powerup_folder / "powerup.txt", ["v(vout)"])
    powerup_target = powerup_time(time, vout)

    fixture = Fixture(work / corner, "kick", header, parameters, KICK, init)
    try:
        fitted, kick_model = fit_kick(fixture, parameters, kick_target, evaluations)
    finally:
        fixture.close()
    parameters.update(fitted)

    fixture = Fixture(work / corner, "powerup", header, parameters, POWERUP, init)
    try:
        parameters["tau_on"] = fit_power_up(fixture, parameters, powerup_target)
    finally:
        fixture.close()

    print(f"{corner}: kick droop {kick_model['droop_mv']:.1f} mV against "
          f"{kick_target['droop_mv']:.1f}, settling {kick_model['settle_us']:.3f} us against "
          f"{kick_target['settle_us']:.3f}, overshoot {kick_model['overshoot_mv']:.1f} mV "
          f"against {kick_target['overshoot_mv']:.1f}; power-up {powerup_target * 1e6:.2f} us, "
          f"tau_on {parameters['tau_on'] * 1e6:.3f} us")
    return parameters, notes


# Starting point of the fits, near the typical corner's result, and the sink
# current of the class-A output stage, which the kick does not exercise
START = {"tau_on": 2e-6, "ugf": 11e6, "slew_rate": 1.4e7, "rout": 2e3, "isource": 0.4e-3,
         "isink": 55e-6}


def main(argv):
    parser = argparse.ArgumentParser(description="model parameter files from run folders")
    parser.add_argument("runs", nargs="+", type=Path)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "model_params")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="comma-separated corners to write, of those the runs hold")
    parser.add_argument("--evaluations", type=int, default=160,
                        help="model runs of the kick fit at each corner")
    parser.add_argument("--start", default="",
                        help="starting point of the fits, as comma-separated NAME=VALUE")
    parser.add_argument("--static-from-typ", action="store_true",
                        help="at a corner without a model bench, take typ's static parameters")
    options = parser.parse_args(argv)
    runs = [run.resolve() for run in options.runs]
    source = " ".join(os.path.relpath(Path(word).resolve(), ROOT) if Path(word).exists()
                      else word for word in argv)
    start = dict(START)
    for field in filter(None, options.start.split(",")):
        name, _, value = field.partition("=")
        if name not in START:
            print(f"model_params: no fitted parameter {name}", file=sys.stderr)
            return 1
        start[name] = float(value)

    try:
        models, samples = bench_folders(runs, "model", "parameters.txt")
        kicks, _ = bench_folders(runs, "kick", "kick.txt")
        powerups, _ = bench_folders(runs, "powerup", "powerup.txt")
    except MeasureError as stop:
        print(f"model_params: {stop}", file=sys.stderr)
        return 1
    chosen = options.corners.split(",")
    unknown = [corner for corner in chosen if corner not in CORNERS]
    if unknown:
        print(f"model_params: no corner {', '.join(unknown)}", file=sys.stderr)
        return 1
    complete = [corner for corner in CORNERS if corner in kicks and corner in powerups
                and (corner in models or options.static_from_typ)]
    if "typ" not in complete or "typ" not in models:
        print("model_params: the runs hold no model, kick and powerup benches at typ",
              file=sys.stderr)
        return 1
    corners = [corner for corner in complete if corner in chosen]

    written = []
    try:
        for corner in corners:
            parameters, notes = corner_parameters(corner, models.get(corner, models["typ"]),
                                                  kicks[corner], powerups[corner], start,
                                                  options.work.resolve(), options.evaluations)
            path = ROOT / "model" / "corners" / f"{corner}.spice"
            path.parent.mkdir(exist_ok=True)
            path.write_text(corner_file(corner, parameters, source, notes))
            written.append(path)
            if corner == "typ":
                path = ROOT / "model" / "sasket_typ.vams"
                path.write_text(defaults_include(parameters, source, notes))
                written.append(path)

        typical = [read_parameters(folder / "parameters.txt", TRANSFER)
                   for corner, _, folder in sorted(samples) if corner == "typ"]
        if typical:
            path = ROOT / "model" / "spreads.txt"
            path.write_text(spreads_file(typical, source))
            written.append(path)
    except (MeasureError, SpiceError) as stop:
        print(f"model_params: {stop}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {os.path.relpath(path, ROOT)}")
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        print(f"not written at {', '.join(missing)}: their files are unchanged")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
