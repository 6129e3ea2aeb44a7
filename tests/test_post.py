# ----------------------------------------------------------------------------
# test_post.py    Figures of the plain-deck benches
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from sasket import post


RUN_DECK = """\
* run at tt, 1.2 V, 25 C
.option seed=1 method=gear reltol=1e-4
.control
set wr_singlescale
option reltol={reltol} vntol=1e-9 noopiter
foreach celsius -40 -35 -30
  option temp=$celsius
  op
end
.endc
.end
"""


def write_transfer(folder, vout, reltol="1e-6", log="Note: Starting dynamic gmin stepping\n",
                   table="core", column="v(vptat)"):
    sweeps = {"_cold": np.arange(25.0, -40.1, -5.0), "_hot": np.arange(25.0, 125.1, 5.0)}
    for side, temps in sweeps.items():
        lines = [f" temp-sweep {column}"] + [f" {t:.6e} {v:.9e}" for t, v in zip(temps, vout(temps))]
        (folder / f"{table}{side}.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(RUN_DECK.format(reltol=reltol))
    (folder / "run.log").write_text(log)


def test_core_slope_and_bow(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bow = lambda t: 0.8e-3 * (t + 273.15) + 0.4e-3 * ((t - 42.5) / 82.5) ** 2
    write_transfer(tmp_path, bow, table="core", column="v(vptat)")
    figures = post.core()
    assert figures["slope_mv_per_k"] == pytest.approx(0.8, abs=1e-6)
    assert figures["deviation_mv"] == pytest.approx(0.4 * 2 / 3, rel=0.05)


def test_core_out_of_reach_is_measured_and_dead_core_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_transfer(tmp_path, lambda t: 0.63e-3 * (t + 273.15), table="core", column="v(vptat)")
    assert post.core()["slope_mv_per_k"] == pytest.approx(0.63, abs=1e-6)
    write_transfer(tmp_path, lambda t: 0.3e-3 * (t + 273.15), table="core", column="v(vptat)")
    assert post.main(["core"]) == 1
    (tmp_path / "core_hot.txt").unlink()
    assert post.main(["core"]) == 1


def test_missing_table_or_unknown_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["core"]) == 1
    assert post.main(["transfer"]) == 2
    assert post.main(["nobench"]) == 2


def test_core_from_a_transient_fallback_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_transfer(tmp_path, lambda t: 0.8e-3 * (t + 273.15), table="core", column="v(vptat)",
                   log="Note: Transient op started\n")
    assert post.main(["core"]) == 1


def test_core_at_loose_tolerance_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_transfer(tmp_path, lambda t: 0.8e-3 * (t + 273.15), table="core", column="v(vptat)",
                   reltol="1e-4")
    assert post.main(["core"]) == 1
    write_transfer(tmp_path, lambda t: 0.8e-3 * (t + 273.15), table="core", column="v(vptat)")
    (tmp_path / "run.sp").unlink()
    assert post.main(["core"]) == 1


CLEAN_LOG = "Initial Transient Solution\n"
FALLBACK_LOG = "Warning: source stepping failed\nNote: Transient op started\n"


def test_logged_value_must_be_single_and_numeric(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("live_v = 0.5963\n")
    assert post.logged("live_v") == pytest.approx(0.5963)
    (tmp_path / "run.log").write_text("live_v = 0.5963\nlive_v = 0.6\n")
    with pytest.raises(post.SpiceError):
        post.logged("live_v")
    (tmp_path / "run.log").write_text("live_v = nan-ish\n")
    with pytest.raises(post.SpiceError):
        post.logged("live_v")


def write_current(folder, idd_a, vout=0.5963, log=CLEAN_LOG):
    time = np.linspace(0.0, 20e-6, 1001)
    ripple = 5e-6 * np.sin(2 * np.pi * time / 1e-6)
    lines = [" time i(vsup) v(vout)"] + [f" {t:.9e} {-(idd_a + r):.9e} {vout:.9e}"
                                         for t, r in zip(time, ripple)]
    (folder / "current.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(log)


def test_current_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    write_current(tmp_path, 87.5e-6)
    assert post.current()["idd_ua"] == pytest.approx(87.5, abs=1e-3)


def test_current_from_a_transient_fallback_dead_or_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    write_current(tmp_path, 87.5e-6, log=FALLBACK_LOG)
    assert post.main(["current"]) == 1
    write_current(tmp_path, 87.5e-6, vout=0.331)
    assert post.main(["current"]) == 1
    write_current(tmp_path, 87.5e-6)
    (tmp_path / "current.txt").unlink()
    assert post.main(["current"]) == 1


@pytest.mark.parametrize("bench", ["line", "powerup"])
def test_line_and_powerup_are_command_benches(bench):
    assert post.main([bench]) == 2
