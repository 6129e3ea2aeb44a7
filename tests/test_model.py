# ----------------------------------------------------------------------------
# test_model.py    Model parameters and the compiled Verilog-A model
# ----------------------------------------------------------------------------

import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sasket.measure import MeasureError
from sasket.model import (PARAMETERS, agreement, block_figures, gain_curve, ideal_dvbe,
                          model_card, pair_fit, tap_line)

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "sasket.osdi"

NODES = {"va": 0.7000, "vb": 0.7002, "ve2": 0.6456, "vptat": 0.2395, "fb": 0.2398,
         "vout": 0.5995}


# ----------------------------------------------------------------------------
# Bipolar pair
# ----------------------------------------------------------------------------

def test_dvbe_of_an_exact_ratio():
    # n = 1.018 (1 - 2 x 1.5e-4), kT/q = 25.693 mV, ln 8 = 2.0794
    assert ideal_dvbe(25.0) == pytest.approx(54.373e-3, abs=5e-6)
    assert ideal_dvbe(125.0) / ideal_dvbe(-40.0) == pytest.approx(1.7504, abs=1e-3)


PAIR_TEMPS = np.array([25.0, -40.0, 125.0])


def test_pair_fit_recovers_ratio_error_and_temperature_terms_in_any_order():
    dvbes = np.array([ideal_dvbe(temp, 0.011, 1.7e-4, 5e-8) for temp in PAIR_TEMPS])
    for order in ([0, 1, 2], [2, 1, 0]):
        pair = pair_fit(PAIR_TEMPS[order], dvbes[order])
        assert pair["area_error"] == pytest.approx(0.011, abs=1e-9)
        assert pair["tnf"] == pytest.approx(1.7e-4, rel=1e-6)
        assert pair["tnf2"] == pytest.approx(5e-8, rel=1e-6)


def test_pair_fit_sign_of_the_ratio_error():
    # 1 mV less dVBE at 25 C is exp(-1 / 26.15) - 1 = -3.75 % of ratio
    dvbes = np.array([ideal_dvbe(temp) for temp in PAIR_TEMPS]) - 1e-3
    assert pair_fit(PAIR_TEMPS, dvbes)["area_error"] == pytest.approx(-0.0375, abs=5e-4)


@pytest.mark.parametrize("temps, dvbes", [
    ([25.0, 125.0], [0.054, 0.074]),
    ([25.0, 25.0, 125.0], [0.054, 0.054, 0.074]),
    ([25.0, -40.0, 125.0], [0.054, math.nan, 0.074]),
    ([25.0, -40.0, 125.0], [0.054, -0.042, 0.074]),
])
def test_pair_fit_of_bad_data_fails(temps, dvbes):
    with pytest.raises(MeasureError):
        pair_fit(temps, dvbes)


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def test_block_figures_known_point():
    figures = block_figures(NODES)
    assert figures["dvbe"] == pytest.approx(54.4e-3, abs=1e-9)
    assert figures["core_offset"] == pytest.approx(0.2e-3, abs=1e-9)
    assert figures["core_gain"] == pytest.approx(0.2395 / 0.0546, rel=1e-9)
    assert figures["buffer_offset"] == pytest.approx(0.3e-3, abs=1e-9)


def test_block_offsets_keep_their_sign():
    figures = block_figures(dict(NODES, vb=0.6998, fb=0.2392))
    assert figures["core_offset"] == pytest.approx(-0.2e-3, abs=1e-9)
    assert figures["buffer_offset"] == pytest.approx(-0.3e-3, abs=1e-9)


@pytest.mark.parametrize("nodes", [
    {key: value for key, value in NODES.items() if key != "ve2"},
    dict(NODES, vout=math.nan),
    dict(NODES, vb=0.6400),
    dict(NODES, vout=0.0),
])
def test_block_figures_of_missing_or_dead_points_fail(nodes):
    with pytest.raises(MeasureError):
        block_figures(nodes)


def test_gain_curve_recovers_its_coefficients_in_any_order():
    temps = np.array([25.0, -40.0, 125.0])
    gains = 4.4 * (1 + 100e-6 * (temps - 25) + 0.2e-6 * (temps - 25) ** 2)
    for order in ([0, 1, 2], [2, 0, 1]):
        curve = gain_curve(temps[order], gains[order])
        assert curve["core_gain"] == pytest.approx(4.4, rel=1e-9)
        assert curve["gain_tc1"] == pytest.approx(100e-6, rel=1e-6)
        assert curve["gain_tc2"] == pytest.approx(0.2e-6, rel=1e-6)


@pytest.mark.parametrize("temps, gains", [
    ([25.0, 125.0], [4.4, 4.5]),
    ([25.0, 25.0, 125.0], [4.4, 4.4, 4.5]),
    ([25.0, -40.0, 125.0], [4.4, math.nan, 4.5]),
    ([25.0, -40.0, 125.0], [-4.4, -4.3, -4.5]),
])
def test_gain_curve_of_bad_data_fails(temps, gains):
    with pytest.raises(MeasureError):
        gain_curve(temps, gains)


def test_tap_line_in_any_order():
    codes = np.array([32, 0, 63])
    taps = 0.41667 - codes * 5.09e-4
    for order in ([0, 1, 2], [2, 1, 0]):
        line = tap_line(codes[order], taps[order])
        assert line["tap_first"] == pytest.approx(0.41667, rel=1e-9)
        assert line["tap_step"] == pytest.approx(5.09e-4, rel=1e-9)


@pytest.mark.parametrize("codes, taps", [
    ([0], [0.4]),
    ([0, 63], [0.38, 0.42]),
    ([0, 63], [0.4, 1.2]),
    ([0, 63], [0.4, math.nan]),
])
def test_tap_line_of_bad_data_fails(codes, taps):
    with pytest.raises(MeasureError):
        tap_line(codes, taps)


# ----------------------------------------------------------------------------
# Model card and agreement
# ----------------------------------------------------------------------------

PARAMETER_SET = {"area_error": 0.01, "tnf": 1.7e-4, "tnf2": 5e-8, "core_gain": 4.386, "gain_tc1": -1e-5, "gain_tc2": 1e-8,
                 "core_offset": 1e-4, "buffer_offset": -2e-4, "tap_first": 0.41667,
                 "tap_step": 5.09e-4}


def test_model_card_holds_every_parameter():
    card = model_card("blocks", PARAMETER_SET)
    assert card.startswith(".model blocks sasket ")
    assert "buffer_offset=-0.0002 " in card
    assert all(f" {key}=" in card for key in PARAMETERS)


@pytest.mark.parametrize("parameters", [
    {key: value for key, value in PARAMETER_SET.items() if key != "tap_step"},
    dict(PARAMETER_SET, core_offset=math.inf),
])
def test_model_card_without_a_parameter_fails(parameters):
    with pytest.raises(MeasureError):
        model_card("blocks", parameters)


def test_agreement_takes_the_largest_difference_of_either_sign():
    temps = np.arange(-40.0, 125.1, 5.0)
    macro = 2e-3 * (temps + 273.15)
    model = macro.copy()
    model[3] += 0.2e-3
    model[20] -= 0.5e-3
    assert agreement(temps, model, temps, macro) == pytest.approx(0.5, abs=1e-9)
    assert agreement(temps, macro, temps, model) == pytest.approx(0.5, abs=1e-9)
    model[20] += 1.0e-3
    assert agreement(temps, model, temps, macro) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("other", [np.arange(-40.0, 125.1, 10.0), np.arange(-35.0, 130.1, 5.0)])
def test_agreement_over_other_temperatures_fails(other):
    temps = np.arange(-40.0, 125.1, 5.0)
    with pytest.raises(MeasureError):
        agreement(temps, temps * 0, other, other * 0)


# ----------------------------------------------------------------------------
# Compiled model
# ----------------------------------------------------------------------------

DECK = """* compiled model at one point
VDD  VDD 0 1.2
{trims}
N1   VDD 0 VOUT T0 T1 T2 T3 T4 T5 checked
.model checked sasket {card}
.control
pre_osdi {osdi}
option temp={temp}
op
print v(vout) i(vdd)
.endc
.end
"""


def compiled(tmp_path, code=32, temp=25.0, card=""):
    if not OSDI.exists():
        raise AssertionError(f"{OSDI} is missing: run make model")
    trims = "\n".join(f"VT{bit} T{bit} 0 {1.2 if code >> bit & 1 else 0}" for bit in range(6))
    deck = tmp_path / "model.sp"
    deck.write_text(DECK.format(trims=trims, card=card, osdi=OSDI, temp=temp))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            values[words[0]] = float(words[2])
    if done.returncode != 0 or "v(vout)" not in values:
        raise AssertionError(f"ngspice failed on the model:\n{done.stdout[-1500:]}{done.stderr[-800:]}")
    return values


def test_compiled_model_known_point(tmp_path):
    # 54.373 mV x 4.386 / (0.41667 - 32 x 5.09e-4) at 25 C and code 32
    values = compiled(tmp_path)
    assert values["v(vout)"] == pytest.approx(0.59563, abs=2e-5)
    assert values["i(vdd)"] == pytest.approx(-113e-6, rel=1e-6)


def test_compiled_model_offsets_and_code(tmp_path):
    base = compiled(tmp_path)["v(vout)"]
    # +1 mV at the core moves VOUT by 4.386 / 0.40038 mV, +1 mV at the buffer by 1 / 0.40038
    assert compiled(tmp_path, card="core_offset=1e-3")["v(vout)"] - base == \
        pytest.approx(10.954e-3, abs=2e-6)
    assert compiled(tmp_path, card="buffer_offset=-1e-3")["v(vout)"] - base == \
        pytest.approx(-2.4976e-3, abs=2e-6)
    assert compiled(tmp_path, code=63)["v(vout)"] > base > compiled(tmp_path, code=0)["v(vout)"]


def test_compiled_model_follows_temperature(tmp_path):
    cold = compiled(tmp_path, temp=-40.0, card="gain_tc1=1e-3")["v(vout)"]
    hot = compiled(tmp_path, temp=125.0, card="gain_tc1=1e-3")["v(vout)"]
    flat_hot = compiled(tmp_path, temp=125.0)["v(vout)"]
    assert hot > cold
    assert hot / flat_hot == pytest.approx(1.1, rel=1e-6)
