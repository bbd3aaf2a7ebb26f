"""Measurements taken from simulation results. Each raises MeasurementError rather than guess."""

import cmath
import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _array(values, name, minimum=1):
    try:
        data = np.asarray(values, dtype=complex if np.iscomplexobj(values) else float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numbers ({error})") from None
    if data.ndim != 1 or data.size < minimum:
        raise MeasurementError(f"{name}: need at least {minimum} values, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{name}: holds a value that is not finite")
    return data


def gm_chord(current_high, current_low, step):
    """Gm from the output current at two differential inputs `step` volts apart."""
    high = _array(np.atleast_1d(current_high), "current_high")
    low = _array(np.atleast_1d(current_low), "current_low")
    if high.shape != low.shape:
        raise MeasurementError("current sweeps differ in length")
    if not 0 < step <= 1e-3:
        raise MeasurementError(f"chord of {step} V is outside 0 to 1 mV")
    return (high - low) / step


def max_min_ratio(gm):
    """Largest over smallest Gm of a sweep. Gm must be positive everywhere."""
    data = _array(gm, "gm", minimum=2)
    if np.any(data <= 0):
        raise MeasurementError("gm is zero or negative somewhere in the sweep")
    return float(data.max() / data.min())


def worst(figures, pick):
    """The name and value of the largest (pick='max') or smallest (pick='min') figure."""
    if pick not in ("max", "min"):
        raise MeasurementError(f"pick must be max or min, not {pick}")
    if not figures:
        raise MeasurementError("no figures to choose from")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"figure {name} is missing or not finite")
    chooser = max if pick == "max" else min
    name = chooser(figures, key=figures.get)
    return name, figures[name]


def offset_mv(current, gm):
    """Input-referred offset: the differential input that would null the output current."""
    if gm is None or not math.isfinite(gm) or gm <= 0:
        raise MeasurementError(f"gm of {gm} S gives no offset")
    if current is None or not math.isfinite(current):
        raise MeasurementError("output current is missing")
    return -1e3 * current / gm


def loop_gain(v_driver, v_load, i_probe):
    """Return ratio from a double injection at one break point.

    Run one injects a series voltage and gives v_driver and v_load (the break's two sides).
    Run two injects a unit current at the driver side and gives i_probe, the current of the
    series source from its load-side terminal to its driver-side terminal.
    """
    v_driver = _array(v_driver, "v_driver")
    v_load = _array(v_load, "v_load")
    i_probe = _array(i_probe, "i_probe")
    if not (v_driver.shape == v_load.shape == i_probe.shape):
        raise MeasurementError("injection runs differ in length")
    if np.any(v_load == 0) or np.any(i_probe == 0):
        raise MeasurementError("an injection run returned zero")
    voltage_ratio = -v_driver / v_load
    current_ratio = (1 + i_probe) / (-i_probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def _response(frequency, gain):
    frequency = _array(frequency, "frequency", minimum=2)
    gain = _array(gain, "gain", minimum=2)
    if frequency.shape != gain.shape:
        raise MeasurementError("frequency and gain differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not rise")
    return frequency, gain


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first fall of |gain| through 1, and that frequency."""
    frequency, gain = _response(frequency, gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below 1 at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 2:
        raise MeasurementError("loop gain is not positive at the lowest frequency (sign of the loop)")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls to 1")
    index = below[0]
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    share = log_m[0] / (log_m[0] - log_m[1])
    crossing = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + math.degrees(phase_at), float(crossing)


def _record(time, value):
    """A transient record's time and value as arrays of one length, with time never running back."""
    time = _array(time, "time", minimum=4)
    value = _array(value, "value", minimum=4)
    if time.shape != value.shape:
        raise MeasurementError("time and value differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, value


def f3db_from_step(time, value, step_time):
    """-3 dB frequency of a first-order response from the 10 % to 90 % time of its step."""
    time, value = _record(time, value)
    before = value[time <= step_time]
    after = time > step_time
    if before.size == 0 or np.count_nonzero(after) < 3:
        raise MeasurementError("the record does not hold both sides of the step")
    start = before[-1]
    tail = value[time >= time[-1] - 0.05 * (time[-1] - step_time)]
    final = float(np.mean(tail))
    swing = final - start
    if abs(swing) < 1e-6:
        raise MeasurementError("the output did not move")
    if np.ptp(tail) > 0.02 * abs(swing):
        raise MeasurementError("the output has not settled at the end of the record")
    share = (value[after] - start) / swing
    t_after = time[after]

    def crossing(level):
        above = np.nonzero(share >= level)[0]
        if above.size == 0:
            raise MeasurementError(f"the output never reaches {level:.0%} of its step")
        k = above[0]
        if k == 0:
            return t_after[0]
        return t_after[k - 1] + (level - share[k - 1]) / (share[k] - share[k - 1]) * (t_after[k] - t_after[k - 1])

    tau = (crossing(0.9) - crossing(0.1)) / math.log(9)
    return 1.0 / (2 * math.pi * tau)


def settling_time(time, value, start, band, tail):
    """Time after start from which value stays within band of its final value, the mean of the last tail seconds.

    A record still outside the band at its last point gives its whole length after start, which is only
    a lower bound.
    """
    time, value = _record(time, value)
    if not time[0] <= start < time[-1] - tail:
        raise MeasurementError("the record does not run a whole tail past the start")
    if not band > 0:
        raise MeasurementError(f"band of {band} is not positive")
    final = float(np.mean(value[time >= time[-1] - tail]))
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last == time.size - 1:
        return float(time[-1] - start), final

    # the crossing back into the band, between the last point outside and the next
    distance = np.abs(value[last:last + 2] - final)
    share = (distance[0] - band) / (distance[0] - distance[1])
    crossing = time[last] + share * (time[last + 1] - time[last])
    return float(max(crossing, start) - start), final


def harmonic_dbc(time, value, fundamental, order=3):
    """Level of a harmonic against the fundamental over whole periods at the end of a record."""
    time = _array(time, "time", minimum=16)
    value = _array(value, "value", minimum=16)
    if time.shape != value.shape:
        raise MeasurementError("time and value differ in length")
    period = 1.0 / fundamental
    periods = math.floor((time[-1] - time[0]) / period)
    if periods < 2:
        raise MeasurementError("the record holds fewer than two periods")
    use = min(periods - 1, 4)
    start = time[-1] - use * period
    grid = np.linspace(start, time[-1], 256 * use, endpoint=False)
    samples = np.interp(grid, time, value)
    phase = 2 * math.pi * fundamental * (grid - start)

    def amplitude(n):
        return abs(np.mean(samples * np.exp(-1j * n * phase))) * 2

    first = amplitude(1)
    if first <= 0:
        raise MeasurementError("no fundamental")
    return 20 * math.log10(max(amplitude(order), 1e-30) / first)


def excess_phase(frequency, gain, at):
    """Phase lag of the loop gain beyond an integrator's -90 degrees at one frequency, in degrees.

    The phase is interpolated on a log frequency axis. Positive means more lag than -90.
    """
    frequency, gain = _response(frequency, gain)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at} Hz lies outside the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError("loop gain is not positive at the lowest frequency (sign of the loop)")
    return float(-90.0 - np.interp(math.log10(at), np.log10(frequency), phase))


RESISTOR_PARTS = ("_thermal", "_1overf")


def noise_shares(entries):
    """Each noise source's share of the output noise power, largest first.

    entries maps ngspice's noise1 names to output noise densities in V/rtHz. Devices appear as
    onoise.<kind>.<instance>[.<part>], where a name that extends another by one field is a part of
    it (.id, .1overf, ...). The kit's poly resistors are subcircuits whose inner resistors appear
    as onoise_r.<instance path>.<resistor>[_thermal|_1overf]. The bench's own elements
    (onoise_<name>) are left out. Returns (source, share, flicker share) tuples, where the flicker
    share is the source's own 1/f power over its whole power.
    """
    if not entries:
        raise MeasurementError("no noise entries")
    densities = {}
    for name, value in entries.items():
        if name.startswith("onoise."):
            key = name[len("onoise."):]
        elif name.startswith("onoise_r."):
            key = "res." + name[len("onoise_r."):]
        else:
            continue
        if value is None or not math.isfinite(value) or value < 0:
            raise MeasurementError(f"noise entry {name} is {value}")
        densities[key] = value

    def is_part(key):
        if key.rsplit(".", 1)[0] in densities:
            return True
        return any(key.endswith(suffix) and key[:-len(suffix)] in densities for suffix in RESISTOR_PARTS)

    sources = [key for key in densities if not is_part(key)]
    total = sum(densities[key] ** 2 for key in sources)
    if not sources or total <= 0:
        raise MeasurementError("no noise source with a density above zero")
    shares = []
    for key in sources:
        power = densities[key] ** 2
        flicker = max(densities.get(key + ".1overf", 0.0), densities.get(key + "_1overf", 0.0)) ** 2
        shares.append((key, power / total, flicker / power if power > 0 else 0.0))
    return sorted(shares, key=lambda item: -item[1])


def noise_groups(shares):
    """Shares of noise_shares summed over the devices of one model in one subcircuit.

    An extracted block gives each finger a name of its own, so a matched pair or a mirror is
    only seen whole as the sum of its fingers. Returns (subcircuit model, share, flicker share)
    tuples, largest first.
    """
    if not shares:
        raise MeasurementError("no noise sources to group")
    groups = {}
    for source, share, flicker in shares:
        fields = source.split(".")
        if len(fields) < 3:
            raise MeasurementError(f"noise source {source} has no instance path")
        if fields[-1].startswith("msky130"):
            key = f"{'.'.join(fields[1:-2])} {fields[-1][1:]}"
        elif fields[0] == "res":
            # kit poly resistor: block path, instance, then the model's own inner instance and resistor
            if len(fields) < 5:
                raise MeasurementError(f"resistor noise source {source} has no block path")
            key = f"{'.'.join(fields[1:-3])} poly resistors"
        else:
            key = f"{'.'.join(fields[1:-1])} {fields[0]}"
        total, flickering = groups.get(key, (0.0, 0.0))
        groups[key] = (total + share, flickering + share * flicker)
    ranked = [(key, total, flickering / total if total > 0 else 0.0) for key, (total, flickering) in groups.items()]
    return sorted(ranked, key=lambda item: -item[1])


def lag_deg(reference, value):
    """Phase lag in degrees of value behind reference, two complex samples of one transfer.

    The lag of a transconductor is taken against its own low-frequency response, so a
    response whose sign differs from the reference's reads as a failure, not as 180 degrees.
    """
    try:
        reference, value = complex(reference), complex(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"lag: not complex numbers ({error})") from None
    if not all(math.isfinite(part) for part in (reference.real, reference.imag, value.real, value.imag)):
        raise MeasurementError("lag: a sample is not finite")
    if reference == 0 or value == 0:
        raise MeasurementError("lag: a sample is zero")
    lag = math.degrees(cmath.phase(reference / value))
    if not -90 < lag < 90:
        raise MeasurementError(f"lag of {lag:.1f} deg: the response has turned over or changed sign")
    return lag
