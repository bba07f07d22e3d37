"""Bench stimulus and ngspice output parsing for the lane benches."""

import math
import numbers
from pathlib import Path

import numpy as np


def _check_bits(bits, name="bits"):
    bits = list(bits)
    if not bits:
        raise ValueError(f"{name} is empty")
    for bit in bits:
        if not isinstance(bit, (numbers.Integral, np.bool_)) or bit not in (0, 1):
            raise ValueError(f"{name} holds {bit!r}, expected 0 or 1")
    return [int(bit) for bit in bits]


def _check_real(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def prbs7(n, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), so every bit obeys b[k] = b[k-6] ^ b[k-7].

    The register shifts left and the feedback bit is both the new register
    bit 0 and the output, as in the usual generator and checker pair.
    """
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n < 0:
        raise ValueError(f"n must be a non-negative integer, got {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or not 0 < seed <= 0x7F:
        raise ValueError(f"seed must be 1 to 0x7f, got {seed!r}")

    state = int(seed)
    bits = []
    for _ in range(n):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits


def prbs7_phase(bits):
    """Index into prbs7(127) of the first of `bits`, which must follow that sequence cyclically."""
    bits = _check_bits(bits)
    if len(bits) < 14:
        raise ValueError("at least 14 bits are needed to place a PRBS7 segment")
    period = prbs7(127)
    matches = [start for start in range(127)
               if all(period[(start + k) % 127] == bit for k, bit in enumerate(bits))]
    if len(matches) != 1:
        raise ValueError("the bits are not a segment of the PRBS7 sequence")
    return matches[0]


def nrz_pwl(bits, ui, t0, edge, v_one, v_zero):
    """Breakpoints (t, v) of an NRZ waveform with bit k in [t0 + k*ui, t0 + (k+1)*ui].

    Each change of value is a linear ramp of full duration `edge` centred on
    the bit boundary. The waveform holds the first bit's value before t0 and
    the last bit's value after the final breakpoint.
    """
    bits = _check_bits(bits)
    ui = _check_real(ui, "ui")
    t0 = _check_real(t0, "t0")
    edge = _check_real(edge, "edge")
    v_one = _check_real(v_one, "v_one")
    v_zero = _check_real(v_zero, "v_zero")
    if ui <= 0:
        raise ValueError("ui must be positive")
    if t0 < 0:
        raise ValueError("t0 must not be negative")
    if not 0 < edge < ui:
        raise ValueError("edge must lie between 0 and ui")

    level = (v_zero, v_one)
    points = []
    if t0 > 0:
        points.append((0.0, level[bits[0]]))
    points.append((t0, level[bits[0]]))

    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = t0 + k * ui
            points.append((boundary - edge / 2, level[bits[k - 1]]))
            points.append((boundary + edge / 2, level[bits[k]]))

    points.append((t0 + len(bits) * ui, level[bits[-1]]))
    return points


def _number_text(value, digits):
    text = f"{value:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


def pwl_text(points):
    """Format breakpoints as an ngspice PWL list, times rounded to 0.1 ps."""
    points = list(points)
    if not points:
        raise ValueError("no breakpoints")

    fields = []
    last_step = None
    for point in points:
        if len(point) != 2:
            raise ValueError(f"breakpoint {point!r} is not a (t, v) pair")
        t = _check_real(point[0], "time")
        v = _check_real(point[1], "value")
        if t < 0:
            raise ValueError(f"negative time {t!r}")

        # integer steps of 0.1 ps, so rounding cannot reorder two breakpoints unseen
        step = round(t * 1e13)
        if last_step is not None and step <= last_step:
            raise ValueError(f"time {t!r} does not increase after rounding to 0.1 ps")
        last_step = step

        fields.append(_number_text(step / 1e13, 15))
        fields.append(_number_text(v, 6))
    return " ".join(fields)


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The header must be `time` followed by `names` in order (ngspice writes
    vector names in lower case, so the match ignores case). Returns the time
    array and a dict of value arrays keyed by the given names.
    """
    if isinstance(names, str):
        raise ValueError("names must be a list of vector names")
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(name.lower() for name in names)) != len(names):
        raise ValueError(f"repeated vector name in {names!r}")

    path = Path(path)
    with path.open() as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    expected = ["time"] + [name.lower() for name in names]
    if [field.lower() for field in header] != expected:
        raise ValueError(f"{path}: header {header!r}, expected {expected!r}")

    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    columns = len(expected)
    tokens = []
    for number, row in enumerate(rows, start=1):
        fields = row.split()
        if len(fields) != columns:
            raise ValueError(f"{path}: data row {number} has {len(fields)} fields, expected {columns}")
        tokens.extend(fields)

    try:
        data = np.array(tokens, dtype=float).reshape(len(rows), columns)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 1
        raise ValueError(f"{path}: data row {row} holds a value that is not finite")

    t = data[:, 0]
    steps = np.diff(t)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise ValueError(f"{path}: time does not increase at data row {row}")

    return t, {name: data[:, index + 1].copy() for index, name in enumerate(names)}


def read_par(path):
    """Read a model parameter file: `key count v1 .. vcount` a line, `#` lines are comments."""
    path = Path(path)
    table = {}
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            key = fields[0]
            if key in table:
                raise ValueError(f"{path}: line {number} repeats {key}")
            try:
                count = int(fields[1])
                values = [float(field) for field in fields[2:]]
            except (IndexError, ValueError):
                raise ValueError(f"{path}: line {number} is not `key count values`") from None
            if count < 1 or len(values) != count:
                raise ValueError(f"{path}: line {number} gives {key} a count of {count} and {len(values)} values")
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}: line {number} holds a value of {key} that is not finite")
            table[key] = values
    if not table:
        raise ValueError(f"{path}: no parameters")
    return table


def read_model_waveform(path):
    """Time, ctle output, bits and ui of the model's waveform file.

    The file holds `# ui_s VALUE` and `# bits 0110..` lines, a `time v` header and
    one `time value` row a grid point.
    """
    path = Path(path)
    ui, bits, rows = None, None, []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields == ["time", "v"]:
                continue
            try:
                if fields[0] == "#":
                    if fields[1:2] == ["ui_s"]:
                        ui = _check_real(float(fields[2]), "ui_s")
                    elif fields[1:2] == ["bits"]:
                        bits = _check_bits(int(bit) for bit in fields[2])
                    continue
                if len(fields) != 2:
                    raise ValueError
                rows.append((float(fields[0]), float(fields[1])))
            except (IndexError, ValueError):
                raise ValueError(f"{path}: line {number} cannot be read") from None
    if ui is None or ui <= 0 or bits is None or len(rows) < 2:
        raise ValueError(f"{path} lacks its ui, its bits or its samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: a sample is not finite or time does not increase")
    return data[:, 0], data[:, 1], bits, ui
