# ----------------------------------------------------------------------------
# test_model.py    Model parameters and the compiled Verilog-A model
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sasket.measure import (MeasureError, choose_code, fit_line, ideal_vout,
                            temperature_error)
from sasket.spice import read_table
from sasket.model import (CARD, PARAMETERS, TRANSFER, agreement, block_figures, corner_file,
                          current_curve, defaults_include, draw_population, gain_curve,
                          ideal_dvbe, lowest_supply, minimise, model_card, offset_curve,
                          pair_fit, percentile_error, read_card, read_parameters,
                          read_spreads, spreads_file, supply_curve, switching_point,
                          tap_curve, tap_line, transfer_vout, trimmed_errors)

ROOT = Path(__file__).resolve().parent.parent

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

PARAMETER_SET = {"area_error": 0.01, "tnf": 1.7e-4, "tnf2": 5e-8, "core_gain": 4.386,
                 "gain_tc1": -1e-5, "gain_tc2": 1e-8,
                 "core_offset": 1e-4, "core_offset_tc1": 0.0, "core_offset_tc2": 0.0,
                 "buffer_offset": -2e-4, "buffer_offset_tc1": 0.0, "buffer_offset_tc2": 0.0,
                 "tap_first": 0.41667, "tap_first_tc1": 0.0, "tap_first_tc2": 0.0,
                 "tap_step": 5.09e-4, "tap_step_tc1": 0.0, "tap_step_tc2": 0.0}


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
# Curves, supply and pins
# ----------------------------------------------------------------------------

CURVE_TEMPS = np.array([25.0, -40.0, 125.0])


def test_offset_curve_keeps_units_and_sign_in_any_order():
    offsets = 0.2e-3 - 1.5e-6 * (CURVE_TEMPS - 25) + 4e-9 * (CURVE_TEMPS - 25) ** 2
    for order in ([0, 1, 2], [2, 0, 1]):
        curve = offset_curve("core_offset", CURVE_TEMPS[order], offsets[order])
        assert curve["core_offset"] == pytest.approx(0.2e-3, rel=1e-9)
        assert curve["core_offset_tc1"] == pytest.approx(-1.5e-6, rel=1e-6)
        assert curve["core_offset_tc2"] == pytest.approx(4e-9, rel=1e-6)


def test_current_and_supply_curves_known_answer():
    currents = 110e-6 * (1 + 1e-3 * (CURVE_TEMPS - 25))
    assert current_curve(CURVE_TEMPS, currents)["idd_tc1"] == pytest.approx(1e-3, rel=1e-6)
    floors = 0.95 - 1e-3 * (CURVE_TEMPS - 25)
    for order in ([0, 1], [1, 0]):
        curve = supply_curve(CURVE_TEMPS[order], floors[order])
        assert curve["vdd_min"] == pytest.approx(0.95, rel=1e-9)
        assert curve["vdd_min_tc1"] == pytest.approx(-1e-3, rel=1e-6)
        assert curve["vdd_min_tc2"] == 0.0
    with pytest.raises(MeasureError):
        current_curve(CURVE_TEMPS, -currents)
    with pytest.raises(MeasureError):
        supply_curve(CURVE_TEMPS[:1], floors[:1])


def test_tap_curve_known_answer():
    lines = [{"tap_first": 0.4167 * (1 + 20e-6 * (temp - 25)),
              "tap_step": 5.3e-4 * (1 - 30e-6 * (temp - 25))} for temp in CURVE_TEMPS]
    curve = tap_curve(CURVE_TEMPS, lines)
    assert curve["tap_first"] == pytest.approx(0.4167, rel=1e-9)
    assert curve["tap_first_tc1"] == pytest.approx(20e-6, rel=1e-5)
    assert curve["tap_step_tc1"] == pytest.approx(-30e-6, rel=1e-5)
    assert abs(curve["tap_step_tc2"]) < 1e-12


def test_switching_point_of_an_inverter():
    vin = np.linspace(0.0, 1.2, 121)
    vout = 1.2 / (1 + np.exp((vin - 0.54) / 0.02))
    assert switching_point(vin, vout, 1.2) == pytest.approx(0.45, abs=1e-3)
    assert switching_point(vin[::-1], vout[::-1], 1.2) == pytest.approx(0.45, abs=1e-3)


@pytest.mark.parametrize("vin, vout", [
    (np.linspace(0, 1.2, 11), np.linspace(0, 1.2, 11)),
    (np.linspace(0, 1.2, 11), np.full(11, 1.2)),
    (np.linspace(0, 1.2, 11), np.append(np.full(10, 1.2), math.nan)),
    (np.linspace(0, 1.2, 2), np.array([1.2, 0.0])),
])
def test_switching_point_without_a_falling_crossing_fails(vin, vout):
    with pytest.raises(MeasureError):
        switching_point(vin, vout, 1.2)


def test_lowest_supply_of_a_falling_sweep():
    supplies = np.arange(1.2, 0.595, -0.005)
    vout = 0.5966 - 0.02 * np.clip(0.9 - supplies, 0.0, None) / 0.01
    # 20 mV per 10 mV of supply below 0.9 V leaves the 1 mV band at 0.8995 V
    assert lowest_supply(supplies, vout, 1e-3) == pytest.approx(0.8995, abs=1e-4)
    rising = vout + 0.02 * np.clip(0.9 - supplies, 0.0, None) / 0.005
    assert lowest_supply(supplies, rising, 1e-3) == pytest.approx(0.8995, abs=1e-4)


@pytest.mark.parametrize("supplies, vout", [
    (np.arange(1.2, 0.595, -0.005), np.full(121, 0.5966)),
    (np.arange(0.6, 1.205, 0.005), np.linspace(0.0, 0.5966, 121)),
    (np.array([1.2, 1.1]), np.array([0.5966, 0.0])),
    (np.array([1.2, 1.1, 1.0]), np.array([0.5966, math.nan, 0.0])),
])
def test_lowest_supply_of_a_bad_sweep_fails(supplies, vout):
    with pytest.raises(MeasureError):
        lowest_supply(supplies, vout, 1e-3)


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

FULL_SET = dict(PARAMETER_SET, vdd_min=0.9, vdd_min_tc1=-1e-3, vdd_min_tc2=0.0, idd=1.1e-4,
                idd_tc1=0.0, idd_tc2=0.0, idd_off=2e-8, enable_trip=0.46, trim_trip=0.44,
                tau_on=2e-6, ugf=4e6, slew_rate=2e7, rout=800.0, isource=1e-3, isink=55e-6)


def test_corner_file_reads_back_and_says_it_is_generated():
    text = corner_file("fast_hot", FULL_SET, "build/release")
    assert text.splitlines()[0].startswith("* Generated by scripts/model_params.py from build/release")
    name, parameters = read_card(text)
    assert name == "sasket_fast_hot"
    assert parameters == pytest.approx({key: FULL_SET[key] for key in CARD}, rel=1e-9)


def test_defaults_include_holds_every_parameter():
    text = defaults_include(FULL_SET, "build/release")
    assert text.splitlines()[0].startswith("// Generated by scripts/model_params.py")
    assert all(f"`define SASKET_{key.upper()} " in text for key in CARD)
    with pytest.raises(MeasureError):
        defaults_include({key: value for key, value in FULL_SET.items() if key != "isink"}, "x")


@pytest.mark.parametrize("text", [
    "* no card\n",
    ".model a sasket ugf=1\n.model b sasket ugf=2\n",
    ".model a sasket ugf=fast\n",
    ".model a bsim4 ugf=1\n",
])
def test_read_card_of_a_garbled_file_fails(text):
    with pytest.raises(MeasureError):
        read_card(text)


def test_read_parameters(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("core_gain = 4.36\ntap_step = 5.3e-4\n")
    assert read_parameters(path, ("core_gain", "tap_step")) == {"core_gain": 4.36,
                                                                 "tap_step": 5.3e-4}
    with pytest.raises(MeasureError):
        read_parameters(path, ("core_gain", "idd"))
    path.write_text("core_gain = 4.36\ntap_step 5.3e-4\n")
    with pytest.raises(MeasureError):
        read_parameters(path, ("core_gain",))
    with pytest.raises(MeasureError):
        read_parameters(tmp_path / "none.txt", ("core_gain",))


def test_spreads_file_reads_back_as_deviations():
    samples = [dict(PARAMETER_SET, core_offset=offset) for offset in (1e-4, 3e-4, 5e-4)]
    rows = read_spreads(spreads_file(samples, "build/release"))
    assert [row["core_offset"] for row in rows] == pytest.approx([-2e-4, 0.0, 2e-4], abs=1e-12)
    assert rows[0]["core_gain"] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        read_spreads("# only a comment\n")
    with pytest.raises(MeasureError):
        read_spreads(spreads_file(samples, "x").replace("2.000000e-04", "two", 1))


# ----------------------------------------------------------------------------
# Transfer equations and population
# ----------------------------------------------------------------------------

REFERENCE = dict(PARAMETER_SET, area_error=0.0, tnf=1.5e-4, tnf2=0.0, gain_tc1=0.0,
                 gain_tc2=0.0, core_offset=0.0, buffer_offset=0.0)


def test_transfer_equation_known_point():
    # 54.373 mV x 4.386 / (0.41667 - 32 x 5.09e-4) at 25 C and code 32
    assert transfer_vout(REFERENCE, 25.0, 32) == pytest.approx(0.59563, abs=2e-5)
    shifted = dict(REFERENCE, core_offset=1e-3)
    assert transfer_vout(shifted, 25.0, 32) - transfer_vout(REFERENCE, 25.0, 32) == \
        pytest.approx(10.954e-3, abs=2e-6)
    drifting = dict(REFERENCE, tap_step_tc1=100e-6)
    hot = transfer_vout(drifting, 125.0, 63) / transfer_vout(REFERENCE, 125.0, 63)
    assert hot == pytest.approx(1 + 63 * 5.09e-4 * 0.01 / (0.41667 - 63 * 5.09e-4), rel=1e-6)


def test_trimmed_errors_of_a_gain_error():
    # The reference card reads 2.098 mV/K, 6.0 C at the ends after the trim.
    # +1 % of gain moves the code down by 1 % / 0.13 % and leaves that error
    # within half a step (0.26 C at 125 C).
    nominal_code, nominal_worst = trimmed_errors(REFERENCE)
    code, worst = trimmed_errors({key: np.array([value, value]) for key, value in
                                  dict(REFERENCE, core_gain=4.386 * 1.01).items()})
    assert nominal_code[0] == 33
    assert nominal_worst[0] == pytest.approx(6.02, abs=0.05)
    assert nominal_code[0] - code[0] == 8
    assert worst == pytest.approx([nominal_worst[0]] * 2, abs=0.3)


def test_trimmed_error_beyond_the_reach_is_large():
    code, worst = trimmed_errors(dict(REFERENCE, core_gain=4.386 * 1.10))
    assert code[0] == 0
    assert worst[0] > 10.0


def test_population_follows_the_sample_spread():
    rng = np.random.default_rng(7)
    deviations = [dict({key: 0.0 for key in TRANSFER}, core_offset=value)
                  for value in rng.normal(0, 0.1e-3, 40)]
    spread = np.std([row["core_offset"] for row in deviations], ddof=1)
    draws = draw_population(REFERENCE, deviations, 20000, 1)
    assert np.std(draws["core_offset"]) == pytest.approx(spread, rel=0.03)
    assert np.mean(draws["core_gain"]) == pytest.approx(4.386, rel=1e-9)
    again = draw_population(REFERENCE, deviations, 20000, 1)
    assert np.array_equal(draws["core_offset"], again["core_offset"])
    with pytest.raises(MeasureError):
        draw_population(REFERENCE, deviations[:3], 100, 1)


def test_percentile_error_reads_the_tail():
    worst = np.abs(np.random.default_rng(3).normal(0.0, 1.0, 200000))
    # 99.865th percentile of |N(0, 1)| is 3.205
    assert percentile_error(worst) == pytest.approx(3.205, abs=0.03)
    assert percentile_error(worst[::-1]) == percentile_error(worst)
    with pytest.raises(MeasureError):
        percentile_error(worst[:1999])
    with pytest.raises(MeasureError):
        percentile_error(np.append(worst[:2500], math.nan))


def test_minimise_finds_a_shifted_bowl():
    best, cost = minimise(lambda x: (x[0] - 1.5) ** 2 + 4 * (x[1] + 0.5) ** 2,
                          [0.0, 0.0], [0.5, 0.5], 300)
    assert best == pytest.approx([1.5, -0.5], abs=1e-3)
    assert cost < 1e-5


# ----------------------------------------------------------------------------
# Compiled model
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The model compiled by openvaf, as make model compiles it."""
    folder = tmp_path_factory.mktemp("osdi")
    done = subprocess.run(["openvaf", str(ROOT / "model" / "sasket.va"), "-o",
                           str(folder / "sasket.osdi")], capture_output=True, text=True,
                          timeout=120)
    if done.returncode != 0 or not (folder / "sasket.osdi").exists():
        raise AssertionError(f"openvaf failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return folder / "sasket.osdi"


def run_model(folder, osdi, body, control):
    """Printed `name = value` lines of an ngspice run of the compiled model."""
    deck = folder / "model.sp"
    deck.write_text(f"* compiled model\n{body}\n.control\npre_osdi {osdi}\n{control}\n"
                    f".endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=60,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                pass
    if done.returncode != 0 or not values:
        raise AssertionError(f"ngspice failed on the model:\n{done.stdout[-1500:]}"
                             f"{done.stderr[-800:]}")
    return values


def pins(code, vdd):
    return "\n".join(f"VT{bit} T{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6))


# Parameters of the known answers, apart from the generated defaults
KNOWN = {key: value for key, value in REFERENCE.items()}
KNOWN.update(vdd_min=0.9, vdd_min_tc1=0.0, vdd_min_tc2=0.0, idd=113e-6, idd_tc1=0.0,
             idd_tc2=0.0, idd_off=0.1e-6, enable_trip=0.45, trim_trip=0.45, tau_on=1e-6)
KNOWN_CARD = " ".join(f"{key}={value:.10g}" for key, value in KNOWN.items())


def point(folder, osdi, code=32, temp=25.0, card=KNOWN_CARD, vdd=1.2, enable=None, load=""):
    enable = vdd if enable is None else enable
    body = (f"VDD VDD 0 {vdd}\nVEN EN 0 {enable}\n{pins(code, vdd)}\n{load}\n"
            f"N1 VDD 0 VOUT EN T0 T1 T2 T3 T4 T5 checked\n.model checked sasket {card}")
    return run_model(folder, osdi, body, f"option temp={temp}\nop\nprint v(vout) i(vdd)")


def test_compiled_model_known_point(tmp_path, osdi):
    # 54.373 mV x 4.386 / (0.41667 - 32 x 5.09e-4) at 25 C and code 32
    values = point(tmp_path, osdi)
    assert values["v(vout)"] == pytest.approx(0.59563, abs=2e-5)
    assert values["i(vdd)"] == pytest.approx(-113e-6, rel=1e-4)
    assert values["v(vout)"] == pytest.approx(transfer_vout(KNOWN, 25.0, 32), abs=2e-6)


def test_compiled_model_offsets_and_code(tmp_path, osdi):
    base = point(tmp_path, osdi)["v(vout)"]
    # +1 mV at the core moves VOUT by 4.386 / 0.40038 mV, +1 mV at the buffer by 1 / 0.40038
    assert point(tmp_path, osdi, card=KNOWN_CARD + " core_offset=1e-3")["v(vout)"] - base == \
        pytest.approx(10.954e-3, abs=2e-6)
    assert point(tmp_path, osdi, card=KNOWN_CARD + " buffer_offset=-1e-3")["v(vout)"] - base == \
        pytest.approx(-2.4976e-3, abs=2e-6)
    assert point(tmp_path, osdi, code=63)["v(vout)"] > base > point(tmp_path, osdi, code=0)["v(vout)"]


def test_compiled_model_offsets_follow_temperature(tmp_path, osdi):
    card = KNOWN_CARD + " core_offset_tc1=1e-6 buffer_offset_tc2=-1e-8 tap_step_tc1=50e-6"
    for temp in (-35.0, 80.0):
        got = point(tmp_path, osdi, code=5, temp=temp, card=card)["v(vout)"]
        expected = transfer_vout(dict(KNOWN, core_offset_tc1=1e-6, buffer_offset_tc2=-1e-8,
                                      tap_step_tc1=50e-6), temp, 5)
        assert got == pytest.approx(expected, abs=2e-6)
    cold = point(tmp_path, osdi, temp=-40.0, card=KNOWN_CARD + " core_offset_tc1=1e-6")["v(vout)"]
    plain = point(tmp_path, osdi, temp=-40.0)["v(vout)"]
    # 1 uV/K x -65 K at the core is -65 uV x 4.386 / 0.40038 at VOUT
    assert cold - plain == pytest.approx(-65e-6 * 10.954, abs=3e-6)


def test_compiled_model_gain_follows_temperature(tmp_path, osdi):
    hot = point(tmp_path, osdi, temp=125.0, card=KNOWN_CARD + " gain_tc1=1e-3")["v(vout)"]
    flat_hot = point(tmp_path, osdi, temp=125.0)["v(vout)"]
    assert hot / flat_hot == pytest.approx(1.1, rel=1e-6)


# ----------------------------------------------------------------------------
# Supply, enable and pins of the compiled model
# ----------------------------------------------------------------------------

def test_compiled_model_is_off_without_supply(tmp_path, osdi):
    values = point(tmp_path, osdi, vdd=0.0)
    assert abs(values["v(vout)"]) < 1e-6
    assert abs(values["i(vdd)"]) < 1e-12
    values = point(tmp_path, osdi, vdd=-0.5)
    assert abs(values["v(vout)"]) < 1e-6


def test_compiled_model_below_and_above_its_minimum_supply(tmp_path, osdi):
    full = point(tmp_path, osdi)["v(vout)"]
    # pins and enable follow the supply, so the code stays 32
    assert point(tmp_path, osdi, vdd=0.8)["v(vout)"] < 1e-3
    assert abs(point(tmp_path, osdi, vdd=0.9)["v(vout)"] - full) < 0.5e-3
    assert abs(point(tmp_path, osdi, vdd=1.08)["v(vout)"] - full) < 1e-6
    # vdd_min rises to 0.965 V at -40 C, so 0.88 V is under the transition there
    card = KNOWN_CARD + " vdd_min_tc1=-1e-3"
    assert point(tmp_path, osdi, vdd=0.88, temp=-40.0, card=card)["v(vout)"] < 1e-3
    assert point(tmp_path, osdi, vdd=0.88, temp=25.0, card=card)["v(vout)"] > 0.5


def test_compiled_model_with_enable_low(tmp_path, osdi):
    values = point(tmp_path, osdi, enable=0.0, load="RL VOUT 0 1meg")
    assert abs(values["v(vout)"]) < 1e-6
    assert values["i(vdd)"] == pytest.approx(-0.1e-6, rel=1e-3)


def test_compiled_model_draws_its_load_current_from_vdd(tmp_path, osdi):
    free = point(tmp_path, osdi)
    loaded = point(tmp_path, osdi, load="RL VOUT 0 10k")
    assert loaded["v(vout)"] == pytest.approx(free["v(vout)"], abs=1e-4)
    assert -(loaded["i(vdd)"] - free["i(vdd)"]) == pytest.approx(free["v(vout)"] / 10e3, rel=1e-2)


def test_compiled_model_reads_its_pins_at_the_switching_point(tmp_path, osdi):
    step = point(tmp_path, osdi, code=33)["v(vout)"] - point(tmp_path, osdi, code=32)["v(vout)"]
    assert step > 0.5e-3
    for share, bit in ((0.45 + 0.02, 1), (0.45 - 0.02, 0)):
        body = (f"VDD VDD 0 1.2\nVEN EN 0 1.2\n{pins(32, 1.2)}\nVT0 T0 0 {share * 1.2}\n"
                f"N1 VDD 0 VOUT EN T0 T1 T2 T3 T4 T5 checked\n.model checked sasket {KNOWN_CARD}")
        body = body.replace("VT0 T0 0 0\n", "", 1)
        got = run_model(tmp_path, osdi, body, "option temp=25\nop\nprint v(vout)")["v(vout)"]
        expected = point(tmp_path, osdi, code=32 + bit)["v(vout)"]
        assert got == pytest.approx(expected, abs=step * 0.02)
    # EN at 40 % of VDD is low, at 50 % high
    assert abs(point(tmp_path, osdi, enable=0.48)["v(vout)"]) < 1e-6
    assert point(tmp_path, osdi, enable=0.60)["v(vout)"] > 0.59


def test_compiled_model_during_a_supply_ramp(tmp_path, osdi):
    # 10 us ramp from 1 us: VDD passes 0.86 V, the transition's centre, at 8.17 us
    body = (f"VDD VDD 0 pwl(0 0 1u 0 11u 1.2)\nVEN EN 0 pwl(0 0 1u 0 11u 1.2)\n"
            f"BT5 T5 0 V=V(VDD)\n" + "\n".join(f"VT{bit} T{bit} 0 0" for bit in range(5)) +
            f"\nN1 VDD 0 VOUT EN T0 T1 T2 T3 T4 T5 checked\nCL VOUT 0 10p\n"
            f".model checked sasket {KNOWN_CARD}")
    control = ("tran 10n 25u\n"
               "meas tran early find v(vout) at=7.5u\n"
               "meas tran settled find v(vout) at=24u\n"
               "meas tran late find v(vout) at=16u\n")
    values = run_model(tmp_path, osdi, body, control)
    assert abs(values["early"]) < 1e-3
    assert values["settled"] == pytest.approx(transfer_vout(KNOWN, 27.0, 32), abs=1e-3)
    # tau_on 1 us: about 8 time constants after the transition
    assert abs(values["late"] - values["settled"]) < 2e-3


# ----------------------------------------------------------------------------
# Shipped defaults
# ----------------------------------------------------------------------------

LIMITS = ROOT / "signoff" / "sasket.limits.toml"


def limit(name):
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == name]
    if len(rows) != 1:
        raise AssertionError(f"{LIMITS.name} holds {len(rows)} rows {name}")
    return rows[0]


def default_sweep(folder, osdi, code):
    body = (f"VDD VDD 0 1.2\nVEN EN 0 1.2\n{pins(code, 1.2)}\n"
            f"N1 VDD 0 VOUT EN T0 T1 T2 T3 T4 T5 shipped\n.model shipped sasket")
    control = ("set wr_singlescale\nset wr_vecnames\ndc temp -40 125 5\n"
               "wrdata sweep.txt v(vout)\necho done = 1")
    run_model(folder, osdi, body, control)
    return read_table(folder / "sweep.txt", ["v(vout)"])


def test_default_model_meets_function_typ(tmp_path, osdi):
    temps, vout = default_sweep(tmp_path, osdi, 32)
    slope = fit_line(temps, vout)[0] * 1e3
    row = limit("function_typ")
    assert row["min"] <= slope <= row["max"]


def test_default_model_meets_trim_error(tmp_path, osdi):
    at_trim = {}

    def vout_at(code):
        temps, vout = default_sweep(tmp_path, osdi, code)
        at_trim[code] = (temps, vout)
        return float(np.interp(25.0, temps, vout))

    code, _ = choose_code(vout_at, float(ideal_vout(25.0)))
    temps, vout = at_trim[code]
    assert abs(temperature_error(temps, vout)) <= limit("trim_error")["max"]
