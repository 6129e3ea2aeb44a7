# ----------------------------------------------------------------------------
# test_benches.py    Line, power-up, transfer and kick command benches
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sasket.bench import side_step, temperature_sweep
from sasket.measure import MeasureError
from sasket.spice import SpiceError, read_table

BENCHES = Path(__file__).resolve().parent.parent / "benches"
FALLBACK = "Warning: gmin stepping failed\nNote: Transient op started\n"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


line = load("line")
powerup = load("powerup")
transfer = load("transfer")


class FakeSession:
    """Answers analyses from a list of replies and print from a function of the state."""

    def __init__(self, replies, probe, folder=None, record=None):
        self.replies = list(replies)
        self.probe = probe
        self.folder = folder
        self.record = record
        self.commands = []
        self.supply = None

    def command(self, text):
        self.commands.append(text)
        words = text.split()
        if words[0] == "alter":
            self.supply = float(text.split("=")[1])
        if words[0] in ("op", "tran"):
            reply = self.replies.pop(0)
            if isinstance(reply, Exception):
                raise reply
            return reply
        if words[0] == "wrdata" and self.record:
            time, columns = self.record
            names = " ".join(words[2:])
            rows = [" ".join(f"{value:.9e}" for value in (t, *row)) for t, row in
                    zip(time, zip(*columns))]
            (Path(self.folder) / words[1]).write_text(f" time {names}\n" + "\n".join(rows) + "\n")
        return ""

    def value(self, expression):
        return self.probe(self, expression)

    def restart(self):
        self.commands.append("restart")
        return self

    def close(self):
        return 0


# ----------------------------------------------------------------------------
# Line
# ----------------------------------------------------------------------------

def supply_vout(session, expression):
    assert expression == "v(vout)"
    return 0.5963 + 4e-3 * (session.supply - 1.2)


def test_line_sweep_known_answer():
    session = FakeSession(["ok\n"] * 13, supply_vout)
    vout = line.sweep(session)
    assert line.SUPPLIES[0] == 1.08 and line.SUPPLIES[-1] == 1.32 and len(line.SUPPLIES) == 13
    assert np.ptp(vout) * 1e3 == pytest.approx(0.96, abs=1e-9)
    assert session.commands[:4] == ["reset", "alter vsup dc=1.08", "option klu noopiter srcsteps=0",
                                    "op"]


def test_line_alter_is_set_again_after_each_reset():
    session = FakeSession([FALLBACK, SpiceError("op: singular"), "ok\n"] + ["ok\n"] * 12,
                          supply_vout)
    line.sweep(session)
    assert session.commands[:13] == ["reset", "alter vsup dc=1.08",
                                     "option klu noopiter srcsteps=0", "op",
                                     "reset", "alter vsup dc=1.08",
                                     "option klu noopiter srcsteps=0 gminfactor=3", "op",
                                     "reset", "alter vsup dc=1.08",
                                     "option klu noopiter srcsteps=0 gminfactor=2", "op", "reset"]


def test_line_point_from_a_transient_fallback_fails():
    session = FakeSession(["ok\n"] * 5 + [FALLBACK] * 5, supply_vout)
    with pytest.raises(SpiceError, match="no operating point from any start"):
        line.sweep(session)


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

LIVE = 0.5965


def ramp(trough_v=-0.5e-3):
    # settles by 20 us, with a trough at 36 us and 0.2 mV left at 31 us
    time = np.linspace(0.0, 42e-6, 2101)
    supply = np.clip(1.2 * (time - 1e-6) / 10e-6, 0.0, 1.2)
    vout = np.where(time < 20e-6, 0.2, LIVE + 0.2e-3)
    vout = vout + trough_v * np.exp(-0.5 * ((time - 36e-6) / 0.4e-6) ** 2)
    return time, [supply, vout, supply - 0.5, np.zeros_like(time)]


def live_vout(session, expression):
    assert expression == "v(vout)"
    return LIVE


def records(closed_trough_v=-0.5e-3, open_trough_v=-0.8e-3):
    result = {}
    for state, trough in (("closed", closed_trough_v), ("open", open_trough_v)):
        time, (supply, vout, *_) = ramp(trough)
        result[state] = (LIVE, time, supply, vout)
    return result


def test_powerup_simulate_known_answer(tmp_path):
    session = FakeSession(["ok\n", "ok\n"], live_vout, tmp_path, ramp())
    live, time, supply, vout = powerup.simulate(session, tmp_path, "powerup_open")
    assert live == pytest.approx(LIVE)
    assert np.max(np.abs(vout - LIVE)[time > 31e-6]) == pytest.approx(0.3e-3, rel=1e-3)
    assert (tmp_path / "powerup_open.txt").exists()
    analysis = session.commands.index("tran 1n 42u 0 1n")
    reset = analysis - session.commands[analysis::-1].index("reset")
    assert "option method=trap" in session.commands[reset:analysis]
    assert powerup.WINDOW == pytest.approx((31e-6, 41e-6))


def test_powerup_takes_the_worse_switch_state_in_both_orders():
    # the closed state's trough reaches 0.3 mV below the live VOUT, the open state's 0.6 mV
    figures = powerup.figures(records(-0.5e-3, -0.8e-3), 25.0)
    assert figures["error_mv"] == pytest.approx(0.6, rel=1e-3)
    assert figures["error_closed_mv"] == pytest.approx(0.3, rel=1e-3)
    assert figures["error_open_mv"] == pytest.approx(0.6, rel=1e-3)
    assert figures["error_31us_mv"] == pytest.approx(0.2, rel=1e-3)
    assert figures["live_mv"] == pytest.approx(596.5)
    figures = powerup.figures(records(-0.8e-3, -0.5e-3), 25.0)
    assert figures["error_mv"] == pytest.approx(0.6, rel=1e-3)
    assert figures["error_closed_mv"] == pytest.approx(0.6, rel=1e-3)


def test_powerup_runs_both_switch_states(monkeypatch):
    seen = []
    monkeypatch.setattr(powerup, "run", lambda env, state: seen.append(state) or
                        records()[state])
    figures = powerup.powerup({"SIGNOFF_TEMP": "25"})
    assert sorted(seen) == ["closed", "open"]
    assert figures["error_mv"] == pytest.approx(0.6, rel=1e-3)
    assert powerup.SWITCH["open"][0] == "0" and "pwl" in powerup.SWITCH["closed"][0]


def test_powerup_fails_when_either_ramp_fails(monkeypatch):
    def run(env, state):
        if state == "open":
            raise SpiceError("tran: timestep too small")
        return records()[state]

    monkeypatch.setattr(powerup, "run", run)
    with pytest.raises(SpiceError, match="timestep too small"):
        powerup.powerup({"SIGNOFF_TEMP": "25"})


@pytest.mark.parametrize("replies", [
    [FALLBACK] * 5 + ["ok\n"],
    ["ok\n", FALLBACK, SpiceError("tran: timestep too small"), FALLBACK, FALLBACK, FALLBACK],
])
def test_powerup_from_a_transient_fallback_fails(tmp_path, replies):
    session = FakeSession(replies, live_vout, tmp_path, ramp())
    with pytest.raises(SpiceError, match="no operating point from any start"):
        powerup.simulate(session, tmp_path)


def test_powerup_missing_or_garbled_record_fails(tmp_path):
    session = FakeSession(["ok\n", "ok\n"], live_vout, tmp_path, None)
    with pytest.raises(SpiceError, match="not written"):
        powerup.simulate(session, tmp_path)
    (tmp_path / "powerup.txt").write_text(" time v(sup) v(vout)\n 0 0 0\n 1e-6 x 0\n 2e-6 0 0\n")
    session = FakeSession(["ok\n", "ok\n"], live_vout, tmp_path, None)
    with pytest.raises(SpiceError, match="unreadable"):
        powerup.simulate(session, tmp_path)


def test_powerup_dead_reference_or_missing_state_fails():
    dead = records()
    dead["open"] = (0.0,) + dead["open"][1:]
    with pytest.raises(MeasureError, match="dead"):
        powerup.figures(dead, 25.0)
    with pytest.raises(KeyError):
        powerup.figures({"open": records()["open"]}, 25.0)


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

OPTIONS = "reltol (real) = 1e-06\nvntol (real) = 1e-09\n"


class TransferSession(FakeSession):
    """Keeps the temperature of the last option line and lists tight tolerances.

    The whole sweep as one DC analysis fails unless sweep is set, so that
    the point-by-point path is tested.
    """

    temp = None
    sweep = False

    def command(self, text):
        if text.startswith("option temp="):
            self.temp = float(text.split("=")[1])
        if text.startswith("dc temp 25 "):
            self.commands.append(text)
            if not self.sweep:
                raise SpiceError(f"{text}: Error")
            start, stop, step = (float(word) for word in text.split()[2:])
            self.span = np.arange(start, stop + step / 2, step)
            return ""
        if text.startswith("wrdata sweep_value.txt") and self.sweep:
            self.commands.append(text)
            rows = [f"{t:.6e} {ptat_vout(self, 'v(vout)', t):.9e}" for t in self.span]
            (Path(self.folder) / "sweep_value.txt").write_text(
                " temp-sweep sweep_value\n" + "\n".join(rows) + "\n")
            return ""
        if text.startswith("dc temp "):
            self.commands.append(text)
            self.temp = float(text.split()[3])
            reply = self.replies.pop(0)
            if isinstance(reply, Exception):
                raise reply
            return reply
        if text == "option":
            self.commands.append(text)
            return OPTIONS
        return super().command(text)


def ptat_vout(session, expression, temp=None):
    assert expression in ("v(vout)", "sasket_point[1]")
    temp = session.temp if temp is None else temp
    return 2e-3 * (temp + 273.15) + 1e-6 * (temp == 125.0) * 300


def test_transfer_sweep_known_answer(tmp_path):
    session = TransferSession(["ok\n"] * 34, ptat_vout, tmp_path)
    vout = temperature_sweep(session, transfer.TEMPS, transfer.MID_CODE, 1.2, "transfer")
    assert len(transfer.TEMPS) == 34 and transfer.TEMPS[0] == -40 and transfer.TEMPS[-1] == 125
    assert vout[0] == pytest.approx(0.4663) and vout[-1] == pytest.approx(0.7966)
    figures = transfer.transfer_figures(transfer.TEMPS, vout)
    assert figures["slope_mv_per_k"] == pytest.approx(2.0, abs=0.01)
    assert 0.1 < figures["deviation_mv"] < 0.3
    temps, table = read_table(tmp_path / "transfer.txt", ["v(vout)"])
    assert np.allclose(temps, transfer.TEMPS) and np.allclose(table, vout)
    assert "alter @v.xb.vb5[dc] = 1.2" in session.commands
    assert "alter @v.xb.vb0[dc] = 0.0" in session.commands


def test_transfer_point_takes_the_next_start(tmp_path):
    session = TransferSession([FALLBACK, "ok\n"] + ["ok\n"] * 33, ptat_vout, tmp_path)
    vout = temperature_sweep(session, transfer.TEMPS, transfer.MID_CODE, 1.2, "transfer")
    assert session.commands.count("op") == 35
    assert session.commands.count("option klu noopiter srcsteps=0") == 35
    assert session.commands.count("option klu noopiter srcsteps=0 gminfactor=3") == 2
    assert session.commands.count("option klu noopiter srcsteps=0 gminfactor=2") == 1
    assert session.commands.count("option sparse noopiter srcsteps=0") == 1
    assert session.commands.count("reset") == 39
    assert vout[0] == pytest.approx(0.4663)


def test_transfer_point_from_a_transient_fallback_fails(tmp_path):
    session = TransferSession(["ok\n"] * 3 + [FALLBACK] * 9, ptat_vout, tmp_path)
    with pytest.raises(SpiceError, match="from -30 C: dc temp -30 -25 5: no operating point"):
        temperature_sweep(session, transfer.TEMPS, transfer.MID_CODE, 1.2, "transfer")
    first = TransferSession([FALLBACK] * 5, ptat_vout, tmp_path)
    with pytest.raises(SpiceError, match="no operating point from any start"):
        temperature_sweep(first, transfer.TEMPS, transfer.MID_CODE, 1.2, "transfer")


def test_transfer_point_that_no_fresh_start_solves_steps_from_its_neighbour(tmp_path):
    replies = ["ok\n"] * 3 + [FALLBACK] * 5 + ["ok\n"] * 31
    session = TransferSession(replies, ptat_vout, tmp_path)
    vout = temperature_sweep(session, transfer.TEMPS, transfer.MID_CODE, 1.2, "transfer")
    assert vout[3] == pytest.approx(2e-3 * (-25 + 273.15))
    assert "dc temp -30 -25 5" in session.commands and "restart" in session.commands
    assert "let sasket_point = v(vout)" in session.commands
    assert not session.replies
    assert not session.replies


# ----------------------------------------------------------------------------
# Kick on the transistors and the model
# ----------------------------------------------------------------------------

kick = load("kick")


def kick_record(droop_v, tau):
    time = np.linspace(0.0, 9e-6, 9001)
    start = kick.T_KICK
    vout = 0.596 - droop_v * np.exp(-np.clip(time - start, 0.0, None) / tau) * (time >= start)
    return time, vout


def test_kick_compares_the_model_with_the_transistors(monkeypatch, tmp_path):
    records = {"kick": kick_record(0.160, 0.04e-6), "kick_model": kick_record(0.140, 0.05e-6)}
    monkeypatch.setattr(kick, "record", lambda env, name, *rest, **keys: records[name])
    monkeypatch.setattr(kick, "parameter_file", lambda corner: tmp_path / "typ.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    (tmp_path / "typ.spice").write_text(".model sasket_typ sasket\n")
    figures = kick.kick({"SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path)})
    assert figures["droop_mv"] == pytest.approx(160.0, rel=1e-3)
    assert figures["model_droop_mv"] == pytest.approx(140.0, rel=1e-3)
    # 140 / 160 - 1 = -12.5 %, and settling 0.05 ln 140 against 0.04 ln 160 is +22.3 %
    assert figures["model_droop_error_pct"] == pytest.approx(12.5, abs=0.1)
    assert figures["model_settle_error_pct"] == pytest.approx(
        (0.05 * np.log(140.0)) / (0.04 * np.log(160.0)) * 100 - 100, abs=0.3)


def test_kick_runs_at_the_code_that_signoff_sets(monkeypatch, tmp_path):
    bodies = []

    def record(env, name, title, body, top=None):
        bodies.append(body)
        return kick_record(0.160, 0.04e-6)

    monkeypatch.setattr(kick, "record", record)
    monkeypatch.setattr(kick, "parameter_file", lambda corner: tmp_path / "typ.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    (tmp_path / "typ.spice").write_text(".model sasket_typ sasket\n")
    monkeypatch.setenv("SIGNOFF_CODE", "48")
    kick.kick({"SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path)})
    assert len(bodies) == 2
    for body in bodies:
        assert "bench_top b0=0 b1=0 b2=0 b3=0 b4=1 b5=1" in body
        assert "pulse(0 {vdd} 1e-06 1n 1n" in body
    monkeypatch.delenv("SIGNOFF_CODE")
    kick.kick({"SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path)})
    assert "bench_top b0=0 b1=0 b2=0 b3=0 b4=0 b5=1" in bodies[-1]


def test_kick_alive_reach_follows_the_code():
    assert kick.alive_reach(32) == pytest.approx(0.04)
    assert kick.alive_reach(0) == pytest.approx(0.088)
    assert kick.alive_reach(63) == pytest.approx(0.0865)


@pytest.mark.parametrize("text", ["64", "-1", "31.5", "x", "1e9"])
def test_kick_at_a_garbled_code_fails(monkeypatch, tmp_path, text):
    monkeypatch.setattr(kick, "record", lambda env, name, *rest, **keys:
                        kick_record(0.160, 0.04e-6))
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(SpiceError):
        kick.kick({"SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path)})


def test_kick_without_the_corner_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kick, "record", lambda env, name, *rest, **keys:
                        kick_record(0.160, 0.04e-6))
    monkeypatch.setattr(kick, "parameter_file", lambda corner: tmp_path / "missing.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    with pytest.raises(SpiceError):
        kick.kick({"SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path)})


# ----------------------------------------------------------------------------
# Trim population of the model
# ----------------------------------------------------------------------------

population = load("population")
MODEL = Path(__file__).resolve().parent.parent / "model"


def population_root(tmp_path):
    (tmp_path / "model" / "corners").mkdir(parents=True)
    (tmp_path / "model" / "corners" / "typ.spice").write_text(
        (MODEL / "corners" / "typ.spice").read_text())
    rows = ["# spreads", " ".join(population.TRANSFER)]
    for index in range(12):
        offset = (index - 5.5) * 0.1e-3
        rows.append(" ".join(f"{offset if key == 'core_offset' else 0.0:.6e}"
                             for key in population.TRANSFER))
    (tmp_path / "model" / "spreads.txt").write_text("\n".join(rows) + "\n")
    return tmp_path


def test_population_takes_the_percentile_and_checks_the_compiled_model(monkeypatch, tmp_path):
    monkeypatch.setattr(population, "ROOT", population_root(tmp_path))
    monkeypatch.setattr(population, "simulated", lambda folder, parameters, code, vdd:
                        population.transfer_vout(parameters, np.array(population.CHECK_TEMPS),
                                                 code))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    figures = population.population({"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path),
                               "SIGNOFF_CORNER": "typ"})
    assert figures["draws"] == 4000
    assert figures["median_c"] < figures["error_c"] <= figures["worst_c"]
    assert figures["equation_match_uv"] == pytest.approx(0.0, abs=1e-9)


def test_population_fails_when_the_compiled_model_differs(monkeypatch, tmp_path):
    monkeypatch.setattr(population, "ROOT", population_root(tmp_path))
    monkeypatch.setattr(population, "simulated", lambda folder, parameters, code, vdd:
                        population.transfer_vout(parameters, np.array(population.CHECK_TEMPS),
                                                 code) + 50e-6)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    with pytest.raises(MeasureError):
        population.population({"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path),
                               "SIGNOFF_CORNER": "typ"})


def test_population_without_spreads_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(population, "ROOT", population_root(tmp_path))
    (tmp_path / "model" / "spreads.txt").unlink()
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    with pytest.raises(MeasureError):
        population.population({"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path),
                               "SIGNOFF_CORNER": "typ"})


def test_transfer_point_solved_in_a_new_run_keeps_its_value(tmp_path):
    replies = ["ok\n"] * 3 + [FALLBACK] * 4 + ["ok\n"] * 31
    session = TransferSession(replies, ptat_vout, tmp_path)
    vout = temperature_sweep(session, transfer.TEMPS, transfer.MID_CODE, 1.2, "transfer")
    assert vout[3] == pytest.approx(2e-3 * (-25 + 273.15))
    assert session.commands.count("restart") == 1
    assert not any(command.startswith("dc temp") and not command.startswith("dc temp 25 ")
                   for command in session.commands)


def test_transfer_sweep_as_one_dc_analysis(tmp_path):
    session = TransferSession([], ptat_vout, tmp_path)
    session.sweep = True
    vout = temperature_sweep(session, transfer.TEMPS, transfer.MID_CODE, 1.2, "transfer")
    assert vout[0] == pytest.approx(0.4663) and vout[-1] == pytest.approx(0.7966)
    assert session.commands.count("dc temp 25 -40 -5") == 1 and "op" not in session.commands
    assert session.commands.count("dc temp 25 125 5") == 1
    assert "let sweep_value = v(vout)" in session.commands
    temps, table = read_table(tmp_path / "transfer.txt", ["v(vout)"])
    assert np.allclose(table, vout)


def test_transfer_sweep_of_missing_points_is_taken_point_by_point(tmp_path):
    session = TransferSession(["ok\n"] * 34, ptat_vout, tmp_path)
    session.sweep = True
    falling = transfer.TEMPS[::-1]
    vout = temperature_sweep(session, falling, transfer.MID_CODE, 1.2, "transfer")
    assert session.commands.count("op") == 34 and len(vout) == 34
    assert vout[0] == pytest.approx(2e-3 * (125 + 273.15) + 300e-6)


def test_uneven_temperatures_are_read_from_a_finer_sweep(tmp_path):
    session = TransferSession([], ptat_vout, tmp_path)
    session.sweep = True
    temps = np.array([-40.0, 25.0, 125.0])
    vout = temperature_sweep(session, temps, transfer.MID_CODE, 1.2, "sweep")
    assert vout == pytest.approx(2e-3 * (temps + 273.15) + 300e-6 * (temps == 125.0))
    assert "dc temp 25 -40 -5" in session.commands and "dc temp 25 125 25" in session.commands


def test_sweep_sides_take_the_largest_step_that_reaches_every_point():
    assert side_step([65000], 5.0) == 5000
    assert side_step([65000], 25.0) == 16250
    assert side_step([100000], 25.0) == 25000
    assert side_step([5000, 50000, 100000], 25.0) == 5000
    assert side_step([30000, 60000], 25.0) == 15000
    with pytest.raises(SpiceError):
        side_step([], 25.0)


# ----------------------------------------------------------------------------
# Start-up transients
# ----------------------------------------------------------------------------

startup = load("startup")


def startup_session(monkeypatch, tmp_path, replies):
    session = FakeSession(replies, lambda s, e: 0.0, tmp_path,
                          ([0.0, 1e-6, 2e-6], [[0.0, 0.6, 1.2], [0.0, 0.3, 0.6]]))
    monkeypatch.setattr(startup, "Session", lambda *args: session)
    monkeypatch.setattr(startup, "deck", lambda *args: "")
    return session


def test_startup_transient_tighter_after_a_stop(monkeypatch, tmp_path):
    stop = SpiceError("tran: Timestep too small")
    session = startup_session(monkeypatch, tmp_path, [stop, stop, "ok\n"])
    time, supply, vout = startup.transient({"SIGNOFF_DIR": str(tmp_path)}, "ramp", "t", "",
                                           "tran 1u 1070u 0 1u", ["v(sup)", "v(vout)"])
    assert np.allclose(time, [0.0, 1e-6, 2e-6]) and np.allclose(vout, [0.0, 0.3, 0.6])
    assert np.allclose(supply, [0.0, 0.6, 1.2])
    tolerances = [c for c in session.commands if c.startswith("option abstol")]
    assert tolerances == [startup.TOLERANCES[0]] * 2 + [startup.TOLERANCES[1]]
    solvers = [c for c in session.commands if c.startswith("option klu") or
               c.startswith("option sparse")]
    assert solvers == ["option sparse noopiter srcsteps=0", "option klu noopiter srcsteps=0",
                       "option sparse noopiter srcsteps=0"]
    assert startup.TOLERANCES[0] == "option abstol=1e-14 chgtol=1e-16"


def test_startup_held_transient_runs_once_a_tolerance(monkeypatch, tmp_path):
    stop = SpiceError("tran: Timestep too small")
    session = startup_session(monkeypatch, tmp_path, [stop, stop])
    with pytest.raises(SpiceError, match="abstol=1e-14.*abstol=1e-15"):
        startup.transient({"SIGNOFF_DIR": str(tmp_path)}, "held", "t", "",
                          "tran 20n 36u 0 20n", ["v(sup)", "v(vout)"], uic=True)
    assert session.commands.count("tran 20n 36u 0 20n uic") == 2
    assert session.commands.count("option sparse noopiter srcsteps=0") == 2
    assert not session.replies


# ----------------------------------------------------------------------------
# Model bench operating points
# ----------------------------------------------------------------------------

model_bench = load("model")


class SweptSession(FakeSession):
    """Fresh operating points fail; a DC sweep of temperature writes its table."""

    def __init__(self, folder, points):
        super().__init__([], None, folder)
        self.points = points

    def command(self, text):
        self.commands.append(text)
        words = text.split()
        if words[0] == "op":
            raise SpiceError("op: Error")
        if words[:2] == ["dc", "temp"]:
            start, stop, step = (float(word) for word in words[2:])
            self.scale = np.arange(start, stop + step / 2, step)[:self.points]
            return "ok\n"
        if text == "option":
            return OPTIONS
        if words[0] == "wrdata":
            names = words[2:]
            rows = [" ".join(f"{v:.9e}" for v in (t, *[2e-3 * (t + 273.15) + i for i in
                                                          range(len(names))]))
                    for t in self.scale]
            (Path(self.folder) / words[1]).write_text(
                " temp-sweep " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
        return ""


def test_model_point_steps_from_a_solved_temperature(tmp_path):
    session = SweptSession(tmp_path, 100)
    values = model_bench.macro_point(session, 125.0, 32, {"vout": "v(vout)", "idd": "-i(vsup)"},
                                     1.2, near=25.0)
    assert values["vout"] == pytest.approx(2e-3 * 398.15) and values["idd"] == pytest.approx(
        2e-3 * 398.15 + 1)
    assert "dc temp 25 125 5" in session.commands
    assert "let sasket_p1 = -i(vsup)" in session.commands
    session = SweptSession(tmp_path, 100)
    values = model_bench.macro_point(session, -40.0, 32, {"vout": "v(vout)"}, 1.2, near=25.0)
    assert "dc temp 25 -40 -5" in session.commands
    assert values["vout"] == pytest.approx(2e-3 * 233.15)


def test_model_point_without_a_neighbour_or_with_a_short_sweep_fails(tmp_path):
    with pytest.raises(SpiceError, match="no operating point from any start"):
        model_bench.macro_point(SweptSession(tmp_path, 100), 125.0, 32, {"vout": "v(vout)"}, 1.2)
    with pytest.raises(SpiceError, match="ran 7 points"):
        model_bench.macro_point(SweptSession(tmp_path, 7), 125.0, 32, {"vout": "v(vout)"}, 1.2,
                                near=25.0)


class EnableSweptSession(SweptSession):
    """A DC sweep of the enable source writes its table as the temperature sweep does."""

    def command(self, text):
        words = text.split()
        if words[:2] == ["dc", "ven"]:
            self.commands.append(text)
            start, stop, step = (float(word) for word in words[2:])
            self.scale = np.linspace(start, stop, round((stop - start) / step) + 1)[:self.points]
            return "ok\n"
        return super().command(text)


def test_model_off_point_swept_from_en_high(tmp_path):
    session = EnableSweptSession(tmp_path, 100)
    off = model_bench.off_point(session, 1.2)
    assert "dc ven 0 -1.2 -0.06" in session.commands
    # the table's columns are 2e-3 * (scale + 273.15) + column index
    assert off["vout"] == pytest.approx(2e-3 * (-1.2 + 273.15))
    assert off["idd"] == pytest.approx(2e-3 * (-1.2 + 273.15) + 1)
    with pytest.raises(SpiceError, match="EN sweep ran 5 points"):
        model_bench.off_point(EnableSweptSession(tmp_path, 5), 1.2)


class EnableSettledSession(SweptSession):
    """The sweep of the enable source fails; a transient writes its table up to `end`."""

    def __init__(self, folder, end):
        super().__init__(folder, 100)
        self.end = end

    def command(self, text):
        words = text.split()
        if words[:2] == ["dc", "ven"]:
            self.commands.append(text)
            raise SpiceError("dc ven: Error")
        if words[0] == "tran":
            self.commands.append(text)
            self.scale = np.linspace(0.0, self.end, 1011)
            return "ok\n"
        return super().command(text)


def test_model_off_point_after_en_falls_in_a_transient(tmp_path):
    session = EnableSettledSession(tmp_path, 101e-6)
    off = model_bench.off_point(session, 1.08)
    assert model_bench.OFF_TRAN in session.commands
    assert "-vdd" in model_bench.CIRCUIT and "pwl(0 0 1u 0 1.01u" in model_bench.CIRCUIT
    # the table's columns are 2e-3 * (scale + 273.15) + column index, at its last point
    assert off["vout"] == pytest.approx(2e-3 * (101e-6 + 273.15))
    assert off["idd"] == pytest.approx(2e-3 * (101e-6 + 273.15) + 1)
    with pytest.raises(SpiceError, match="ended at"):
        model_bench.off_point(EnableSettledSession(tmp_path, 50e-6), 1.08)


# ----------------------------------------------------------------------------
# Ring after a charge into VOUT
# ----------------------------------------------------------------------------

ring = load("ring")


def ring_output(level_v=0.596, amplitude_v=0.0):
    # 5 fC on 10 pF is 0.5 mV, recovering in 50 ns, with a steady 20 MHz ring
    time = np.linspace(0.0, 4.5e-6, 18001)
    after = time >= ring.T_INJECT
    dt = time[after] - ring.T_INJECT
    vout = np.full_like(time, level_v)
    vout[after] += 0.5e-3 * np.exp(-dt / 50e-9) + amplitude_v * np.sin(2 * np.pi * 20e6 * dt)
    return time, vout


def test_ring_bench_known_answer(monkeypatch):
    monkeypatch.setattr(ring, "simulate", lambda env: ring_output(amplitude_v=28e-3))
    figures = ring.ring({"SIGNOFF_TEMP": "25"})
    assert figures["ring_mv"] == pytest.approx(56.0, rel=1e-3)
    assert ring.CHARGE / ring.LOAD == pytest.approx(0.5e-3)
    # the pulse's height times its 1 ns of full-height equivalent is the 5 fC, at 0.5 us
    words = ring.CIRCUIT.split("pulse(")[1].split(")")[0].split()
    assert float(words[1]) * 1e-9 == pytest.approx(5e-15) and float(words[2]) == ring.T_INJECT
    assert words[3:6] == ["0.1n", "0.1n", "0.9n"]
    assert "VSMP  SMP 0 0" in ring.CIRCUIT


def test_ring_bench_on_a_dead_output_fails(monkeypatch):
    monkeypatch.setattr(ring, "simulate", lambda env: ring_output(level_v=0.0))
    with pytest.raises(MeasureError, match="dead"):
        ring.ring({"SIGNOFF_TEMP": "25"})


# ----------------------------------------------------------------------------
# Trim code of a bench and the resolved power bench
# ----------------------------------------------------------------------------

from sasket.bench import RESOLVED, bench_code, trim_bits   # noqa: E402

power = load("power")


def test_trim_bits_known_answer():
    assert trim_bits(32) == "b0=0 b1=0 b2=0 b3=0 b4=0 b5=1"
    assert trim_bits(0) == "b0=0 b1=0 b2=0 b3=0 b4=0 b5=0"
    assert trim_bits(63) == "b0=1 b1=1 b2=1 b3=1 b4=1 b5=1"
    assert trim_bits(5) == "b0=1 b1=0 b2=1 b3=0 b4=0 b5=0"


def test_bench_code_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert bench_code() == 32
    monkeypatch.setenv("SIGNOFF_CODE", "48.0")
    assert bench_code() == 48
    for text in ("", "  "):
        monkeypatch.setenv("SIGNOFF_CODE", text)
        assert bench_code() == 32


def test_power_bench_states():
    sample, analysis, setup = power.SWITCH["open"]
    assert sample == "0" and analysis == "tran 1n 142u 0 1n"
    session = FakeSession([], None)
    setup(session)
    assert session.commands == [RESOLVED] == ["option method=trap"]
    assert power.SWITCH["closed"][0] == "{vdd}" and power.SWITCH["closed"][2] is None
    assert power.main(["shut"]) == 2
    assert power.main(["open", "closed"]) == 2
