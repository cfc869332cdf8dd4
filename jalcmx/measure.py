"""jalcmx waveform measurements"""
import math
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# a common mode or bias that moves less than this a clock cycle counts as settled
SETTLED_DRIFT_V = 0.2e-3

# waveforms are read this long before a clock edge, so the edge itself is never sampled
EDGE_GUARD = 1e-9


class MeasureError(Exception):
    """A waveform or spectrum that cannot give a figure."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data under the header")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")

    # join the real and imaginary columns of a complex vector, which share one name
    columns = {}
    index = 0
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return {name: columns[name.lower()] for name in names}


def crossings(time, wave, level, edge):
    """Times at which wave crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = wave > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(time, clock):
    """Rising and falling crossings of a clock at half its peak."""
    level = 0.5 * clock.max()
    return crossings(time, clock, level, "rise"), crossings(time, clock, level, "fall")


def enable_edge(time, clock, enable):
    """Half-supply level of the clock and the one rising edge of EN."""
    level = 0.5 * clock.max()
    edges = crossings(time, enable, level, "rise")
    if edges.size != 1:
        raise MeasureError(f"{edges.size} enable edges, expected one")
    return level, edges[0]


def sample(time, wave, times):
    """Values of wave at the given times, which must lie inside the record."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise MeasureError("a sampling time lies outside the record")
    return np.interp(times, time, wave)


def gain_error_pct(output, sampled_input, gain=2.0, full_scale=1.0):
    """Largest |output - gain * input| as a share of full scale, in percent."""
    output = np.asarray(output, dtype=float)
    sampled_input = np.asarray(sampled_input, dtype=float)
    if output.size == 0 or output.shape != sampled_input.shape:
        raise MeasureError("gain error needs equal, non-empty sets of samples")
    return float(np.max(np.abs(output - gain * sampled_input)) / full_scale * 100.0)


def worst_offset(values, reference):
    """The deviation from reference of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no samples")
    deviation = values - reference
    return float(deviation[np.argmax(np.abs(deviation))])


def drift_per_cycle(per_cycle):
    """Largest change between consecutive per-cycle samples."""
    per_cycle = np.asarray(per_cycle, dtype=float)
    if per_cycle.size < 2:
        raise MeasureError("drift needs at least two cycles")
    return float(np.max(np.abs(np.diff(per_cycle))))


def settling_error_pct(time, wave, start, delay, final_time, least_step):
    """|v(start + delay) - v_final| as a share of |v_final|, in percent.

    The step from v(start) to v_final must be at least least_step, so a stage that never moved
    gives no figure."""
    initial, value, final = sample(time, wave, [start, start + delay, final_time])
    if abs(final - initial) < least_step:
        raise MeasureError(f"step of {final - initial:.4g} V is under {least_step} V")
    if final == 0:
        raise MeasureError("final value is zero")
    return float(abs(value - final) / abs(final) * 100.0)


def worst_error_pct(time, wave, start, delay, final_time):
    """Largest |v - v_final| from start + delay to final_time, as a share of |v_final|, in percent."""
    final = sample(time, wave, [final_time])[0]
    if final == 0:
        raise MeasureError("final value is zero")
    inside = (time >= start + delay) & (time <= final_time)
    values = np.concatenate([sample(time, wave, [start + delay]), wave[inside]])
    return float(np.max(np.abs(values - final)) / abs(final) * 100.0)


def settling_time(time, wave, start, final_time, band_pct):
    """Time after start at which |v - v_final| last leaves the band of band_pct of |v_final|.

    The crossing is interpolated between samples. A wave that is inside the band at start gives zero."""
    final = sample(time, wave, [final_time])[0]
    if final == 0:
        raise MeasureError("final value is zero")
    inside = (time > start) & (time < final_time)
    times = np.concatenate([[start], time[inside], [final_time]])
    values = np.concatenate([sample(time, wave, [start]), wave[inside], [final]])
    excess = np.abs(values - final) - abs(final) * band_pct / 100.0
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]

    # interpolate the last exit from the band
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def loop_gain(load_voltage, probe_current):
    """Return ratio T at a loop break, by Middlebrook's double injection.

    The break is a zero-volt source with its + node on the driving side and its - node on the
    loading side. load_voltage is v(-) with that source at AC 1 (the voltage run), and
    probe_current is its current, from + to - through the source, with an AC 1 current injected
    into the - node instead (the current run). T is positive at low frequency for negative
    feedback. For a differential loop, pass half the difference of the two sides' values under
    antisymmetric injection, and for a common-mode loop their mean under symmetric injection."""
    v = np.asarray(load_voltage, dtype=complex)
    i = np.asarray(probe_current, dtype=complex)
    # Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -(1 + v) / v and Ti = -i / (1 + i)
    denominator = v - i - 1.0
    if np.any(denominator == 0):
        raise MeasureError("double injection gives a zero denominator")
    return (i - v) / denominator


def unity_crossing(frequency, gain):
    """Index and interpolation fraction, on a log scale, of the first fall of |gain| through 1."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if gain.size < 2:
        raise MeasureError("too few frequency points")
    if gain[0].real <= 0 or abs(np.angle(gain[0], deg=True)) > 45:
        raise MeasureError(f"feedback is not negative at {frequency[0]:.3g} Hz (T = {gain[0]:.4g})")
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise MeasureError("|T| never falls through 1")
    index = below[0]
    return index, math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])


def phase_margin_deg(frequency, gain):
    """Phase margin of return ratio gain at its first unity crossing, in degrees."""
    index, fraction = unity_crossing(frequency, gain)
    phase = np.unwrap(np.angle(np.asarray(gain, dtype=complex)))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180.0 + math.degrees(crossing_phase))


def crossover_hz(frequency, gain):
    """Frequency of the first unity crossing of return ratio gain, interpolated on log scales."""
    index, fraction = unity_crossing(frequency, gain)
    frequency = np.asarray(frequency, dtype=float)
    return float(frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction)


def integrated_rms(frequency, density):
    """RMS of a noise density (V/sqrt(Hz)) over its frequency grid, trapezoidal."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise needs a rising frequency grid")
    return float(math.sqrt(np.trapezoid(density**2, frequency)))


def input_noise_uvrms(output_rms, gain, sampling_capacitance, temperature_c):
    """Input-referred differential noise: output noise over the gain plus sampled kT/C.

    Each side samples kT/C on its own capacitance, and the two sides add in the differential
    input, so the sampled part is sqrt(2 kT / C)."""
    if gain <= 0 or sampling_capacitance <= 0:
        raise MeasureError("gain and capacitance must be positive")
    kelvin = temperature_c + 273.15
    sampled = math.sqrt(2 * BOLTZMANN * kelvin / sampling_capacitance)
    return math.hypot(output_rms / gain, sampled) * 1e6


def print_figures(bench, compute):
    """Print the figures that compute() returns as 'name = value' lines, and give the exit code.

    A MeasureError is printed with the bench's name and gives exit code 1, so the run has no value."""
    try:
        result = compute()
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
