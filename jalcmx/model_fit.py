"""Fits of the real-number model's parameters"""
import math

import numpy as np
from scipy import optimize

from jalcmx import netlist
from jalcmx.measure import MeasureError

# the clock kick at the start of the amplify phase is left out of the fit, s
# A step from zero output shows no kick past the delay of about 1.5 ns, while a 0.5 V step slews
# for only 2 to 3 ns after it. A longer window hides all slewing from the fit, which then leaves
# the slew rate free and predicts the 1.0 V step far too slow (9 V/us and a 65% error at 40 ns
# with 4 ns on the gain-bank core).
KICK = 2e-9

# the fit is judged from this long after slewing ends, s
SLEW_MARGIN = 2e-9

# a one-pole fit whose worst error after slewing exceeds this takes two poles and a zero, V
ONE_POLE_TOLERANCE = 0.2e-3

# Each point's residual is divided by the point's distance from the step's end plus this floor,
# so that the tail, where the rows read the settling error and the model's samples, weighs as
# much as the first nanoseconds: 1 mV is 0.1% of the 1.0 V full scale, the settling row's limit. Weighed by volts
# alone, the fit matched the first 10 ns of the 0.25 and 0.5 V steps at slow with a slow complex
# pair (4.5 ns) and a slew rate of 34 V/us against some 50 V/us on the transistors' 1.0 V step,
# and the model's error at 40 ns on that step read 0.11% against the transistors' 0.003%.
WEIGHT_FLOOR = 1e-3

# largest condition number of the transfer fit's columns, each scaled to unit length; the
# staircase up and down gives about 7, one way only with noise of 1 uV about a million
TRANSFER_CONDITION = 1e4


def linear_error(t, shape):
    """Normalised linear-settling error t s after slewing ends, as jalcmx_model computes it."""
    t = np.asarray(t, dtype=float)
    if shape.get("ring_freq", 0.0) > 0:
        phase = 2 * math.pi * shape["ring_freq"] * t
        return np.exp(-t / shape["tau1"]) * (np.cos(phase) + shape["ring_sine"] * np.sin(phase))
    weight = shape.get("weight1", 1.0)
    tau2 = shape.get("tau2", shape["tau1"])
    return weight * np.exp(-t / shape["tau1"]) + (1 - weight) * np.exp(-t / tau2)


def step_response(t, start, target, params):
    """Differential output t s after the rising clock, from start towards target, as jalcmx_model computes it."""
    t = np.asarray(t, dtype=float) - params["delay"]
    error = target - start
    size = abs(error)
    sign = 1.0 if error >= 0 else -1.0
    slewing = max(size - params["linear_range"], 0.0) / params["slew_rate"]
    linear = target - sign * min(size, params["linear_range"]) * linear_error(np.maximum(t - slewing, 0.0), params)
    slewed = start + sign * params["slew_rate"] * t
    return np.where(t <= 0, start, np.where(t < slewing, slewed, linear))


def _check_record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 20 or t.shape != v.shape:
        raise MeasureError("a step fit needs at least 20 points of equal time and value")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("a step record must be finite and rising in time")
    return t, v


def fit_step(t, v, start, target):
    """Fit delay, slew rate, linear range and the linear error to one step t s after the rising clock."""
    return fit_steps([(t, v, start, target)])


def fit_steps(records):
    """Fit one set of delay, slew rate, linear range and linear error to steps of several sizes.

    Each record is (t, v, start, target), t in s after its rising clock. A single pole is tried
    first. Where its worst error past slewing exceeds ONE_POLE_TOLERANCE, two real poles with a
    zero, and then a complex pair, are fitted, and the better of them kept. Each point's residual is
    divided by its distance from the step's end plus WEIGHT_FLOOR."""
    if not records:
        raise MeasureError("a step fit needs at least one record")
    checked = []
    for t, v, start, target in records:
        t, v = _check_record(t, v)
        if not (math.isfinite(start) and math.isfinite(target)):
            raise MeasureError("a step's start and target must be finite")
        checked.append((t, v, float(start), float(target)))
    sizes = [abs(target - start) for _, _, start, target in checked]
    size = max(sizes)
    if size < 0.1:
        raise MeasureError(f"the largest step, {size:.4g} V, is too small to fit slewing")
    span = min(t[-1] - t[0] for t, *_ in checked)

    def unpack(x, kind):
        params = {"delay": x[0], "slew_rate": x[1] * 1e9, "linear_range": x[2], "tau1": x[3] * 1e-9}
        if kind == "two":
            params.update(tau2=x[4] * 1e-9, weight1=x[5])
        elif kind == "ring":
            params.update(ring_freq=x[4] * 1e9, ring_sine=x[5])
        params["delay"] *= 1e-9
        return params

    fitted = [t >= t[0] + KICK for t, *_ in checked]
    weights = [np.abs(v[keep] - target) + WEIGHT_FLOOR for (t, v, start, target), keep in zip(checked, fitted)]

    def residual(x, kind):
        params = unpack(x, kind)
        return np.concatenate([(step_response(t[keep], start, target, params) - v[keep]) / weight
                               for (t, v, start, target), keep, weight in zip(checked, fitted, weights)])

    # begin from the slope between 20% and 80% of the largest step, which the clock kick at the start does not reach
    t, v, start, target = checked[int(np.argmax(sizes))]
    progress = (v - start) / (target - start)
    middle = (progress > 0.2) & (progress < 0.8) & (t > t[0] + KICK)
    if np.count_nonzero(middle) < 3:
        raise MeasureError("too few points between 20% and 80% of the step")
    slope, intercept = np.polyfit(t[middle], v[middle], 1)
    delay = (start - intercept) / slope
    low = [-5.0, 1e-4, 1e-3, 0.05]
    high = [span * 1e9 / 4, 10.0, size, span * 1e9]

    def fit(first, kind, extra_low=(), extra_high=()):
        first = np.clip(first, np.add(low + list(extra_low), 1e-9), np.subtract(high + list(extra_high), 1e-9))
        return optimize.least_squares(residual, first, args=(kind,), x_scale="jac", max_nfev=2000, xtol=1e-12, ftol=1e-12, gtol=1e-12,
                                      bounds=(low + list(extra_low), high + list(extra_high)))

    def settling_residual(result, kind):
        params = unpack(result.x, kind)
        return max(late_residual(t, v, start, target, params) for t, v, start, target in checked)

    # try one pole, then two real poles with a zero, then a complex pair, from several starts
    # The tail alone cannot tell the linear range from the slew rate times the time constant, where
    # the gradient vanishes, so the starts lie on either side of that point.
    starts = [[delay * 1e9, abs(slope) * 1e-9, min(abs(slope) * 1e-9 * tau * factor, 0.9 * size), tau]
              for tau in (1.0, 3.0, 10.0) for factor in (0.5, 1.5)]
    one = min((fit(first, "one") for first in starts), key=lambda result: result.cost)
    if not one.success:
        raise MeasureError("the one-pole step fit did not converge")
    candidates = [("one", one)]
    worst_one = settling_residual(one, "one")
    if worst_one > ONE_POLE_TOLERANCE:
        x = list(one.x)
        for ratio, weight in ((1 / 3, 1.1), (3.0, 0.9), (1 / 3, 0.9)):
            candidates.append(("two", fit(x + [x[3] * ratio, weight], "two", [0.02, -5.0], [span * 1e9, 5.0])))
        for frequency in (0.01, 0.02, 0.04, 0.08):
            for sine in (0.0, 1.0):
                first = x[:3] + [max(x[3], 2.0), frequency, sine]
                candidates.append(("ring", fit(first, "ring", [1e-4, -20.0], [5.0, 20.0])))
    scored = [(settling_residual(result, kind), kind, result) for kind, result in candidates if result.success]
    worst, kind, best = min(scored, key=lambda item: item[0])
    params = unpack(best.x, kind)
    params.setdefault("tau2", params["tau1"])
    params.setdefault("weight1", 1.0)
    params.setdefault("ring_freq", 0.0)
    params.setdefault("ring_sine", 0.0)
    params["poles"] = kind
    params["settling_residual_v"] = worst
    params["one_pole_residual_v"] = worst_one
    return params


def late_residual(t, v, start, target, params):
    """Worst |model - record| of a step from SLEW_MARGIN after the model's slewing ends, V."""
    t, v = _check_record(t, v)
    slewing = max(abs(target - start) - params["linear_range"], 0.0) / params["slew_rate"]
    late = t >= t[0] + params["delay"] + slewing + SLEW_MARGIN
    if not np.any(late):
        raise MeasureError("the step record ends before the model's slewing does")
    return float(np.max(np.abs(step_response(t[late], start, target, params) - v[late])))


def fit_transfer(ideal, output, drawn_gain, previous=None):
    """Offset, loop gain, the output's second- and third-order terms and its memory from a static transfer.

    ideal is the drawn gain's output (1 + Cs/Cf times the input) and output the stage's at the end
    of each amplify phase. previous, where given, is the stage's output at the end of the amplify
    phase before each, and the fit is

        output = c(ideal) + memory (previous - ideal) + memory3 (previous^3 - ideal^3)

    with a cubic c, the output of a held input, so that the share of the last output that the
    stage keeps, which grows towards the ends of the range, is not read as nonlinearity. The
    levels must then be reached from either side. c = c0 + c1 ideal + c2 ideal^2 + c3 ideal^3 is
    rewritten about the linear output c1 ideal, so that c = offset + linear + k2 linear^2 + k3 linear^3."""
    ideal = np.asarray(ideal, dtype=float)
    output = np.asarray(output, dtype=float)
    if ideal.size < 6 or ideal.shape != output.shape:
        raise MeasureError("a transfer fit needs at least six levels of equal size")
    if not (np.all(np.isfinite(ideal)) and np.all(np.isfinite(output))):
        raise MeasureError("a transfer record must be finite")
    if np.ptp(ideal) < 0.5:
        raise MeasureError(f"the levels span {np.ptp(ideal):.3g} V, under 0.5 V")
    columns = [ideal**3, ideal**2, ideal, np.ones_like(ideal)]
    if previous is not None:
        previous = np.asarray(previous, dtype=float)
        if previous.shape != ideal.shape or not np.all(np.isfinite(previous)):
            raise MeasureError("the previous outputs must be finite and one for each level")
        if ideal.size < 8:
            raise MeasureError("a transfer fit with memory needs at least eight levels")
        columns += [previous - ideal, previous**3 - ideal**3]
    design = np.column_stack(columns)
    if np.linalg.cond(design / np.linalg.norm(design, axis=0)) > TRANSFER_CONDITION:
        raise MeasureError("the levels do not separate the memory of the phase before from the transfer")
    solution, *_ = np.linalg.lstsq(design, output, rcond=None)
    c3, c2, c1, c0 = solution[:4]
    memory, memory3 = (float(solution[4]), float(solution[5])) if previous is not None else (0.0, 0.0)
    if not 0.5 < c1 < 1.0:
        raise MeasureError(f"linear gain {c1:.5g} of the drawn gain {drawn_gain:.4g} cannot come from a finite loop gain")
    return {
        "offset": float(c0),
        "loop_gain": float(1.0 / (1.0 / c1 - 1.0)),
        "k2": float(c2 / c1**2),
        "k3": float(c3 / c1**3),
        "memory": memory,
        "memory3": memory3,
        "gain": float(c1 * drawn_gain),
        "worst_residual_v": float(np.max(np.abs(output - design @ solution))),
    }


def transfer_output(transfer, ideal, previous):
    """Output that the fitted static transfer gives for the drawn gain's output ideal after the output previous."""
    ideal = np.asarray(ideal, dtype=float)
    previous = np.asarray(previous, dtype=float)
    linear = ideal / (1.0 + 1.0 / transfer["loop_gain"])
    return (transfer["offset"] + linear + transfer["k2"] * linear**2 + transfer["k3"] * linear**3
            + transfer["memory"] * (previous - ideal) + transfer["memory3"] * (previous**3 - ideal**3))


def fit_tracking(level, slope, lag, spacing, radii):
    """Delay of the sampled input behind a moving input at each of radii distances from the common mode.

    level is the differential input at the rising clock, slope its rate in V/s and lag the
    differential input that the sampled charge falls short of. Each side sits u = level / 2 from
    the common mode and moves at slope / 2, and its sampling network lags it by the slope times a
    delay that depends on u. A differential input puts the sides at +u and -u, so a record reads
    their mean, taken here as the delay at |u|. The delays are read at u = 0, spacing, 2 spacing
    ... (radii of them), each the mean of its ramps, which must rise and fall. A delay counts from
    the start of the clock's rising edge, so the phase generator's own delay to the sampling edge
    shortens it and can make it negative."""
    level, slope, lag = (np.asarray(values, dtype=float) for values in (level, slope, lag))
    if level.size < 2 * radii or level.shape != slope.shape or level.shape != lag.shape:
        raise MeasureError(f"a tracking fit needs at least {2 * radii} ramps of equal size")
    if not all(np.all(np.isfinite(values)) for values in (level, slope, lag)) or np.any(slope == 0):
        raise MeasureError("a tracking record must be finite and every ramp must move")
    index = np.abs(level) / 2 / spacing
    if np.any(np.abs(index - np.round(index)) > 1e-6):
        raise MeasureError(f"the ramps' levels are not on the {spacing:g} V spacing of the delays")
    index = np.round(index).astype(int)
    delay = lag / slope
    delays, worst = [], 0.0
    for radius in range(radii):
        at = index == radius
        if not (np.any(slope[at] > 0) and np.any(slope[at] < 0)):
            raise MeasureError(f"the ramps at {radius * spacing:g} V from the common mode need slopes of both signs")
        delays.append(float(np.mean(delay[at])))
        worst = max(worst, float(np.max(np.abs(delay[at] - delays[-1]))))
    return {"delays": delays, "worst_residual_s": worst}


def fit_hold(ended, ideal_input, held):
    """Output in the sample phase as held = gain ended + feed ideal_input + offset.

    ended is the differential output at the end of the amplify phase before, and ideal_input the
    drawn gain times the input being sampled."""
    columns = [np.asarray(values, dtype=float) for values in (ended, ideal_input, held)]
    if columns[0].size < 4 or any(column.shape != columns[0].shape for column in columns):
        raise MeasureError("a hold fit needs at least four phases of equal size")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasureError("a hold record must be finite")
    design = np.column_stack([columns[0], columns[1], np.ones_like(columns[0])])
    if np.linalg.matrix_rank(design) < 3:
        raise MeasureError("the hold record does not separate the held output from the input")
    (gain, feed, offset), *_ = np.linalg.lstsq(design, columns[2], rcond=None)
    return {"hold_gain": float(gain), "hold_feed": float(feed), "hold_offset": float(offset),
            "worst_residual_v": float(np.max(np.abs(design @ [gain, feed, offset] - columns[2])))}


def fit_cm_recursion(per_cycle, half_period, leakage):
    """Bank transfer ratio and injection offset from the common-mode error at the end of consecutive amplify phases.

    Each cycle has two bank transfers, e -> E + (e - E) / (1 + Cr/Cc), each followed by half a
    period of drift at the leakage rate (V/s), so e[n+1] = a e[n] + b with a = alpha^2 and
    b = (1 - alpha^2) E + (1 + alpha) leakage half_period, alpha = 1 / (1 + Cr/Cc)."""
    error = np.asarray(per_cycle, dtype=float)
    if error.size < 4 or not np.all(np.isfinite(error)):
        raise MeasureError("the common-mode recursion needs at least four finite cycles")
    if np.ptp(error) < 1e-3:
        raise MeasureError(f"the common mode moves only {np.ptp(error) * 1e3:.3g} mV, too little to fit")
    a, b = np.polyfit(error[:-1], error[1:], 1)
    if not 0 < a < 1:
        raise MeasureError(f"common-mode ratio per cycle {a:.4g} is not a decay")
    alpha = math.sqrt(a)
    injection = (b - (1 + alpha) * leakage * half_period) / (1 - a)
    return {"cr_over_cc": 1 / alpha - 1, "injection": injection, "ratio_per_cycle": a,
            "steady": injection + leakage * half_period / (1 - alpha)}


def fit_leakage(t, common):
    """Drift of a held common mode (V/s): the slope of a + b t + c exp(-t / tau), which leaves out the last transfer's tail."""
    t = np.asarray(t, dtype=float)
    common = np.asarray(common, dtype=float)
    if t.size < 20 or t.shape != common.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(common))):
        raise MeasureError("a leakage fit needs at least 20 finite points")
    microseconds = (t - t[0]) * 1e6
    span = microseconds[-1]
    if span <= 0:
        raise MeasureError("the leakage record has no length")

    def residual(x):
        return x[0] + x[1] * microseconds + x[2] * np.exp(-microseconds / (x[3] * span)) - common

    guess = [common[-1], (common[-1] - common[0]) / span, common[0] - common[-1], 0.3]
    fit = optimize.least_squares(residual, guess, x_scale="jac",
                                 bounds=([-np.inf, -np.inf, -np.inf, 0.02], [np.inf, np.inf, np.inf, 2.0]))
    if not fit.success:
        raise MeasureError("the leakage fit did not converge")
    return float(fit.x[1] * 1e6)


def sfdr_db(samples, signal_bin):
    """SFDR of a coherently sampled sine, rectangular window: the fundamental over the largest other bin, DC left out."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 16 or not np.all(np.isfinite(samples)):
        raise MeasureError("a spectrum needs at least 16 finite samples")
    if not 0 < signal_bin < samples.size // 2:
        raise MeasureError(f"bin {signal_bin} is outside the spectrum of {samples.size} samples")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    peak = int(np.argmax(spectrum[1:])) + 1
    if peak != signal_bin:
        raise MeasureError(f"the largest bin is {peak}, not the signal's {signal_bin}")
    others = np.delete(spectrum[1:], signal_bin - 1)
    spur = others.max()
    if spur <= 0:
        raise MeasureError("no spur above zero")
    return float(20 * math.log10(spectrum[signal_bin] / spur))


def _subcircuit_ports(netlist_text):
    """Port lists of every subcircuit in a netlist, continuation lines folded in."""
    ports = {}
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def _flat_instances(netlist_text, cell, model, ports, nets=None, depth=0):
    """Nodes and parameters of every instance of a model in a cell and the subcircuits below it, named in the cell's nets."""
    if depth > 20:
        raise MeasureError(f"subcircuits nest too deep below {cell}")
    body = netlist.subcircuit_lines(netlist_text, cell)
    found = [([nets.get(node, node) for node in nodes] if nets else nodes, parameters)
             for nodes, parameters in netlist.instances(body, model)]
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() != "x" or words[-1] == model or words[-1] not in ports:
            continue
        child = words[-1]
        connected = words[1:-1]
        if len(connected) != len(ports[child]):
            raise MeasureError(f"{words[0]} in {cell} connects {len(connected)} nets to the {len(ports[child])} ports of {child}")
        mapping = {port: (nets.get(net, net) if nets else net) for port, net in zip(ports[child], connected)}
        found += _flat_instances(netlist_text, child, model, ports, mapping, depth + 1)
    return found


def read_group_areas(netlist_text, cell="jalcmx_core"):
    """Drawn area of each gain-bank group, both sides: cap_cmim between TP and BkP and between TN and BkN, k = 1 to 4.

    The capacitors are looked for in the cell and in every subcircuit below it, so the schematic
    core, which holds them in jalcmx_caps, and the flat extracted core give the same areas."""
    pairs = {}
    for group in range(1, 5):
        pairs[frozenset(("TP", f"B{group}P"))] = group
        pairs[frozenset(("TN", f"B{group}N"))] = group
    areas = dict.fromkeys(range(1, 5), 0.0)
    ports = _subcircuit_ports(netlist_text)
    for nodes, parameters in _flat_instances(netlist_text, cell, "cap_cmim", ports):
        group = pairs.get(frozenset(nodes))
        if group:
            if "w" not in parameters or "l" not in parameters:
                raise MeasureError(f"a cap_cmim between {' and '.join(nodes)} lacks w or l")
            areas[group] += parameters["w"] * parameters["l"]
    missing = [group for group, area in areas.items() if area <= 0]
    if missing:
        raise MeasureError(f"no capacitors of group {', '.join(map(str, missing))} found in {cell}")
    return areas


def drawn_gain(areas, code=1):
    """Ideal gain of the flip-around stage at a code: sampling over flipped area.

    Every group samples and one flips (group 4 at code 1, group 3 at code 2, group 1 at code 3),
    and at code 0 group 4 alone samples and flips while the others stay shorted."""
    flipped = {0: 4, 1: 4, 2: 3, 3: 1}[code]
    sampled = areas[4] if code == 0 else sum(areas.values())
    return sampled / areas[flipped]
