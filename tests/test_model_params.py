# ----------------------------------------------------------------------------
# test_model_params.py    Run folders and fits of the parameter generator
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sasket.measure import MeasureError
from sasket.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_params", ROOT / "scripts" / "model_params.py")
model_params = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_params)


RECORDS = {"model": "parameters.txt", "kick": "kick.txt", "powerup": "powerup.txt"}


def make_run(root, bench, names):
    for name in names:
        (root / "spec" / bench / name).mkdir(parents=True)
        (root / "spec" / bench / name / RECORDS[bench]).write_text("")


def test_bench_folders_split_nominal_runs_and_samples(tmp_path):
    make_run(tmp_path, "model", ["typ", "fast_hot", "typ_sample_2", "typ_sample_10"])
    (tmp_path / "spec" / "model" / "slow_hot").mkdir()
    nominal, samples = model_params.bench_folders([tmp_path], "model", "parameters.txt")
    assert sorted(nominal) == ["fast_hot", "typ"]
    assert sorted((corner, number) for corner, number, _ in samples) == [("typ", 2), ("typ", 10)]


def test_bench_folders_of_two_runs_at_one_corner_fail(tmp_path):
    make_run(tmp_path / "a", "kick", ["typ"])
    make_run(tmp_path / "b", "kick", ["typ"])
    with pytest.raises(MeasureError):
        model_params.bench_folders([tmp_path / "a", tmp_path / "b"], "kick", "kick.txt")


def test_spice_init_is_found_above_the_bench_folder(tmp_path):
    make_run(tmp_path, "kick", ["typ"])
    with pytest.raises(SpiceError):
        model_params.spice_init(tmp_path / "spec" / "kick" / "typ")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    assert model_params.spice_init(tmp_path / "spec" / "kick" / "typ") == tmp_path / "spice"


def test_powerup_time_known_answer():
    # VOUT reaches 0.6 V from 8 us with a 2 us time constant: within 1 mV
    # after 2 us x ln 600 = 12.79 us, at 20.79 us
    time = np.linspace(0.0, 42e-6, 42001)
    vout = np.where(time > 8e-6, 0.6 * (1 - np.exp(-(time - 8e-6) / 2e-6)), 0.0)
    assert model_params.powerup_time(time, vout) == pytest.approx(8e-6 + 2e-6 * math.log(600),
                                                                  rel=1e-3)


def test_powerup_time_of_an_output_that_never_settles_fails():
    time = np.linspace(0.0, 42e-6, 4201)
    vout = 0.6 * (1 - np.exp(-time / 20e-6))
    with pytest.raises(MeasureError):
        model_params.powerup_time(time, vout)


def test_main_without_a_typical_run_fails(tmp_path, capsys):
    make_run(tmp_path, "model", ["fast_hot"])
    assert model_params.main([str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "typ" in capsys.readouterr().err
