# ----------------------------------------------------------------------------
# test_measure.py    Transfer, trim and loop-gain figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sasket import measure
from sasket.measure import (MeasureError, check_alive, choose_code, fit_line, hot_end_deviation,
                            loop_gain, loop_margins, predicted_code, quadratic_residual,
                            temperature_error, transfer_figures)

TEMPS = np.arange(-40.0, 125.1, 5.0)


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

def test_parabola_deviation_and_slope():
    # 1 uV/K2 bow about 42.5 C on 34 points: residual 4.400 mV at the ends
    vout = 2e-3 * (TEMPS + 273.15) + 1e-6 * (TEMPS - 42.5) ** 2
    figures = transfer_figures(TEMPS, vout)
    assert figures["deviation_mv"] == pytest.approx(4.400, abs=1e-3)
    assert figures["slope_mv_per_k"] == pytest.approx(2.000, abs=1e-6)
    assert figures["vout_25c_mv"] == pytest.approx(596.606, abs=1e-3)


def test_negative_slope_keeps_its_sign():
    slope, _, deviation = fit_line(TEMPS, 1.0 - 2e-3 * TEMPS)
    assert slope == pytest.approx(-2e-3)
    assert deviation == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("temps, vout", [
    (TEMPS, TEMPS[:-1]),
    (TEMPS[:2], TEMPS[:2]),
    (TEMPS, np.where(TEMPS == 25.0, np.nan, TEMPS)),
    (np.zeros(5), np.arange(5.0)),
])
def test_garbled_sweep_fails(temps, vout):
    with pytest.raises(MeasureError):
        transfer_figures(temps, vout)


def test_trim_temperature_outside_sweep_fails():
    with pytest.raises(MeasureError):
        transfer_figures(np.arange(30.0, 125.1, 5.0), np.arange(30.0, 125.1, 5.0))


def test_dead_output_is_caught():
    with pytest.raises(MeasureError, match="dead"):
        check_alive(TEMPS, np.zeros_like(TEMPS))
    check_alive(TEMPS, 2e-3 * (TEMPS + 273.15) * 1.03)


# ----------------------------------------------------------------------------
# Temperature error and trim
# ----------------------------------------------------------------------------

def test_error_in_degrees():
    vout = 2e-3 * (TEMPS + 273.15)
    vout[-1] += 1e-3
    assert temperature_error(TEMPS, vout) == pytest.approx(0.5)


def test_worst_error_in_both_orders():
    vout = 2e-3 * (TEMPS + 273.15)
    vout[0] -= 2e-3
    vout[-1] += 1e-3
    assert temperature_error(TEMPS, vout) == pytest.approx(-1.0)
    assert temperature_error(TEMPS[::-1], vout[::-1]) == pytest.approx(-1.0)
    vout[0] += 4e-3
    assert temperature_error(TEMPS, vout) == pytest.approx(1.0)


def test_code_search_finds_nearest():
    calls = []

    def vout(code):
        calls.append(code)
        return 0.58 + 0.0005 * code

    code, seen = choose_code(vout, 0.5963)
    assert code == 33
    assert len(calls) <= 8
    assert set(seen) == set(calls)
    assert choose_code(vout, 0.0)[0] == 0
    assert choose_code(vout, 1.0)[0] == 63


def test_code_search_from_a_guess_takes_the_binary_search_code():
    def vout(code):
        calls.append(code)
        return 0.58 + 0.0005 * code

    for target in (0.5963, 0.5801, 0.0, 1.0, 0.61):
        calls = []
        expected = choose_code(vout, target)[0]
        for guess in (32, 0, 63, expected, expected - 1, -5, 90):
            calls = []
            code, seen = choose_code(vout, target, guess=guess, known={32: vout(32)})
            assert code == expected, (target, guess)
            assert set(seen) == set(calls)
    calls = []
    assert choose_code(vout, 0.5963, guess=32, known={32: 0.596})[0] == 33
    assert calls == [33]


def test_code_search_from_a_guess_picks_the_nearer_of_unequal_neighbours():
    # VOUT 0.596 at 32 and 0.5965 at 33: 0.5963 is nearer 33, 0.5962 nearer 32
    def vout(code):
        return 0.58 + 0.0005 * code

    assert choose_code(vout, 0.5963, guess=32)[0] == 33
    assert choose_code(vout, 0.5962, guess=32)[0] == 32
    assert choose_code(vout, 0.5962, guess=33)[0] == 32


def test_code_search_from_a_guess_rejects_falling_or_dead_trim():
    with pytest.raises(MeasureError, match="does not rise"):
        choose_code(lambda code: 0.6 - 0.0005 * code, 0.5963, guess=10)
    with pytest.raises(MeasureError, match="gave no VOUT"):
        choose_code(lambda code: math.nan, 0.5963, guess=10)


def test_predicted_code_from_the_taps():
    # a string of 64 equal steps from 0.5 V to 0.3 V of a 1 V VOUT, FB 0.2 V
    vout = 1.0
    taps = 0.5 - 0.2 * np.arange(64) / 63
    fb = 0.2
    predicted = fb * vout / taps          # 0.4 V at code 0 to 0.667 V at code 63
    target = 0.5
    code = predicted_code(fb, vout, taps, target)
    assert predicted[code] < target <= predicted[code + 1]
    assert code == 31
    assert predicted_code(fb, vout, taps, 0.1) == 0
    assert predicted_code(fb, vout, taps, 10.0) == 63
    # twice FB predicts twice the VOUT, so a much lower code
    assert predicted_code(2 * fb, vout, taps, 2 * target) == 31
    assert predicted_code(2 * fb, vout, taps, target) == 0


def test_predicted_code_rejects_bad_taps():
    taps = 0.5 - 0.2 * np.arange(64) / 63
    with pytest.raises(MeasureError, match="rises"):
        predicted_code(0.2, 1.0, taps[::-1], 0.5)
    with pytest.raises(MeasureError, match="positive"):
        predicted_code(0.2, 1.0, np.append(taps[:-1], np.nan), 0.5)
    with pytest.raises(MeasureError, match="positive"):
        predicted_code(-0.2, 1.0, taps, 0.5)
    with pytest.raises(MeasureError, match="positive"):
        predicted_code(0.2, 1.0, [], 0.5)


def test_code_search_rejects_falling_or_dead_trim():
    with pytest.raises(MeasureError):
        choose_code(lambda code: 0.6 - 0.0005 * code, 0.5963)
    with pytest.raises(MeasureError):
        choose_code(lambda code: math.nan, 0.5963)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def _double_injection(gain, z_in, z_out):
    v_forward = 1.0 / (1.0 + gain + z_out / z_in)
    v_return = v_forward - 1.0
    v_node = 1.0 / (1.0 / z_in + (1.0 + gain) / z_out)
    return v_forward, v_return, -v_node / z_in


def test_double_injection_recovers_loaded_gain():
    for gain, z_in, z_out in ((50.0, 1e4, 2e3), (50.0, 2e3, 1e4), (8.0 - 3.0j, 1e5 - 2e4j, 3e3)):
        v_forward, v_return, i_probe = _double_injection(gain, z_in, z_out)
        result = loop_gain([v_forward] * 2, [v_return] * 2, [i_probe] * 2)
        assert result[0] == pytest.approx(gain * z_in / (z_in + z_out))


def test_double_injection_without_signal_fails():
    with pytest.raises(MeasureError):
        loop_gain([0, 0], [1, 1], [1, 1])
    with pytest.raises(MeasureError):
        loop_gain([1], [1], [1])


def _pole_pair(freq, f_pole, a0=1e4, f_pair=None, damping=None):
    s = 2j * np.pi * freq
    gain = a0 / (1 + s / (2 * np.pi * f_pole))
    if f_pair:
        w = 2 * np.pi * f_pair
        gain = gain / (1 + 2 * damping * s / w + (s / w) ** 2)
    return gain


FREQ = np.logspace(1, 9, 1601)


def test_single_pole_margin():
    figures = loop_margins(FREQ, _pole_pair(FREQ, 1e4, a0=100))
    assert figures["ugf_mhz"] == pytest.approx(0.99995, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(90.573, abs=0.05)
    assert figures["gain_margin_db"] == math.inf


def test_ringing_pair_shows_in_gain_margin():
    # crossing near 1.6 MHz, pair at 8 MHz with damping 0.11: |T| = 0.91 there
    gain = _pole_pair(FREQ, 160.0, f_pair=8e6, damping=0.11)
    figures = loop_margins(FREQ, gain)
    assert figures["crossings"] == 1
    assert figures["phase_margin_deg"] > 80
    assert figures["gain_margin_db"] == pytest.approx(0.83, abs=0.1)


def test_worst_of_several_crossings():
    gain = _pole_pair(FREQ, 160.0, f_pair=8e6, damping=0.09)
    figures = loop_margins(FREQ, gain)
    assert figures["crossings"] == 3
    assert figures["phase_margin_deg"] < 0
    assert figures["gain_margin_db"] < 0


def test_no_crossing_or_positive_loop_fails():
    with pytest.raises(MeasureError):
        loop_margins(FREQ, _pole_pair(FREQ, 1e4, a0=100) * 1e-3)
    with pytest.raises(MeasureError):
        loop_margins(FREQ, -_pole_pair(FREQ, 1e4, a0=100))
    with pytest.raises(MeasureError):
        loop_margins(FREQ[::-1], _pole_pair(FREQ, 1e4, a0=100))


# ----------------------------------------------------------------------------
# Transient and supply figures
# ----------------------------------------------------------------------------

from sasket.measure import (average_current, held_start_error, kick_figures,  # noqa: E402
                            line_shift, powerup_error, relative_error, ring_figures,
                            settling_time, worst_error)

T_KICK = 10e-6


def kick_record(ring_mv=0.0, droop_v=0.17, tau=0.2e-6, f_ring=8e6, decay=2e-6):
    time = np.linspace(0.0, 30e-6, 30001)
    vout = np.full_like(time, 0.596)
    after = time >= T_KICK
    dt = time[after] - T_KICK
    vout[after] -= droop_v * np.exp(-dt / tau)
    vout[after] += ring_mv * 1e-3 * np.exp(-dt / decay) * np.sin(2 * np.pi * f_ring * dt)
    return time, vout


def test_kick_recovery_known_answer():
    # exponential recovery, 170 mV droop, 0.2 us: at +2 us 170 mV x e^-10 = 7.7 uV
    figures = kick_figures(*kick_record(), T_KICK)
    assert figures["droop_mv"] == pytest.approx(170.0, rel=1e-3)
    assert figures["error_mv"] == pytest.approx(170.0 * math.exp(-10.0), rel=1e-2)


def test_kick_overshoot_known_answer():
    # no ring: the recovery never passes the settled value
    assert kick_figures(*kick_record(), T_KICK)["overshoot_mv"] == pytest.approx(0.0, abs=1e-9)
    # a 30 mV ring at 8 MHz decaying in 2 us peaks near 30 mV x e^(-31 ns / 2 us) over the
    # recovery, and the recovery's own 170 mV x e^(-31 ns / 0.2 us) pulls the first lobe down
    figures = kick_figures(*kick_record(ring_mv=30.0, tau=0.02e-6), T_KICK)
    assert 25.0 < figures["overshoot_mv"] < 30.0


def test_relative_error_in_both_orders():
    assert relative_error(120.0, 100.0) == pytest.approx(20.0, rel=1e-12)
    assert relative_error(100.0, 120.0) == pytest.approx(16.667, rel=1e-4)
    assert relative_error(80.0, 100.0) == pytest.approx(20.0, rel=1e-12)


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (1.0, -2.0), (math.nan, 1.0),
                                              (1.0, math.inf)])
def test_relative_error_of_a_bad_reference_fails(value, reference):
    with pytest.raises(MeasureError):
        relative_error(value, reference)


def test_kick_ring_is_read_at_its_peak():
    # 5 mV ring at 8 MHz decaying in 2 us: its envelope is 1.84 mV at +2 us,
    # though at exactly +2 us the sine is near zero
    figures = kick_figures(*kick_record(ring_mv=5.0), T_KICK)
    assert 1.7 < figures["error_mv"] < 1.9


def test_kick_settling_time_known_answer():
    # 170 mV recovering in 0.2 us enters the 1 mV band at 0.2 us x ln 170
    figures = kick_figures(*kick_record(), T_KICK)
    assert figures["settle_us"] == pytest.approx(0.2 * math.log(170.0), rel=1e-3)


def test_kick_settling_time_takes_the_last_exit():
    # two 2 mV lobes, up from +2.0 to +2.4 us and down to +2.8 us, leave the
    # band last at +2.7 us, long after the recovery entered it at +1.03 us
    time, vout = kick_record()
    after = time - T_KICK
    lobe = 2e-3 * np.clip(1.0 - np.abs(after - 2.2e-6) / 0.2e-6, 0.0, None)
    lobe -= 2e-3 * np.clip(1.0 - np.abs(after - 2.6e-6) / 0.2e-6, 0.0, None)
    figures = kick_figures(time, vout + lobe, T_KICK)
    assert figures["settle_us"] == pytest.approx(2.7, abs=1e-3)


def test_settling_time_in_both_directions():
    time = np.linspace(0.0, 20e-6, 20001)
    rise = 1.0 - 0.5 * np.exp(-np.clip(time - 1e-6, 0.0, None) / 1e-6)
    # 0.5 V step with a 1 us time constant enters the band at 1 us x ln 500
    assert settling_time(time, rise, 1e-6, 1e-3, 5e-6) == pytest.approx(6.2146e-6, rel=1e-3)
    assert settling_time(time, 2.0 - rise, 1e-6, 1e-3, 5e-6) == pytest.approx(6.2146e-6, rel=1e-3)


def test_kick_that_never_settles_fails():
    # a 1 us recovery in a record that ends 9 us after the kick is still
    # outside the band 5 us before the end
    time, vout = kick_record(tau=1e-6)
    keep = time <= T_KICK + 9e-6
    with pytest.raises(MeasureError, match="not settled"):
        kick_figures(time[keep], vout[keep], T_KICK)


def test_settling_time_without_a_step_or_with_garbled_data_fails():
    time, vout = kick_record()
    with pytest.raises(MeasureError, match="no step"):
        settling_time(time, np.full_like(time, 0.596), T_KICK, 1e-3, 5e-6)
    with pytest.raises(MeasureError):
        settling_time(time, np.where(time > 12e-6, np.nan, vout), T_KICK, 1e-3, 5e-6)
    with pytest.raises(MeasureError):
        settling_time(time[::-1], vout[::-1], T_KICK, 1e-3, 5e-6)
    with pytest.raises(MeasureError):
        settling_time(time, vout, 28e-6, 1e-3, 5e-6)


def test_kick_without_droop_fails():
    with pytest.raises(MeasureError, match="did not close"):
        kick_figures(*kick_record(droop_v=0.01), T_KICK)


def test_kick_short_record_fails():
    time, vout = kick_record()
    with pytest.raises(MeasureError):
        kick_figures(time[time < 15e-6], vout[time < 15e-6], T_KICK)


T_INJECT = 0.5e-6


def ring_record(amplitude_v, growth=0.0, step_v=0.5e-3, f_ring=20e6):
    # a 0.5 mV step that recovers in 50 ns, and a 20 MHz ring of the given
    # amplitude that grows (or decays) at `growth` per second
    time = np.linspace(0.0, 4.5e-6, 18001)
    vout = np.full_like(time, 0.596)
    after = time >= T_INJECT
    dt = time[after] - T_INJECT
    vout[after] += step_v * np.exp(-dt / 50e-9)
    vout[after] += amplitude_v * np.exp(growth * dt) * np.sin(2 * np.pi * f_ring * dt)
    return time, vout


def test_ring_known_answer():
    # a steady 10 mV ring reads 20 mV peak to peak; a quiet output reads nothing
    figures = ring_figures(*ring_record(10e-3), T_INJECT, 0.5e-3)
    assert figures["ring_mv"] == pytest.approx(20.0, rel=1e-3)
    assert ring_figures(*ring_record(0.0), T_INJECT, 0.5e-3)["ring_mv"] == pytest.approx(
        0.0, abs=1e-9)


def test_ring_decaying_and_growing():
    # 2 mV decaying in 0.5 us: at +2 us the envelope is 2 mV x e^-4 = 36.6 uV, read
    # from the window's first peak and trough, 25 ns and 5 % apart; growing, it
    # reads the window's last peak and trough
    decaying = ring_figures(*ring_record(2e-3, growth=-2e6), T_INJECT, 0.5e-3)["ring_mv"]
    assert decaying == pytest.approx(2.0 * math.exp(-4.0) * 1.95, rel=0.03)
    growing = ring_figures(*ring_record(2e-3, growth=1e6), T_INJECT, 0.5e-3)["ring_mv"]
    assert growing == pytest.approx(2.0 * math.exp(3.5) * 1.975, rel=0.03)


def test_ring_step_of_either_sign():
    for sign in (1.0, -1.0):
        figures = ring_figures(*ring_record(0.0, step_v=sign * 0.5e-3), T_INJECT, sign * 0.5e-3)
        assert figures["step_mv"] == pytest.approx(0.5, rel=1e-3)


def test_ring_without_the_charge_fails():
    with pytest.raises(MeasureError, match="did not reach"):
        ring_figures(*ring_record(0.0, step_v=0.2e-3), T_INJECT, 0.5e-3)
    with pytest.raises(MeasureError):
        ring_figures(*ring_record(0.0), T_INJECT, 0.0)


def test_ring_garbled_or_short_record_fails():
    time, vout = ring_record(1e-3)
    with pytest.raises(MeasureError):
        ring_figures(time, np.where(time > 3e-6, np.nan, vout), T_INJECT, 0.5e-3)
    with pytest.raises(MeasureError):
        ring_figures(time[::-1], vout[::-1], T_INJECT, 0.5e-3)
    keep = time < 3.5e-6
    with pytest.raises(MeasureError, match="outside the record"):
        ring_figures(time[keep], vout[keep], T_INJECT, 0.5e-3)


def test_line_shift_both_orders():
    vdd = np.linspace(1.08, 1.32, 13)
    rising = 0.5963 + 0.004 * (vdd - 1.08)
    assert line_shift(vdd, rising, 25.0) == pytest.approx(0.96, rel=1e-6)
    assert line_shift(vdd, rising[::-1], 25.0) == pytest.approx(0.96, rel=1e-6)


def test_line_shift_dead_fails():
    vdd = np.linspace(1.08, 1.32, 13)
    with pytest.raises(MeasureError, match="dead"):
        line_shift(vdd, np.full_like(vdd, 0.01), 25.0)


def ramp_record(start_v=0.0, final=0.5965):
    time = np.linspace(0.0, 40e-6, 4001)
    vdd = np.clip(start_v + (1.2 - start_v) * (time - 1e-6) / 10e-6, start_v, 1.2)
    vout = final * (1.0 - np.exp(-np.clip(time - 8e-6, 0.0, None) / 2e-6))
    return time, vdd, vout


def test_powerup_known_answer():
    time, vdd, vout = ramp_record()
    # at 31 us the output is 0.5965 (1 - e^-11.5): 10.1 uV short, plus 0.2 mV to the reference
    error = powerup_error(time, vdd, vout, 31e-6, 0.5967, 25.0)
    assert error == pytest.approx(0.2 + 0.5965 * math.exp(-11.5) * 1e3, rel=1e-3)


def test_powerup_guards():
    time, vdd, vout = ramp_record(start_v=0.3)
    with pytest.raises(MeasureError, match="not below 0.1 V"):
        powerup_error(time, vdd, vout, 31e-6, 0.5965, 25.0)
    time, vdd, vout = ramp_record(final=0.0)
    assert powerup_error(time, vdd, vout, 31e-6, 0.5965, 25.0) == pytest.approx(596.5)
    with pytest.raises(MeasureError, match="dead"):
        powerup_error(time, vdd, vout, 31e-6, 0.0, 25.0)


def held_record(level=1.2, final=0.5965, tau=2e-6, drift=0.0):
    # VBP held until 1 us after a 0.45 V kick in its first 50 ns, then VOUT
    # recovers from 0 V; drift moves the held level linearly over the hold
    time = np.linspace(0.0, 32e-6, 3201)
    vbp = np.where(time < 1e-6, level + drift * time / 1e-6, 0.7)
    vbp = np.where(time < 50e-9, 0.45, vbp)
    vout = final * (1.0 - np.exp(-np.clip(time - 1e-6, 0.0, None) / tau))
    return time, vbp, vout


def test_held_start_known_answer():
    # at 31 us a 2 us recovery is 0.5965 e^-15 short, plus 0.2 mV to the reference
    time, vbp, vout = held_record()
    error = held_start_error(time, vbp, vout, 1.2, 1e-6, 31e-6, 0.5967, 25.0)
    assert error == pytest.approx(0.2 + 0.5965 * math.exp(-15.0) * 1e3, rel=1e-3)
    time, vbp, vout = held_record(tau=10e-6)
    error = held_start_error(time, vbp, vout, 1.2, 1e-6, 31e-6, 0.5965, 25.0)
    assert error == pytest.approx(0.5965 * math.exp(-3.0) * 1e3, rel=1e-3)


def test_held_level_guard():
    time, vbp, vout = held_record(level=0.55)
    assert held_start_error(time, vbp, vout, 0.545, 1e-6, 31e-6, 0.5965, 25.0) < 1e-3
    with pytest.raises(MeasureError, match="did not act"):
        held_start_error(time, vbp, vout, 0.5, 1e-6, 31e-6, 0.5965, 25.0)
    with pytest.raises(MeasureError, match="did not act"):
        held_start_error(time, vbp, vout, math.nan, 1e-6, 31e-6, 0.5965, 25.0)
    with pytest.raises(MeasureError):
        held_start_error(time, vbp[:-1], vout, 0.55, 1e-6, 31e-6, 0.5965, 25.0)
    with pytest.raises(MeasureError):
        held_start_error(time, vbp, vout, 0.55, 1e-6, 40e-6, 0.5965, 25.0)
    with pytest.raises(MeasureError, match="not inside"):
        held_start_error(time, vbp, vout, 0.55, 35e-6, 31e-6, 0.5965, 25.0)
    time, vbp, vout = held_record(level=0.55, drift=0.05)
    with pytest.raises(MeasureError, match="did not act"):
        held_start_error(time, vbp, vout, 0.55, 1e-6, 31e-6, 0.5965, 25.0)


def test_held_start_dead_output_fails_the_row_not_the_bench():
    time, vbp, vout = held_record(final=0.0)
    assert held_start_error(time, vbp, vout, 1.2, 1e-6, 31e-6, 0.5965, 25.0) == pytest.approx(596.5)
    with pytest.raises(MeasureError, match="dead"):
        held_start_error(time, vbp, vout, 1.2, 1e-6, 31e-6, 0.0, 25.0)


def test_worst_error_in_both_orders():
    assert worst_error({"ramp": 0.3, "held": 11.8}) == 11.8
    assert worst_error({"held": 11.8, "ramp": 0.3}) == 11.8
    assert worst_error({"ramp": 0.0, "held": 0.0004}) == 0.0004


@pytest.mark.parametrize("errors", [
    {},
    {"ramp": math.nan, "held": 0.3},
    {"ramp": 0.3, "held": math.nan},
    {"ramp": 0.3, "held": -1.0},
])
def test_worst_error_of_nothing_or_nonsense_fails(errors):
    with pytest.raises(MeasureError):
        worst_error(errors)


def test_average_current_known_answer_and_floor():
    time = np.linspace(0.0, 20e-6, 2001)
    idd = 80e-6 + 40e-6 * (time > 15e-6)
    assert average_current(time, idd, 10e-6, 20e-6, 20e-6) == pytest.approx(100.0, rel=2e-3)
    with pytest.raises(MeasureError, match="dead"):
        average_current(time, idd * 1e-3, 10e-6, 20e-6, 20e-6)
    with pytest.raises(MeasureError):
        average_current(time, idd, 10e-6, 30e-6, 20e-6)


def test_quadratic_residual_of_a_parabola_is_zero_and_of_a_cubic_is_its_bow():
    temps = np.arange(-40.0, 125.1, 5.0)
    x = (temps - 42.5) / 82.5
    assert quadratic_residual(temps, 0.05 + 1e-4 * x + 3e-5 * x ** 2) < 1e-12
    cubic = 20e-6 * (5 * x ** 3 - 3 * x) / 2
    assert quadratic_residual(temps, 0.05 + cubic) == pytest.approx(20e-6, rel=0.1)
    with pytest.raises(MeasureError):
        quadratic_residual(temps[:3], cubic[:3])


@pytest.mark.parametrize("bump", [30e-6, -30e-6])
def test_hot_end_deviation_is_the_bump_above_the_line_through_40_and_100_c(bump):
    temps = np.arange(-40.0, 125.1, 5.0)
    line = 0.05 + 2e-4 * temps
    values = line + bump * (temps == 125.0)
    assert hot_end_deviation(temps, values) == pytest.approx(bump, abs=1e-12)
    assert hot_end_deviation(temps, line) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        hot_end_deviation(temps[temps < 120], values[temps < 120])


# ----------------------------------------------------------------------------
# Power-up window
# ----------------------------------------------------------------------------

from sasket.measure import powerup_worst_error                        # noqa: E402

WINDOW = (31e-6, 41e-6)


def window_record(bumps, live=0.5965):
    # settled at live from 20 us, with Gaussian bumps (centre s, height V, width s)
    time = np.linspace(0.0, 42e-6, 4201)
    vdd = np.clip(1.2 * (time - 1e-6) / 10e-6, 0.0, 1.2)
    vout = np.where(time < 20e-6, 0.3, live)
    for centre, height, width in bumps:
        vout = vout + height * np.exp(-0.5 * ((time - centre) / width) ** 2)
    return time, vdd, vout


def test_window_error_known_answer():
    # a -0.6 mV trough at 36 us and a +0.25 mV peak at 33 us
    time, vdd, vout = window_record([(36e-6, -0.6e-3, 0.5e-6), (33e-6, 0.25e-3, 0.5e-6)])
    assert powerup_worst_error(time, vdd, vout, *WINDOW, 0.5965, 25.0) == pytest.approx(0.6, rel=1e-3)


def test_window_error_picks_the_worst_in_both_orders():
    first = window_record([(33e-6, 0.4e-3, 0.3e-6), (38e-6, -0.7e-3, 0.3e-6)])
    second = window_record([(33e-6, -0.7e-3, 0.3e-6), (38e-6, 0.4e-3, 0.3e-6)])
    for record in (first, second):
        assert powerup_worst_error(*record, *WINDOW, 0.5965, 25.0) == pytest.approx(0.7, rel=1e-3)


def test_window_error_ignores_an_overshoot_just_outside():
    # 8 mV overshoot peaking at 29 us, 0.1 us wide, is gone by 31 us
    time, vdd, vout = window_record([(29e-6, 8e-3, 0.1e-6), (35e-6, 0.3e-3, 0.5e-6)])
    assert powerup_worst_error(time, vdd, vout, *WINDOW, 0.5965, 25.0) == pytest.approx(0.3, rel=1e-3)
    # the same overshoot inside the window is the figure
    time, vdd, vout = window_record([(32e-6, 8e-3, 0.1e-6)])
    assert powerup_worst_error(time, vdd, vout, *WINDOW, 0.5965, 25.0) == pytest.approx(8.0, rel=1e-3)


def test_window_error_starts_at_its_edge():
    # 1 mV at 31 us counts, 3 mV at the sample before does not
    time = np.linspace(0.0, 42e-6, 43)
    vdd = np.clip(1.2 * (time - 1e-6) / 10e-6, 0.0, 1.2)
    vout = np.where(time < 31.5e-6, 0.5965 + 2e-3 * (31.5e-6 - time) / 1e-6, 0.5965)
    assert powerup_worst_error(time, vdd, vout, *WINDOW, 0.5965, 25.0) == pytest.approx(1.0, rel=1e-6)


def test_window_error_dead_reference_or_bad_record_fails():
    time, vdd, vout = window_record([])
    assert powerup_worst_error(time, vdd, vout, *WINDOW, 0.5965, 25.0) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError, match="dead"):
        powerup_worst_error(time, vdd, vout, *WINDOW, 0.0, 25.0)
    with pytest.raises(MeasureError, match="not below 0.1 V"):
        powerup_worst_error(time, vdd + 0.5, vout, *WINDOW, 0.5965, 25.0)
    with pytest.raises(MeasureError, match="outside the record"):
        powerup_worst_error(time[:3000], vdd[:3000], vout[:3000], *WINDOW, 0.5965, 25.0)
    with pytest.raises(MeasureError):
        powerup_worst_error(time, vdd, np.where(time > 35e-6, np.nan, vout), *WINDOW, 0.5965, 25.0)
    with pytest.raises(MeasureError):
        powerup_worst_error(time, vdd, vout[:-1], *WINDOW, 0.5965, 25.0)


# ----------------------------------------------------------------------------
# Output noise
# ----------------------------------------------------------------------------

NOISE_FREQ = np.logspace(1, 7, 121)


def test_white_noise_integrates_to_its_known_rms():
    figures = measure.noise_figures(NOISE_FREQ, np.full_like(NOISE_FREQ, 1e-6))
    assert figures["noise_mv"] == pytest.approx(math.sqrt(1e-12 * (1e7 - 10)) * 1e3, rel=1e-6)
    assert figures["density_10hz_uv"] == pytest.approx(1.0)


def test_flicker_noise_integrates_to_its_log_band():
    density = 1e-6 * np.sqrt(10 / NOISE_FREQ)
    figures = measure.noise_figures(NOISE_FREQ, density)
    assert figures["noise_mv"] == pytest.approx(math.sqrt(1e-11 * math.log(1e6)) * 1e3, rel=2e-3)
    assert figures["density_1000hz_uv"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("freq", [np.logspace(2, 7, 101), np.logspace(1, 6, 101)])
def test_noise_sweep_short_of_the_band_fails(freq):
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(freq, np.full_like(freq, 1e-6))


def test_garbled_noise_spectrum_fails():
    density = np.full_like(NOISE_FREQ, 1e-6)
    density[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(NOISE_FREQ, density)


NOISE_LISTING = """
onoise_total = 5.0e-04
onoise_total_n.xb.xm1.nsg13_lv_pmos = 9.9e-02
onoise_total_n.xb.xm1.nsg13_lv_pmos_idid = 3.0e-04
onoise_total_n.xb.xm1.nsg13_lv_pmos_flicker = 4.0e-04
onoise_total_n.xb.xr1[0].nr1 = 7.7e-02
onoise_total_n.xb.xr1[0].nr1_body thermal noise = 1.0e-04
onoise_total_n.xb.xm2.nsg13_lv_nmos = 8.8e-02
onoise_total_n.xb.xm2.nsg13_lv_nmos_idid = 6.0e-04
"""


def test_contributors_sum_sources_in_power_and_rank_them():
    ranked = measure.noise_contributors(NOISE_LISTING)
    assert [device for device, _ in ranked] == ["xb.xm2", "xb.xm1", "xb.xr1[0]"]
    assert ranked[1][1] == pytest.approx(5.0e-4)
    assert ranked[0][1] == pytest.approx(6.0e-4)


def test_contributors_rank_in_either_order():
    reordered = "\n".join(reversed(NOISE_LISTING.strip().splitlines()))
    assert measure.noise_contributors(reordered)[0][0] == "xb.xm2"


@pytest.mark.parametrize("listing", ["", "onoise_total = 1e-3\n",
                                     "onoise_total_n.xb.xm1.nsg13_lv_pmos_idid = garbled\n"])
def test_missing_or_garbled_noise_listing_fails(listing):
    with pytest.raises(measure.MeasureError):
        measure.noise_contributors(listing)


# ----------------------------------------------------------------------------
# Power-down and wake-up
# ----------------------------------------------------------------------------

VDD = 1.2
T_EDGE = 1.01e-6
LIVE = 0.5966


def off_record(tau=1e-6, off_na=50.0, fall=True):
    time = np.linspace(0.0, 102e-6, 20401)
    after = time >= T_EDGE
    enable = np.where(after & fall, 0.0, VDD)
    vout = np.where(after, LIVE * np.exp(-(time - T_EDGE) / tau), LIVE)
    idd = np.where(after, off_na * 1e-9, 90e-6)
    return time, enable, vout, idd


def test_off_figures_known_answer():
    figures = measure.off_figures(*off_record(), T_EDGE, VDD, 25.0)
    assert figures["off_vout_mv"] == pytest.approx(LIVE * math.exp(-10) * 1e3, rel=1e-2)
    assert figures["off_current_na"] == pytest.approx(50.0, rel=1e-6)
    slow = measure.off_figures(*off_record(tau=4e-6), T_EDGE, VDD, 25.0)
    assert slow["off_vout_mv"] == pytest.approx(LIVE * math.exp(-2.5) * 1e3, rel=1e-2)


def test_off_figures_refuse_an_enable_that_stays_high_or_a_reversed_current():
    with pytest.raises(MeasureError, match="EN"):
        measure.off_figures(*off_record(fall=False), T_EDGE, VDD, 25.0)
    time, enable, vout, idd = off_record()
    with pytest.raises(MeasureError, match="takes back"):
        measure.off_figures(time, enable, vout, -idd, T_EDGE, VDD, 25.0)
    with pytest.raises(MeasureError):
        measure.off_figures(time[:100], enable[:100], vout[:100], idd[:100], T_EDGE, VDD, 25.0)
    vout[5000] = np.nan
    with pytest.raises(MeasureError):
        measure.off_figures(time, enable, vout, idd, T_EDGE, VDD, 25.0)


def wake_record(tau=3.5e-6, start_v=0.0, ring=None):
    time = np.linspace(0.0, 42e-6, 42001)
    after = time >= T_EDGE
    enable = np.where(after, VDD, 0.0)
    vout = np.where(after, LIVE - (LIVE - start_v) * np.exp(-(time - T_EDGE) / tau), start_v)
    if ring:
        for when, size in ring:
            vout[np.argmin(np.abs(time - when))] += size
    return time, enable, vout


def test_wake_error_known_answer():
    error = measure.wake_error(*wake_record(), T_EDGE, 30e-6, 40e-6, LIVE, VDD, 25.0)
    assert error == pytest.approx(LIVE * math.exp(-30 / 3.5) * 1e3, rel=1e-2)
    early = measure.wake_error(*wake_record(), T_EDGE, 20e-6, 40e-6, LIVE, VDD, 25.0)
    assert early == pytest.approx(LIVE * math.exp(-20 / 3.5) * 1e3, rel=1e-2)


def test_wake_error_takes_the_largest_excursion_in_either_order():
    first = wake_record(tau=0.5e-6, ring=[(33e-6, 2e-3), (37e-6, -0.5e-3)])
    second = wake_record(tau=0.5e-6, ring=[(33e-6, -0.5e-3), (37e-6, 2e-3)])
    for record in (first, second):
        error = measure.wake_error(*record, T_EDGE, 30e-6, 40e-6, LIVE, VDD, 25.0)
        assert error == pytest.approx(2.0, abs=0.01)


def test_wake_error_refuses_a_start_that_was_not_off():
    with pytest.raises(MeasureError, match="off state"):
        measure.wake_error(*wake_record(start_v=0.3), T_EDGE, 30e-6, 40e-6, LIVE, VDD, 25.0)
    time, enable, vout = wake_record()
    with pytest.raises(MeasureError, match="EN"):
        measure.wake_error(time, np.zeros_like(enable), vout, T_EDGE, 30e-6, 40e-6, LIVE, VDD,
                           25.0)
    with pytest.raises(MeasureError, match="dead"):
        measure.wake_error(time, enable, vout, T_EDGE, 30e-6, 40e-6, 0.1, VDD, 25.0)
    with pytest.raises(MeasureError):
        measure.wake_error(time, enable, vout, T_EDGE, 30e-6, 50e-6, LIVE, VDD, 25.0)


def test_supply_rejection_known_answer_and_refusals():
    freq = np.logspace(1, 7, 121)
    gain = 1e-3 * (1 + 1j * freq / 1e5)          # 60 dB, falling 20 dB a decade past 100 kHz
    figures = measure.supply_rejection(freq, gain)
    assert figures["psrr_1khz_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["psrr_1mhz_db"] == pytest.approx(60.0 - 20.04, abs=0.05)
    with pytest.raises(MeasureError, match="outside"):
        measure.supply_rejection(freq[freq < 1e5], gain[freq < 1e5])
    with pytest.raises(MeasureError, match="no ripple"):
        measure.supply_rejection(freq, gain * 0)
    garbled = gain.copy()
    garbled[3:] = np.nan
    with pytest.raises(MeasureError):
        measure.supply_rejection(freq, garbled)
