# ----------------------------------------------------------------------------
# test_spice.py    wrdata tables and ngspice sessions
# ----------------------------------------------------------------------------

import pytest

from sasket.bench import FROM_GUESS, STARTS, Session, environment, set_code, solve
from sasket.spice import (DC_OPTIONS, SpiceError, check_tight, deck_tolerances, outward_sweep,
                          read_table, tolerances)


def test_complex_and_real_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency v(a) v(a) i(vp)\n 1.0 2.0 -1.0 3.0\n 10.0 4.0 0.5 -3.0\n")
    freq, a, current = read_table(path, ["v(a)", "i(vp)"])
    assert list(freq) == [1.0, 10.0]
    assert a[0] == 2.0 - 1.0j and a[1] == 4.0 + 0.5j
    assert list(current) == [3.0, -3.0]


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(SpiceError):
        read_table(tmp_path / "none.txt", ["v(a)"])
    path = tmp_path / "bad.txt"
    path.write_text(" frequency v(a)\n 1.0 x\n 2.0 3.0\n")
    with pytest.raises(SpiceError):
        read_table(path, ["v(a)"])
    path.write_text(" frequency v(a)\n 1.0 2.0\n 2.0 3.0\n")
    with pytest.raises(SpiceError):
        read_table(path, ["v(b)"])


def test_session_reads_a_known_divider(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.end\n"
    session = Session(deck, tmp_path, "divider")
    try:
        session.command("op")
        assert session.value("v(b)") == pytest.approx(0.75)
        session.command("alter V1 dc=2")
        session.command("op")
        assert session.value("v(b)") == pytest.approx(1.5)
    finally:
        session.close()


def test_session_error_stops(tmp_path):
    session = Session("* divider\nV1 a 0 1\nR1 a 0 1k\n.end\n", tmp_path, "divider")
    try:
        session.command("op")
        with pytest.raises(SpiceError):
            session.value("v(nosuchnode)")
    finally:
        session.close()


def test_aborted_noise_analysis_stops(tmp_path):
    session = Session("* divider\nV1 a 0 1\nR1 a 0 1k\n.end\n", tmp_path, "divider")
    try:
        with pytest.raises(SpiceError):
            session.command("noise v(a) v1 dec 10 10 1k")
    finally:
        session.close()


LISTING = """\
Tolerances (absolute):
abstol      (current) = 1e-12
vntol       (voltage) = {vntol}
pivtol      (pivot)   = 1e-13
Tolerances (relative):
reltol      (current) = {reltol}
pivrel      (pivot)   = 0.001
"""


def test_last_option_listing_counts():
    text = LISTING.format(reltol="0.0001", vntol="1e-06") + LISTING.format(reltol="1e-06",
                                                                          vntol="1e-09")
    assert tolerances(text) == {"reltol": 1e-6, "vntol": 1e-9}
    check_tight(tolerances(text))
    with pytest.raises(SpiceError, match="reltol 0.0001"):
        check_tight(tolerances(text + LISTING.format(reltol="0.0001", vntol="1e-09")))


@pytest.mark.parametrize("text", [
    "",
    LISTING.format(reltol="1e-06", vntol="1e-06").replace("vntol", "vtol"),
    LISTING.format(reltol="1e-6x", vntol="1e-06"),
])
def test_missing_or_garbled_listing_fails(text):
    with pytest.raises(SpiceError):
        tolerances(text)


DECK = """\
* run at tt, 1.2 V, 25 C
.option seed=1 method=gear reltol=1e-4
.control
set wr_singlescale
{before}
foreach celsius -40 -35 -30
  option temp=$celsius
  op
end
{after}
.endc
.end
"""


def test_deck_tolerances_before_the_sweep():
    text = DECK.format(before="option reltol=1e-6 vntol=1e-9 noopiter", after="")
    assert check_tight(deck_tolerances(text)) == {"reltol": 1e-6, "vntol": 1e-9}
    text = DECK.format(before="option reltol=1e-6 vntol=1e-9\noption reltol=1e-4", after="")
    with pytest.raises(SpiceError, match="reltol 0.0001"):
        check_tight(deck_tolerances(text))


@pytest.mark.parametrize("before, after", [
    ("", "option reltol=1e-6 vntol=1e-9"),
    ("option reltol=1e-6", ""),
    ("option reltol=tight vntol=1e-9", ""),
])
def test_deck_without_tight_sweep_fails(before, after):
    with pytest.raises(SpiceError):
        deck_tolerances(DECK.format(before=before, after=after))


def test_reset_drops_the_option_command(tmp_path):
    session = Session("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.end\n", tmp_path, "divider")
    try:
        session.command(DC_OPTIONS)
        session.command("op")
        check_tight(tolerances(session.command("option")))
        session.command("reset")
        session.command("op")
        with pytest.raises(SpiceError, match="reltol 0.001"):
            check_tight(tolerances(session.command("option")))
    finally:
        session.close()


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SpiceError, match="SIGNOFF_DIR"):
        environment()


def test_outward_sweeps_join_once_at_their_start():
    temps, values = outward_sweep(([25.0, 20.0, 15.0], [2.5, 2.0, 1.5]),
                                  ([25.0, 30.0], [2.5, 3.0]))
    assert list(temps) == [15.0, 20.0, 25.0, 30.0]
    assert list(values) == [1.5, 2.0, 2.5, 3.0]


@pytest.mark.parametrize("cold, hot", [
    (([20.0, 15.0], [1.0, 1.0]), ([25.0, 30.0], [1.0, 1.0])),
    (([25.0, 30.0], [1.0, 1.0]), ([25.0, 30.0], [1.0, 1.0])),
    (([25.0], [1.0]), ([25.0, 30.0], [1.0, 1.0])),
    (([25.0, 20.0], [1.0]), ([25.0, 30.0], [1.0, 1.0])),
])
def test_outward_sweeps_that_do_not_fit_fail(cold, hot):
    with pytest.raises(SpiceError):
        outward_sweep(cold, hot)


class ScriptedSession:
    """Stands in for ngspice: each analysis gives the next scripted reply or error."""

    def __init__(self, replies):
        self.replies = list(replies)
        self.commands = []

    def command(self, line):
        self.commands.append(line)
        if line.split()[0] == "op":
            reply = self.replies.pop(0)
            if isinstance(reply, Exception):
                raise reply
            return reply
        return ""


def test_solve_tries_each_start_once_in_order():
    session = ScriptedSession([SpiceError("op: Timestep too small"),
                               "  Note: Transient op started\n", SpiceError("op: singular"),
                               SpiceError("op: singular"), "v(vout) = 0.596\n"])
    reply = solve(session, "op", lambda s: s.command("option temp=25"))
    assert reply == "v(vout) = 0.596\n"
    options = ["option klu noopiter srcsteps=0",
               "option klu noopiter srcsteps=0 gminfactor=3",
               "option klu noopiter srcsteps=0 gminfactor=2",
               "option sparse noopiter srcsteps=0",
               "option sparse noopiter gminsteps=0"]
    assert session.commands == [command for option in options
                                for command in ("reset", "option temp=25", option, "op")]


def test_each_start_runs_one_stepping_method():
    for name, option in STARTS:
        words = option.split()
        assert "noopiter" in words, name
        assert ("srcsteps=0" in words) != ("gminsteps=0" in words), name


def test_solve_takes_the_first_start_that_converges():
    session = ScriptedSession(["first\n", "second\n", "third\n"])
    assert solve(session, "op") == "first\n"
    assert session.commands == ["reset", "option klu noopiter srcsteps=0", "op"]
    session = ScriptedSession([SpiceError("op: singular"), "second\n", "third\n"])
    assert solve(session, "op", lambda s: None) == "second\n"


@pytest.mark.parametrize("replies", [
    [SpiceError("op: Timestep too small")] * 5,
    ["Note: Transient op started\n"] + [SpiceError("op: singular")] * 4,
    [SpiceError("op: singular")] * 4 + ["  Note: Transient op started\n"],
])
def test_solve_fails_when_no_start_gives_a_dc_state(replies):
    session = ScriptedSession(replies)
    with pytest.raises(SpiceError, match="no operating point from any start"):
        solve(session, "op", lambda s: None)


def test_solve_from_the_guess_skips_source_stepping():
    session = ScriptedSession([SpiceError("op: singular")] * 3 + ["fourth\n"])
    assert solve(session, "op", starts=FROM_GUESS) == "fourth\n"
    assert session.commands == ["reset", "option klu noopiter srcsteps=0", "op",
                                "reset", "option klu noopiter srcsteps=0 gminfactor=3", "op",
                                "reset", "option klu noopiter srcsteps=0 gminfactor=2", "op",
                                "reset", "option sparse noopiter srcsteps=0", "op"]
    session = ScriptedSession([SpiceError("op: singular")] * 4 + ["fifth\n"])
    with pytest.raises(SpiceError, match="no operating point from any start"):
        solve(session, "op", starts=FROM_GUESS)
    assert not any("gminsteps=0" in command for command in session.commands)


def test_set_code_drives_each_bit_least_significant_first():
    session = ScriptedSession([""] * 12)
    set_code(session, 5, 1.2)
    set_code(session, 32, 1.2, "vt{bit} dc")
    assert session.commands[:6] == [f"alter @v.xb.vb{bit}[dc] = {level}" for bit, level in
                                    enumerate([1.2, 0.0, 1.2, 0.0, 0.0, 0.0])]
    assert session.commands[6:] == [f"alter vt{bit} dc = {level}" for bit, level in
                                    enumerate([0.0] * 5 + [1.2])]
