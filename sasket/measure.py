# ----------------------------------------------------------------------------
# measure.py    Transfer, trim and loop-gain figures
# ----------------------------------------------------------------------------

import math

import numpy as np

KELVIN = 273.15
SLOPE_IDEAL = 2.0e-3          # V/K at VOUT
TEMP_TRIM = 25.0              # C


class MeasureError(ValueError):
    """A figure cannot be taken from the data given."""


def finite_pairs(x, y, least=3):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"mismatched data: {x.shape} against {y.shape}")
    if len(x) < least:
        raise MeasureError(f"{len(x)} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("data holds a NaN or an infinity")
    if len(np.unique(x)) != len(x):
        raise MeasureError("repeated sweep points")
    return x, y


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

def fit_line(temps_c, vout_v):
    """Least-squares line through VOUT(T): slope (V/K), offset (V at 0 C), worst residual (V)."""
    temps, vout = finite_pairs(temps_c, vout_v)
    slope, offset = np.polyfit(temps, vout, 1)
    residual = vout - (slope * temps + offset)
    return float(slope), float(offset), float(np.max(np.abs(residual)))


def quadratic_residual(temps_c, values):
    """Worst residual after the least-squares quadratic in temperature."""
    temps, values = finite_pairs(temps_c, values, least=4)
    residual = values - np.polyval(np.polyfit(temps, values, 2), temps)
    return float(np.max(np.abs(residual)))


def hot_end_deviation(temps_c, values, low_c=40.0, high_c=100.0, end_c=125.0):
    """The value at end_c less the line through the values at low_c and high_c."""
    low, high, end = (value_at(temps_c, values, temp) for temp in (low_c, high_c, end_c))
    return end - (low + (high - low) * (end_c - low_c) / (high_c - low_c))


def value_at(temps_c, vout_v, temp_c):
    """VOUT at one temperature, linear between sweep points, never extrapolated."""
    temps, vout = finite_pairs(temps_c, vout_v, least=2)
    order = np.argsort(temps)
    temps, vout = temps[order], vout[order]
    if not temps[0] <= temp_c <= temps[-1]:
        raise MeasureError(f"{temp_c} C lies outside the sweep {temps[0]} to {temps[-1]} C")
    return float(np.interp(temp_c, temps, vout))


def transfer_figures(temps_c, vout_v):
    """deviation_mv, slope_mv_per_k and vout_25c_mv of a temperature sweep."""
    slope, _, deviation = fit_line(temps_c, vout_v)
    return {
        "deviation_mv": deviation * 1e3,
        "slope_mv_per_k": slope * 1e3,
        "vout_25c_mv": value_at(temps_c, vout_v, TEMP_TRIM) * 1e3,
    }


def ideal_vout(temp_c):
    return SLOPE_IDEAL * (np.asarray(temp_c, dtype=float) + KELVIN)


TRIM_REACH = 0.04             # the trim's reach about 2.0 mV/K x T at code 32


def check_alive(temps_c, vout_v, reach=TRIM_REACH):
    """Stop unless VOUT lies within the trim's reach of 2.0 mV/K x T at every point."""
    temps = np.asarray(temps_c, dtype=float)
    vout = np.asarray(vout_v, dtype=float)
    if temps.ndim != 1 or temps.shape != vout.shape or len(temps) == 0:
        raise MeasureError(f"mismatched data: {temps.shape} against {vout.shape}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(vout))):
        raise MeasureError("data holds a NaN or an infinity")
    ideal = ideal_vout(temps)
    worst = np.argmax(np.abs(vout / ideal - 1.0))
    if abs(vout[worst] / ideal[worst] - 1.0) > reach:
        raise MeasureError(
            f"VOUT {vout[worst] * 1e3:.1f} mV at {temps[worst]:g} C is outside the trim's "
            f"reach of {ideal[worst] * 1e3:.1f} mV; the circuit is dead or mis-biased")


# ----------------------------------------------------------------------------
# Temperature error and trim
# ----------------------------------------------------------------------------

def temperature_error(temps_c, vout_v):
    """Worst reading error in C, with the reading taken as VOUT / 2.0 mV/K - 273.15."""
    temps, vout = finite_pairs(temps_c, vout_v, least=1)
    error = (vout - ideal_vout(temps)) / SLOPE_IDEAL
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst])


def choose_code(vout_at_code, target_v, codes=64, guess=None, known=None):
    """Trim code whose VOUT at the trim temperature lies nearest the target.

    vout_at_code(code) simulates one code.  VOUT rises with the code, so a
    binary search finds the bracket, and the nearer neighbour is taken.  With
    a guess, the bracket is sought from guess and guess + 1 outwards a code
    at a time instead, which takes two simulations when the guess is right.
    known holds VOUT of codes already simulated.  Returns (code, {code: vout})
    with every code that was simulated or known.
    """
    seen = dict(known or {})

    def probe(code):
        if code not in seen:
            value = float(vout_at_code(code))
            if not math.isfinite(value):
                raise MeasureError(f"code {code} gave no VOUT")
            seen[code] = value
        return seen[code]

    def rising(low, high):
        if probe(high) <= probe(low):
            raise MeasureError(f"VOUT does not rise with the code: {seen[low]} V at {low}, "
                               f"{seen[high]} V at {high}")

    if guess is None:
        low, high = 0, codes - 1
        rising(low, high)
        while high - low > 1:
            middle = (low + high) // 2
            if probe(middle) < target_v:
                low = middle
            else:
                high = middle
    else:
        low = min(max(int(guess), 0), codes - 2)
        high = low + 1
        rising(low, high)
        while low > 0 and probe(low) >= target_v:
            low, high = low - 1, low
            rising(low, high)
        while high < codes - 1 and probe(high) < target_v:
            low, high = high, high + 1
            rising(low, high)
    code = low if abs(probe(low) - target_v) <= abs(probe(high) - target_v) else high
    return code, seen


def predicted_code(fb_v, vout_v, taps_v, target_v):
    """The code below the target from one operating point, as a guess for choose_code.

    The buffer holds FB, a gate, at its input, so VOUT at code c is close to
    FB * VOUT / V(tap c) with the string's ratios of the point solved.
    Returns the highest code predicted below the target, 0 if none is.
    """
    taps = np.asarray(taps_v, dtype=float)
    values = (fb_v, vout_v)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"FB {fb_v} V and VOUT {vout_v} V must be positive")
    if taps.ndim != 1 or len(taps) < 2 or not np.all(np.isfinite(taps)) or np.any(taps <= 0):
        raise MeasureError("the tap voltages must be positive, one a code")
    predicted = fb_v * vout_v / taps
    if np.any(np.diff(predicted) <= 0):
        raise MeasureError("the taps do not predict a VOUT that rises with the code")
    below = np.flatnonzero(predicted < target_v)
    return int(below[-1]) if len(below) else 0


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def loop_gain(v_forward, v_return, i_probe):
    """Loop gain from a double injection at one break point.

    The voltage probe lies with its plus node on the forward side (the input
    of the forward path) and its minus node on the return side, and a current
    of 1 A is injected into the return node.  v_forward and v_return are the
    node voltages of the voltage run, i_probe the probe's current (ngspice
    sign, plus to minus through the source) of the current run.
    """
    v_forward = np.asarray(v_forward, dtype=complex)
    v_return = np.asarray(v_return, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if not (v_forward.shape == v_return.shape == i_probe.shape) or v_forward.size < 2:
        raise MeasureError("loop-gain vectors are empty or of unequal length")
    if np.any(v_forward == 0) or np.any(i_probe == 0):
        raise MeasureError("the probe saw no signal: the loop is open at the break")
    voltage_ratio = -v_return / v_forward
    current_ratio = -(i_probe + 1.0) / i_probe
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def loop_margins(freq_hz, gain):
    """Worst phase margin over every unity crossing, lowest crossing and worst gain margin.

    gain is the loop gain T with 1 + T in the closed-loop denominator, so it
    is positive at low frequency in a negative loop.
    """
    freq = np.asarray(freq_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 3:
        raise MeasureError("loop-gain data is empty or of unequal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(np.diff(freq) <= 0):
        raise MeasureError("loop-gain data is not finite and rising in frequency")
    if gain[0].real <= 0 or abs(gain[0]) <= 1:
        raise MeasureError(f"loop gain at {freq[0]:g} Hz is {gain[0]:.3g}: no negative loop")

    magnitude = np.log10(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))

    crossings = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = np.log10(freq[index]) + share * (np.log10(freq[index + 1]) - np.log10(freq[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margin = math.degrees(angle) + 180.0
        margin = (margin + 180.0) % 360.0 - 180.0
        crossings.append((10 ** log_f, margin))
    if not crossings:
        raise MeasureError("the loop gain never crosses unity in the swept range")

    gain_margin = math.inf
    turns = (phase + np.pi) / (2 * np.pi)
    for index in np.nonzero(np.floor(turns[:-1]) != np.floor(turns[1:]))[0]:
        edge = np.floor(max(turns[index], turns[index + 1]))
        share = (edge - turns[index]) / (turns[index + 1] - turns[index])
        level = magnitude[index] + share * (magnitude[index + 1] - magnitude[index])
        gain_margin = min(gain_margin, -20.0 * level)

    return {
        "ugf_mhz": min(f for f, _ in crossings) / 1e6,
        "phase_margin_deg": min(m for _, m in crossings),
        "gain_margin_db": gain_margin,
        "crossings": len(crossings),
    }


# ----------------------------------------------------------------------------
# Transient and supply figures
# ----------------------------------------------------------------------------

SAMPLE_SHARE = 4.0 / 14.0     # charge share of the sampling capacitor


def _record(time_s, value, least=3):
    time, value = finite_pairs(time_s, value, least=least)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    return time, value


def _at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, value))


def _window(time, value, start, stop):
    """Samples inside [start, stop] with both edges interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([_at(time, value, start)], value[inside], [_at(time, value, stop)]))
    return times, values


def settling_time(time_s, value, start, band, hold):
    """Time from start until value stays within band of its last sample.

    The last crossing of the band is interpolated between samples.  A record
    that never leaves the band after start saw no step, and one that is still
    outside it within hold of its end has no settled value; both stop.
    """
    time, value = _record(time_s, value)
    end = time[-1]
    if not time[0] <= start < end - hold:
        raise MeasureError(f"the record {time[0]:g} to {end:g} s leaves no {hold:g} s "
                           f"after {start:g} s")
    error = value - value[-1]
    outside = np.nonzero((time >= start) & (np.abs(error) > band))[0]
    if len(outside) == 0:
        raise MeasureError(f"the output never leaves the {band * 1e3:g} mV band after "
                           f"{start:g} s: there was no step")
    last = outside[-1]
    level = math.copysign(band, error[last])
    share = (error[last] - level) / (error[last] - error[last + 1])
    crossing = time[last] + share * (time[last + 1] - time[last])
    if crossing > end - hold:
        raise MeasureError(f"the output is outside the {band * 1e3:g} mV band "
                           f"{(end - crossing) * 1e6:.2f} us before the record ends: "
                           f"it has not settled")
    return float(crossing - start)


def kick_figures(time_s, vout_v, t_kick, settle=(2e-6, 4e-6), band=1e-3, hold=5e-6):
    """Droop, settling error and settling time after the sampling capacitor is connected.

    The error is the largest deviation from the settled value (the last
    sample) anywhere in the settle window after the kick, so a ring cannot
    pass by crossing the settled value at one instant.  The settling time
    runs from t_kick until VOUT stays within band of the settled value.  A
    kick whose droop is under half of VOUT x 4/14 did not happen, and stops
    the bench.  The overshoot is the highest VOUT after the kick above the
    settled value.
    """
    time, vout = _record(time_s, vout_v)
    before = _at(time, vout, t_kick - 50e-9)
    if time[-1] < t_kick + 2 * settle[1]:
        raise MeasureError("the record ends before VOUT can be called settled")
    settled = float(vout[-1])
    _, after = _window(time, vout, t_kick, t_kick + settle[0])
    droop = before - float(np.min(after))
    if droop < 0.5 * before * SAMPLE_SHARE:
        raise MeasureError(f"droop {droop * 1e3:.1f} mV is under half of VOUT x 4/14: "
                           f"the switch did not close or the capacitor was not discharged")
    _, window = _window(time, vout, t_kick + settle[0], t_kick + settle[1])
    error = float(np.max(np.abs(window - settled)))
    settle_time = settling_time(time, vout, t_kick, band, hold)
    overshoot = max(float(np.max(vout[time >= t_kick])) - settled, 0.0)
    return {"error_mv": error * 1e3, "droop_mv": droop * 1e3, "settle_us": settle_time * 1e6,
            "overshoot_mv": overshoot * 1e3}


def ring_figures(time_s, vout_v, t_inject, step_v, window=(2e-6, 3.5e-6), reach=100e-9):
    """VOUT peak to peak in a window after a charge is injected into it, and its first step.

    step_v is the step that the charge makes on the load alone.  An output
    that moves by less than half of it within reach of t_inject never saw
    the charge, and stops the bench.
    """
    time, vout = _record(time_s, vout_v)
    if not math.isfinite(step_v) or step_v == 0:
        raise MeasureError(f"an injected step of {step_v} V cannot be checked")
    before = _at(time, vout, t_inject - 10e-9)
    _, after = _window(time, vout, t_inject, t_inject + reach)
    step = float(np.max(np.abs(after - before)))
    if step < 0.5 * abs(step_v):
        raise MeasureError(f"VOUT moved {step * 1e3:.3f} mV after the injection, under half of "
                           f"{abs(step_v) * 1e3:.3f} mV: the charge did not reach VOUT")
    _, ring = _window(time, vout, t_inject + window[0], t_inject + window[1])
    return {"ring_mv": float(np.ptp(ring)) * 1e3, "step_mv": step * 1e3}


def relative_error(value, reference):
    """|value / reference - 1| in percent, against a reference that is finite and above zero."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        raise MeasureError(f"{value} against {reference} has no relative error")
    return abs(value / reference - 1.0) * 100.0


def line_shift(vdd_v, vout_v, temp_c):
    """VOUT movement over a supply sweep, with a live output at every point."""
    vdd, vout = finite_pairs(vdd_v, vout_v)
    for value in (np.min(vout), np.max(vout)):
        check_alive([temp_c], [value])
    return float(np.max(vout) - np.min(vout)) * 1e3


def _error_against_live(time, vout, t_read, vout_live, temp_c):
    check_alive([temp_c], [vout_live])
    return abs(_at(time, vout, t_read) - vout_live) * 1e3


def powerup_error(time_s, vdd_v, vout_v, t_read, vout_live, temp_c):
    """VOUT error at t_read against the live reference of a supply ramp from 0 V.

    The reference must be alive and the ramp must start below 0.1 V, else the
    bench stops.  A reading that stayed dead is measured against the live
    reference, so its error is the whole output and fails the row.
    """
    time, vdd = _record(time_s, vdd_v)
    _, vout = _record(time_s, vout_v)
    if vdd[0] >= 0.1:
        raise MeasureError(f"the supply ramp started at {vdd[0]:.3f} V, not below 0.1 V")
    return _error_against_live(time, vout, t_read, vout_live, temp_c)


def powerup_worst_error(time_s, vdd_v, vout_v, start, stop, vout_live, temp_c):
    """Largest |VOUT error| over [start, stop] against the live reference of a supply ramp.

    A ring that crosses the reference at one instant is still seen at its
    peaks.  The checks are those of powerup_error.
    """
    time, vdd = _record(time_s, vdd_v)
    _, vout = _record(time_s, vout_v)
    if vdd[0] >= 0.1:
        raise MeasureError(f"the supply ramp started at {vdd[0]:.3f} V, not below 0.1 V")
    check_alive([temp_c], [vout_live])
    _, window = _window(time, vout, start, stop)
    return float(np.max(np.abs(window - vout_live))) * 1e3


def held_start_error(time_s, vbp_v, vout_v, level_v, t_release, t_read, vout_live, temp_c,
                     tolerance=10e-3):
    """VOUT error at t_read against the live reference, after VBP was held at level_v.

    VBP just before t_release must lie within tolerance of the held level,
    else the hold did not act and the bench stops; the first moments, while
    the supply charges the circuit's capacitance, are not judged.  As for a
    supply ramp, a reading that stayed dead is measured against the live
    reference.
    """
    time, vbp = _record(time_s, vbp_v)
    _, vout = _record(time_s, vout_v)
    if not time[0] < t_release < t_read:
        raise MeasureError(f"release at {t_release * 1e6:.3g} us is not inside the record "
                           f"before the reading at {t_read * 1e6:.3g} us")
    held = float(np.interp(0.98 * t_release, time, vbp))
    if not math.isfinite(level_v) or abs(held - level_v) > tolerance:
        raise MeasureError(f"VBP sits at {held * 1e3:.1f} mV before the release, not at the "
                           f"held level of {level_v * 1e3:.1f} mV: the hold did not act")
    return _error_against_live(time, vout, t_read, vout_live, temp_c)


def worst_error(errors):
    """Largest of several named errors, each finite and not negative."""
    if not errors:
        raise MeasureError("no errors to pick from")
    for name, value in errors.items():
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"{name} = {value} is not an error")
    return max(errors.values())


def average_current(time_s, idd_a, start, stop, floor_a):
    """Mean supply current over [start, stop]; a dead circuit is under floor_a."""
    time, idd = _record(time_s, idd_a)
    times, values = _window(time, idd, start, stop)
    mean = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))
    if mean < floor_a:
        raise MeasureError(f"supply current {mean * 1e6:.2f} uA is under the floor of "
                           f"{floor_a * 1e6:.1f} uA: the circuit is dead")
    return mean * 1e6


# ----------------------------------------------------------------------------
# Power-down and wake-up
# ----------------------------------------------------------------------------

OFF_LEVEL = 5e-3              # V, VOUT of a macro that is off


def _check_enable(time, enable, when, high, vdd):
    level = _at(time, enable, when)
    if high and level < 0.9 * vdd:
        raise MeasureError(f"EN is {level:.3f} V at {when * 1e6:.3g} us where it should be high")
    if not high and level > 0.1 * vdd:
        raise MeasureError(f"EN is {level:.3f} V at {when * 1e6:.3g} us where it should be low")


def off_figures(time_s, en_v, vout_v, idd_a, t_fall, vdd, temp_c, settle=10e-6, hold=100e-6,
                span=1e-6):
    """VOUT in mV settle after EN falls and the supply current in nA hold after it.

    The current is the mean over the last span before the reading, drawn
    from VDD.  The record must start live with EN high and hold EN low from
    the reading of VOUT on.
    """
    time, enable = _record(time_s, en_v)
    _, vout = _record(time_s, vout_v)
    _, idd = _record(time_s, idd_a)
    _check_enable(time, enable, 0.5 * t_fall, True, vdd)
    _check_enable(time, enable, t_fall + settle, False, vdd)
    _check_enable(time, enable, t_fall + hold, False, vdd)
    check_alive([temp_c], [_at(time, vout, 0.5 * t_fall)])
    times, values = _window(time, idd, t_fall + hold - span, t_fall + hold)
    current = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / span)
    if current < -1e-9:
        raise MeasureError(f"the supply takes back {-current * 1e9:.2f} nA while off")
    return {"off_vout_mv": _at(time, vout, t_fall + settle) * 1e3,
            "off_current_na": current * 1e9}


def wake_error(time_s, en_v, vout_v, t_rise, start, stop, vout_live, vdd, temp_c):
    """Largest |VOUT error| in mV from start to stop after EN rises, against the live state.

    The record must begin in the off state (EN low, VOUT under OFF_LEVEL)
    and EN must be high through the window.
    """
    time, enable = _record(time_s, en_v)
    _, vout = _record(time_s, vout_v)
    if not time[0] < t_rise < t_rise + start:
        raise MeasureError(f"EN rises at {t_rise * 1e6:.3g} us, not inside the record before "
                           "the window")
    _check_enable(time, enable, time[0], False, vdd)
    _check_enable(time, enable, t_rise + start, True, vdd)
    if abs(vout[0]) > OFF_LEVEL:
        raise MeasureError(f"VOUT starts at {vout[0] * 1e3:.2f} mV, not from the off state")
    check_alive([temp_c], [vout_live])
    _, window = _window(time, vout, t_rise + start, t_rise + stop)
    return float(np.max(np.abs(window - vout_live))) * 1e3


# ----------------------------------------------------------------------------
# Output noise
# ----------------------------------------------------------------------------

NOISE_BAND = (10.0, 10e6)     # Hz


def _density_at(freq, density, at_hz):
    """Spectral density at one frequency, interpolated on log-log axes."""
    return float(np.exp(np.interp(np.log(at_hz), np.log(freq), np.log(density))))


def noise_figures(freq_hz, density_v, band=NOISE_BAND, spots=(10.0, 1e3)):
    """Integrated rms noise over band and the density at each spot frequency.

    The density is squared and integrated by the trapezoid rule over
    frequency; on a sweep of 20 points a decade that is within 0.2% for
    white and 1/f noise.  The sweep must cover the band.
    """
    freq, density = finite_pairs(freq_hz, density_v)
    if np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise MeasureError("the noise sweep is not rising in frequency or has a negative density")
    if freq[0] > band[0] * (1 + 1e-6) or freq[-1] < band[1] * (1 - 1e-6):
        raise MeasureError(f"the sweep runs {freq[0]:.3g} to {freq[-1]:.3g} Hz and does not "
                           f"cover {band[0]:.3g} to {band[1]:.3g} Hz")
    inside = (freq >= band[0] * (1 - 1e-6)) & (freq <= band[1] * (1 + 1e-6))
    power = density[inside] ** 2
    total = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq[inside])))
    figures = {"noise_mv": math.sqrt(total) * 1e3}
    for spot in spots:
        figures[f"density_{spot:g}hz_uv"] = _density_at(freq, np.maximum(density, 1e-30), spot) * 1e6
    return figures


def supply_rejection(freq_hz, gain, spots=(1e3, 1e6)):
    """Rejection in dB of a ripple on VDD at VOUT, at each spot frequency.

    gain is the complex VOUT for 1 V of ripple; the magnitude is read on a
    log-frequency interpolation.
    """
    freq, magnitude = finite_pairs(freq_hz, np.abs(np.asarray(gain)))
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the supply sweep is not rising in frequency")
    if np.any(magnitude <= 0):
        raise MeasureError("VOUT shows no ripple from VDD at some frequency")
    figures = {}
    for spot in spots:
        if not freq[0] <= spot <= freq[-1]:
            raise MeasureError(f"{spot:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
        level = np.interp(np.log10(spot), np.log10(freq), np.log10(magnitude))
        figures[f"psrr_{spot / 1e3:g}khz_db" if spot < 1e6 else f"psrr_{spot / 1e6:g}mhz_db"] = \
            -20.0 * float(level)
    return figures


def noise_contributors(listing, prefix="onoise_total_n."):
    """rms output noise of each device from ngspice's noise2 listing, largest first.

    The listing holds a total per device and one entry per noise source of
    that device, named as the total with a suffix.  The totals are dropped
    (the sources of one device are summed in power instead), because the
    device-level totals that the OSDI devices give do not agree with the sum
    of their own sources.
    """
    entries = {}
    for line in listing.splitlines():
        if not line.startswith(prefix):
            continue
        name, equals, value = line.rpartition("=")
        if not equals:
            raise MeasureError(f"unreadable noise entry: {line.strip()}")
        try:
            entries[name.strip()[len(prefix):]] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable noise entry: {line.strip()}") from None
    if not entries:
        raise MeasureError("the listing holds no noise source")
    totals = {name for name in entries
              if any(other != name and other.startswith(name + "_") for other in entries)}
    devices = {}
    for name, value in entries.items():
        if name in totals:
            continue
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"noise source {name} = {value}")
        device = name.rpartition(".")[0] or name
        devices[device] = devices.get(device, 0.0) + value ** 2
    return sorted(((device, math.sqrt(power)) for device, power in devices.items()),
                  key=lambda item: -item[1])
