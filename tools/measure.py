"""Measurements on simulated lane waveforms: bit comparison, eye, power."""

import math
import numbers

import numpy as np


def _check_real(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _check_count(value, name, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral) or value < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _check_bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of bits")
    if array.dtype.kind not in "biu":
        raise ValueError(f"{name} must hold integers 0 and 1, got dtype {array.dtype}")
    if np.any((array != 0) & (array != 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def _check_waveform(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("t must be a 1-D array of at least two points")
    if v.shape != t.shape:
        raise ValueError(f"{name} has shape {v.shape}, t has {t.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"t or {name} holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t does not increase")
    return t, v


def sample(t, v, instants):
    """Linear interpolation of v at the given instants, all within t."""
    t, v = _check_waveform(t, v)
    points = np.asarray(instants, dtype=float)
    if not np.all(np.isfinite(points)):
        raise ValueError("an instant is not finite")
    if points.size and (points.min() < t[0] or points.max() > t[-1]):
        raise ValueError(f"instants span {points.min():.6g} to {points.max():.6g} s, outside the waveform "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    values = np.interp(points, t, v)
    return float(values) if values.ndim == 0 else values


def compare_bits(sent, received, settle, max_lag, missing=()):
    """Bit errors of `received` against `sent` delayed by the best lag.

    received[i] is compared with sent[i - lag] for i >= settle. The lag is
    picked from 0 to max_lag by the fewest errors over the bits that every
    lag can check (i >= max(settle, max_lag) and i < len(sent)), so a lag
    never wins by checking fewer bits; ties go to the smaller lag. The
    errors and the count checked are then taken over every i >= settle
    with sent[i - lag] present. Polarity is not searched. `missing` lists
    the positions of `received` that hold no decision: each is an error at
    every lag, whatever received holds there. Returns (errors, checked, lag).
    """
    sent = _check_bits(sent, "sent")
    received = _check_bits(received, "received")
    settle = _check_count(settle, "settle", 0)
    max_lag = _check_count(max_lag, "max_lag", 0)
    absent = np.zeros(len(received), dtype=bool)
    for position in missing:
        position = _check_count(position, "a missing position", 0)
        if position >= len(received):
            raise ValueError(f"missing position {position} is beyond the {len(received)} received bits")
        absent[position] = True

    first = max(settle, max_lag)
    stop = min(len(received), len(sent))
    if stop <= first:
        raise ValueError(f"no bit can be compared at every lag: settle {settle}, max_lag {max_lag}, "
                         f"{len(sent)} sent, {len(received)} received")

    window = received[first:stop]
    search = [int(np.count_nonzero((window != sent[first - lag:stop - lag]) | absent[first:stop]))
              for lag in range(max_lag + 1)]
    lag = int(np.argmin(search))

    start = max(settle, lag)
    stop = min(len(received), len(sent) + lag)
    errors = int(np.count_nonzero((received[start:stop] != sent[start - lag:stop - lag]) | absent[start:stop]))
    return errors, stop - start, lag


def align_delay(t, v, bits, ui, t0, oversample=64, max_delay=None):
    """Delay of the waveform v against the ideal NRZ of `bits` starting at t0.

    Returns the d in [0, max_delay] (max_delay defaults to 32 UI) that
    maximises the correlation of v, less its mean, with the +/-1 NRZ of
    `bits` starting at t0 + d, on a grid of ui/oversample. Every candidate
    is scored over the same time window, which must hold at least 8 UI.
    """
    t, v = _check_waveform(t, v)
    bits = _check_bits(bits, "bits")
    ui = _check_real(ui, "ui")
    t0 = _check_real(t0, "t0")
    oversample = _check_count(oversample, "oversample", 2)
    if ui <= 0:
        raise ValueError("ui must be positive")
    max_delay = 32 * ui if max_delay is None else _check_real(max_delay, "max_delay")
    if max_delay < 0:
        raise ValueError("max_delay must not be negative")

    step = ui / oversample
    shifts = int(math.floor(max_delay / step + 1e-9))
    available = int(math.floor((t[-1] - t0) / step - 0.5 + 1e-9)) + 1
    end = min(available, len(bits) * oversample)
    if end - shifts < 8 * oversample:
        raise ValueError(f"the common window is {(end - shifts) * step:.3g} s, shorter than 8 UI: "
                         "give a longer waveform or more bits, or a smaller max_delay")

    # both sequences on the same grid, offset half a step from t0 so no sample sits on a bit boundary
    grid = t0 + (np.arange(end) + 0.5) * step
    if grid[shifts] < t[0]:
        raise ValueError("the common window starts before the waveform")
    ideal = 2.0 * np.repeat(bits, oversample)[:end] - 1.0
    window = np.interp(grid[shifts:end], t, v)
    window -= window.mean()

    # score[k] pairs the window with the ideal delayed by (shifts - k) steps, so reverse it
    size = 1 << int(math.ceil(math.log2(2 * end)))
    spectrum = np.fft.rfft(ideal, size) * np.conj(np.fft.rfft(window, size))
    score = np.fft.irfft(spectrum, size)[:shifts + 1][::-1]
    return int(np.argmax(score)) * step


def _crossing(a_in, a_out):
    """Fraction of a phase step from an open point (a_in > 0) to where a reaches 0."""
    return a_in / (a_in - a_out) if a_out <= 0 else 1.0


def eye(t, v, bits, ui, t_first, phases=64, skip=0):
    """Inner eye opening of v folded on the bit grid, decision threshold 0.

    Bit k of `bits` lies in [t_first + k*ui, t_first + (k+1)*ui]. Phases are
    taken from -0.5 to 1.5 UI about the start of each bit and compared with
    that bit's value, so an eye that straddles the UI boundary is measured
    whole. Bits from `skip` onwards are used while the waveform covers their
    2 UI window. Returns height (largest min(v | 1) - max(v | 0), unit of v,
    negative if closed), best_phase (fraction of UI, 0 <= x < 1), width
    (UI, the contiguous span about the best phase with min(v | 1) > 0 >
    max(v | 0), ends interpolated linearly, at most 1 UI) and bits_used.
    best_offset is the same phase before wrapping (-0.5 to 1.5 UI), so
    t_first + (k + best_offset)*ui is the centre of the eye of bit k.
    """
    t, v = _check_waveform(t, v)
    bits = _check_bits(bits, "bits")
    ui = _check_real(ui, "ui")
    t_first = _check_real(t_first, "t_first")
    phases = _check_count(phases, "phases", 4)
    skip = _check_count(skip, "skip", 0)
    if ui <= 0:
        raise ValueError("ui must be positive")
    if phases % 2:
        raise ValueError("phases must be even")

    offsets = np.arange(-phases // 2, phases + phases // 2) / phases
    if t_first + (skip + offsets[0]) * ui < t[0]:
        raise ValueError("the first bit's window starts before the waveform: raise skip or t_first")
    last = min(len(bits), int(math.floor((t[-1] - t_first) / ui - offsets[-1] + 1e-9)) + 1)
    if last <= skip:
        raise ValueError("no bit lies inside the waveform")
    used = bits[skip:last]
    if used.min() == used.max():
        raise ValueError("the bits used hold only one value, so the eye is undefined")

    instants = t_first + (np.arange(skip, skip + used.size)[:, None] + offsets[None, :]) * ui
    values = np.interp(instants, t, v)
    ones = values[used == 1].min(axis=0)
    zeros = values[used == 0].max(axis=0)
    opening = ones - zeros

    # centre of the longest run of phases holding the maximum, for flat-topped eyes
    height = float(opening.max())
    tolerance = 1e-9 * max(float(np.ptp(v)), abs(height), 1e-30)
    at_top = opening >= height - tolerance
    run_start, run_length, best_start, best_length = 0, 0, 0, 0
    for index, flag in enumerate(at_top):
        if flag:
            if run_length == 0:
                run_start = index
            run_length += 1
            if run_length > best_length:
                best_start, best_length = run_start, run_length
        else:
            run_length = 0
    best = best_start + (best_length - 1) // 2
    best_offset = float(offsets[best_start] + (best_length - 1) / (2 * phases))

    # open span about the best phase, each end where min(v | 1) or -max(v | 0) reaches 0
    upper, lower = ones, -zeros
    width = 0.0
    if upper[best] > 0 and lower[best] > 0:
        right = best
        while right + 1 < len(offsets) and upper[right + 1] > 0 and lower[right + 1] > 0:
            right += 1
        right_end = float(right)
        if right + 1 < len(offsets):
            right_end += min(_crossing(upper[right], upper[right + 1]), _crossing(lower[right], lower[right + 1]))

        left = best
        while left > 0 and upper[left - 1] > 0 and lower[left - 1] > 0:
            left -= 1
        left_end = float(left)
        if left > 0:
            left_end -= min(_crossing(upper[left], upper[left - 1]), _crossing(lower[left], lower[left - 1]))

        width = float(min((right_end - left_end) / phases, 1.0))

    return {"height": height, "best_phase": best_offset % 1.0, "best_offset": best_offset, "width": width,
            "bits_used": int(used.size)}


def mean_power(t, i, v, t_start, t_stop):
    """Mean of v*i over [t_start, t_stop], trapezoid rule on the given steps.

    Either i or v may be a constant (a supply voltage). The product is
    interpolated linearly at the window ends. Note that
    ngspice reports a supply's branch current as negative while it delivers
    power, so pass the negated current to get a positive consumption.
    """
    t = np.asarray(t, dtype=float)
    if np.ndim(i) == 0:
        i = np.full(t.shape, _check_real(i, "i"))
    if np.ndim(v) == 0:
        v = np.full(t.shape, _check_real(v, "v"))
    t, i = _check_waveform(t, i, "i")
    t, v = _check_waveform(t, v, "v")
    t_start = _check_real(t_start, "t_start")
    t_stop = _check_real(t_stop, "t_stop")
    if not t_start < t_stop:
        raise ValueError("the window is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError("the window lies outside the waveform")

    power = v * i
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, power)], power[inside], [np.interp(t_stop, t, power)]))
    energy = float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)
    return energy / (t_stop - t_start)


def energy_per_bit_pj(power_w, bit_rate, floor_w=0.0):
    """Energy per bit in pJ from a mean power in W and a bit rate in bit/s.

    A gated supply averages a few nW of either sign, from the charge that switching neighbours couple into it,
    so a mean power down to -floor_w is kept with its sign; anything more negative is a sign error.
    """
    power_w = _check_real(power_w, "power_w")
    bit_rate = _check_real(bit_rate, "bit_rate")
    floor_w = _check_real(floor_w, "floor_w")
    if bit_rate <= 0:
        raise ValueError("bit_rate must be positive")
    if floor_w < 0:
        raise ValueError("floor_w must not be negative")
    if power_w < -floor_w:
        raise ValueError("power is negative: check the sign of the supply current")
    return power_w / bit_rate * 1e12


def crossings(t, v, level, rising=True):
    """Times where v crosses level upward (or downward), by linear interpolation."""
    t, v = _check_waveform(t, v)
    _check_real(level, "level")
    above = v >= level if rising else v <= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def demux_decisions(t, clock, rclk, q0, q1, level, hold, lead):
    """(instant, bit) for each bit that a 1:2 demux put out.

    Both outputs are read `hold` after each rising rclk edge. q1 belongs to the last rising
    slicer clock edge at least `lead` before that rclk edge and q0 to the rising edge before it.
    """
    for value, name in ((hold, "hold"), (lead, "lead")):
        if not _check_real(value, name) > 0:
            raise ValueError(f"{name} must be positive")
    for waveform, name in ((rclk, "rclk"), (q0, "q0"), (q1, "q1")):
        _check_waveform(t, waveform, name)
    clock_edges = crossings(t, clock, level)
    if len(clock_edges) == 0:
        raise ValueError("the slicer clock never rises")
    read_edges = crossings(t, rclk, level)
    read_edges = read_edges[read_edges + hold <= t[-1]]
    if len(read_edges) < 3:
        raise ValueError(f"rclk rises {len(read_edges)} times, at least 3 are needed")
    period = float(np.median(np.diff(read_edges)))
    if t[-1] - hold - read_edges[-1] > 1.5 * period:
        raise ValueError(f"rclk stops rising {(t[-1] - read_edges[-1]) * 1e9:.3f} ns before the waveform ends: "
                         "the edges after it are missing")

    # every read takes the two slicer clock edges since the last one, which holds through the
    # ring's start-up, where the spacing of the edges still drifts
    decisions = []
    taken_before = None
    for edge in read_edges:
        taken = int(np.searchsorted(clock_edges, edge - lead))
        if taken < 2:
            continue
        if taken_before is not None and taken - taken_before != 2:
            if taken == taken_before:
                raise ValueError(f"the slicer clock stops rising before the rclk edge at {edge * 1e9:.3f} ns")
            raise ValueError(f"the rclk edge at {edge * 1e9:.3f} ns follows {taken - taken_before} new slicer "
                             "clock edges, not 2: an edge is missing or extra")
        taken_before = taken
        decisions.append((float(clock_edges[taken - 2]), _read_level(t, q0, edge + hold, level, "q0")))
        decisions.append((float(clock_edges[taken - 1]), _read_level(t, q1, edge + hold, level, "q1")))
    if not decisions:
        raise ValueError("no rclk edge follows two slicer clock edges")
    for index, name in ((1, "q0"), (0, "q1")):
        if len({bit for _, bit in decisions[1 - index::2]}) < 2:
            raise ValueError(f"{name} holds one level at every read, so it makes no decisions")
    return sorted(decisions)


def _check_spacing(edges, t, name, delay=0.0):
    """A clock's edges must be evenly spaced and run from the waveform's start to its end, less `delay`."""
    if len(edges) < 3:
        raise ValueError(f"{name} rises {len(edges)} times, at least 3 are needed")
    spacing = np.diff(edges)
    period = float(np.median(spacing))
    if np.any(np.abs(spacing / period - 1) > 0.25):
        worst = float(spacing[np.argmax(np.abs(spacing / period - 1))])
        raise ValueError(f"the edges of {name} are not evenly spaced ({worst * 1e9:.3f} ns against "
                         f"{period * 1e9:.3f} ns): an edge is missing or extra")
    # the run may end just before the next edge can be read, so the gap reaches one period
    if t[-1] - delay - edges[-1] > 1.5 * period:
        raise ValueError(f"{name} stops rising {(t[-1] - edges[-1]) * 1e9:.3f} ns before the waveform ends: "
                         "the edges after it are missing")
    return period


def _read_level(t, v, instant, level, name):
    """A logic output read at an instant: it must be in the lower or upper quarter of 2 * level."""
    value = sample(t, v, instant)
    if abs(value - level) < level / 2:
        raise ValueError(f"{name} is at {value:.3f} V at {instant * 1e9:.3f} ns, neither low nor high")
    return int(value > level)


def rank_words(t, clock, outputs, level, delay, start):
    """Words held by a rank of rising-edge flip-flops, one for each rising clock edge from start on.

    Every output is read `delay` after each such edge that leaves that much of the waveform.
    The edges must be evenly spaced, so a missing or extra edge raises. Returns the edges and
    an array of bits with one row an edge and one column an output.
    """
    delay = _check_real(delay, "delay")
    if not delay > 0:
        raise ValueError("delay must be positive")
    t, clock = _check_waveform(t, clock, "clock")
    if len(outputs) == 0:
        raise ValueError("no outputs to read")
    for index, waveform in enumerate(outputs):
        _check_waveform(t, waveform, f"output {index}")
    start = _check_real(start, "start")
    edges = crossings(t, clock, level)
    edges = edges[(edges >= start) & (edges + delay <= t[-1])]
    period = _check_spacing(edges, t, "the clock", delay)
    if edges[0] - start > 1.25 * period:
        raise ValueError(f"the clock first rises {(edges[0] - start) * 1e9:.3f} ns after the start: "
                         "the edges before it are missing")
    if delay >= period:
        raise ValueError("delay reaches the next clock edge")
    words = np.zeros((len(edges), len(outputs)), dtype=np.int8)
    for index, waveform in enumerate(outputs):
        values = sample(t, waveform, edges + delay)
        middle = np.abs(values - level) < level / 2
        if np.any(middle):
            first = int(np.argmax(middle))
            raise ValueError(f"output {index} is at {values[first]:.3f} V at {(edges[first] + delay) * 1e9:.3f} ns, "
                             "neither low nor high")
        words[:, index] = values > level
        if len(set(words[:, index])) < 2:
            raise ValueError(f"output {index} holds one level at every edge, so it makes no decisions")
    return edges, words


def capture_margins(t, clock, outputs, level, start, stop):
    """Least setup and hold (s) of the outputs' transitions against the rising clock edges.

    Setup is the time from a transition to the next edge and hold from an edge to the next
    transition, over transitions from start to stop. A transition outside the clock's span
    or a window without transitions raises.
    """
    start = _check_real(start, "start")
    stop = _check_real(stop, "stop")
    if not start < stop:
        raise ValueError("the window is empty")
    t, clock = _check_waveform(t, clock, "clock")
    edges = crossings(t, clock, level)
    changes = []
    for index, waveform in enumerate(outputs):
        _check_waveform(t, waveform, f"output {index}")
        changes.append(crossings(t, waveform, level))
        changes.append(crossings(t, waveform, level, rising=False))
    changes = np.sort(np.concatenate(changes)) if changes else np.array([])
    changes = changes[(changes >= start) & (changes <= stop)]
    if changes.size == 0:
        raise ValueError("no output changes in the window")
    return edge_margins(edges, changes)


def edge_margins(edges, changes):
    """Least setup and hold (s) of changes against sorted clock edges: setup runs to the first edge
    after a change, hold from the last edge at or before it. A change outside the edges raises."""
    edges = np.asarray(edges, dtype=float)
    changes = np.asarray(changes, dtype=float)
    after = np.searchsorted(edges, changes, side="right")
    if np.any(after == 0) or np.any(after == len(edges)):
        raise ValueError("a transition lies outside the clock's edges")
    return float(np.min(edges[after] - changes)), float(np.min(changes - edges[after - 1]))


def median_crossing(t, v, bits, ui, t_first, skip=1):
    """Median data crossing of v through 0 against the bit grid, and how many were found.

    The boundary before bit k is t_first + k*ui, and t_first should put the
    eye centres near t_first + (k + 0.5)*ui. For every k from `skip` on with
    bits[k] != bits[k - 1] and both neighbouring centres inside the waveform,
    the crossing in the direction of the change between those centres is
    taken (the one nearest the boundary if there are several). A change with
    no such crossing raises. Returns (median of crossing - boundary in s, count).
    """
    t, v = _check_waveform(t, v)
    bits = _check_bits(bits, "bits")
    ui = _check_real(ui, "ui")
    t_first = _check_real(t_first, "t_first")
    skip = _check_count(skip, "skip", 1)
    if ui <= 0:
        raise ValueError("ui must be positive")

    rising = crossings(t, v, 0.0)
    falling = crossings(t, v, 0.0, rising=False)
    offsets = []
    for k in range(skip, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        boundary = t_first + k * ui
        start, stop = boundary - ui / 2, boundary + ui / 2
        if start < t[0] or stop > t[-1]:
            continue
        candidates = rising if bits[k] else falling
        inside = candidates[(candidates > start) & (candidates <= stop)]
        if inside.size == 0:
            raise ValueError(f"no crossing between the centres of bits {k - 1} and {k}: "
                             "the waveform does not follow the bits on this grid")
        offsets.append(float(inside[np.argmin(np.abs(inside - boundary))] - boundary))
    if not offsets:
        raise ValueError("no change of bit value lies inside the waveform")
    return float(np.median(offsets)), len(offsets)


def phase_error(edges, reference, ui):
    """Each edge time less `reference`, wrapped into [-ui/2, ui/2): an edge that lands late is positive."""
    ui = _check_real(ui, "ui")
    reference = _check_real(reference, "reference")
    if ui <= 0:
        raise ValueError("ui must be positive")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError("no edges given")
    if not np.all(np.isfinite(edges)):
        raise ValueError("an edge time is not finite")
    return (edges - reference + ui / 2) % ui - ui / 2


def departure(t, v, level, tolerance):
    """First time v leaves level by more than tolerance, interpolated between samples."""
    t, v = _check_waveform(t, v)
    level = _check_real(level, "level")
    tolerance = _check_real(tolerance, "tolerance")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    away = np.abs(v - level) > tolerance
    if away[0]:
        raise ValueError(f"v starts {v[0] - level:+.6g} from the level, outside the tolerance")
    if not np.any(away):
        raise ValueError("v never leaves the level")
    index = int(np.argmax(away))
    before, after = abs(v[index - 1] - level), abs(v[index] - level)
    return float(t[index - 1] + (tolerance - before) / (after - before) * (t[index] - t[index - 1]))


def bit_grid(edges, ui, t_start, tolerance=0.25):
    """Straight line through transmitted transitions: (boundary 0, bit period, residuals).

    Each edge belongs to the bit boundary nearest to it on a grid from t_start with a step of
    ui, refined by a first fit, so ui needs to be close only to within a few tenths of a UI over
    the run. An edge further than tolerance (in UI) from its boundary, or two edges on one
    boundary, raises. Residuals are each edge less its fitted boundary, in edge order.
    """
    ui = _check_real(ui, "ui")
    t_start = _check_real(t_start, "t_start")
    tolerance = _check_real(tolerance, "tolerance")
    if ui <= 0:
        raise ValueError("ui must be positive")
    if not 0 < tolerance < 0.5:
        raise ValueError("tolerance must lie between 0 and 0.5 UI")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("at least two edges are needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and increasing")
    if edges[0] < t_start - tolerance * ui:
        raise ValueError("an edge lies before the start of the grid")

    origin, period = t_start, ui
    for _ in range(2):
        index = np.round((edges - origin) / period)
        if len(np.unique(index)) != len(index):
            raise ValueError("two edges fall on one bit boundary")
        if np.unique(index).size < 2:
            raise ValueError("the edges span less than one bit")
        period, origin = (float(value) for value in np.polyfit(index, edges, 1))
    residuals = edges - (origin + index * period)
    worst = float(np.max(np.abs(residuals)))
    if worst > tolerance * period:
        raise ValueError(f"an edge lies {worst / period:.3f} UI from its bit boundary")
    return origin, period, residuals


def walk(times, values, start, stop):
    """Change of values from start to stop, from a straight line fitted against time."""
    start = _check_real(start, "start")
    stop = _check_real(stop, "stop")
    if not start < stop:
        raise ValueError("the window is empty")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError("times and values must be 1-D and of one length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("a time or value is not finite")
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"{np.count_nonzero(inside)} points in the window, at least 4 are needed")
    slope = np.polyfit(times[inside], values[inside], 1)[0]
    return float(slope * (stop - start))
