"""Figures of the dc and sine benches, from DOUT records.

Every function raises ValueError on an input it cannot measure and never
returns a default.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

DC_SETTLE_CYCLES = 32
DC_CYCLES = 128
SINE_CYCLES = 256
DECIMATION = 16
SINC_ORDER = 3
DROPPED_OUTPUTS = 3


def _finite_vector(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a 1-D sequence, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _finite_scalar(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def decisions(values, name="bits"):
    """DOUT as +-1. Accepts either 1/0 (logic levels) or +1/-1, but not a mixture."""
    bits = _finite_vector(values, name)
    levels = set(np.unique(bits).tolist())
    if levels <= {0.0, 1.0}:
        return 2.0 * bits - 1.0
    if levels <= {-1.0, 1.0}:
        return bits
    raise ValueError(f"{name} holds values other than 1/0 or +1/-1: {sorted(levels)}")


def dc_error_pct(bits, vin_fs):
    """DC error in % of FS: triangular-weighted mean of 128 decisions minus vin_fs.

    bits are the 128 decisions that follow the first 32 cycles after reset,
    as 1/0 or +1/-1 (see decisions).
    """
    stream = decisions(bits)
    vin = _finite_scalar(vin_fs, "vin_fs")
    if stream.size != DC_CYCLES:
        raise ValueError(f"expected {DC_CYCLES} decisions, got {stream.size}")

    weights = np.bartlett(DC_CYCLES + 2)[1:-1]
    mean = np.dot(weights, stream) / weights.sum()
    return 100.0 * (mean - vin)


def checked_input_fs(measured_fs, requested_fs, tolerance=0.01):
    """The measured input in FS, if it lies within tolerance times the requested input of it.

    Otherwise ValueError, so that a bench that applied another input than
    the one its row names gives no figure.
    """
    measured = _finite_scalar(measured_fs, "measured input")
    requested = _finite_scalar(requested_fs, "requested input")
    if abs(measured - requested) > tolerance * abs(requested):
        raise ValueError(f"the bench applied {measured:.6g} FS where {requested:.6g} FS was requested, "
                         f"a difference of more than {100 * tolerance:g}% of the request")
    return measured


def sinc_decimate(samples):
    """Third-order sinc of length 16 from a zero state, read at the end of every 16 samples, unity DC gain."""
    kernel = np.ones(DECIMATION) / DECIMATION
    filtered = samples
    for _ in range(SINC_ORDER):
        filtered = lfilter(kernel, 1.0, filtered)
    return filtered[DECIMATION - 1::DECIMATION]


def sine_error_pct(dout, vin_fs, delay=3):
    """RMS error in % of FS between DOUT and the input, aligned by delay cycles.

    dout[m] is DOUT read at clock edge m (1/0 or +1/-1) and vin_fs[m] the
    input sampled at the end of phase 1 of cycle m, both over the same 256
    cycles. dout[m] is paired with vin_fs[m - delay], both sequences are
    filtered by the sinc and decimated by 16, and the first three decimated
    outputs are dropped.
    """
    stream = decisions(dout, "dout")
    vin = _finite_vector(vin_fs, "vin_fs")
    if stream.size != SINE_CYCLES or vin.size != SINE_CYCLES:
        raise ValueError(f"expected {SINE_CYCLES} cycles of dout and vin_fs, "
                         f"got {stream.size} and {vin.size}")
    if isinstance(delay, bool) or not isinstance(delay, (int, np.integer)) or not 0 <= delay < DECIMATION:
        raise ValueError(f"delay must be an integer from 0 to {DECIMATION - 1}, got {delay!r}")

    paired_dout = stream[delay:]
    paired_vin = vin[:SINE_CYCLES - delay]
    difference = sinc_decimate(paired_dout)[DROPPED_OUTPUTS:] - sinc_decimate(paired_vin)[DROPPED_OUTPUTS:]
    return 100.0 * math.sqrt(np.mean(difference ** 2))


def worst_of(values, sense):
    """Worst of several figures: the largest for sense "max", the smallest for "min"."""
    if sense not in ("max", "min"):
        raise ValueError(f'sense must be "max" or "min", got {sense!r}')
    figures = _finite_vector(values, "values")
    return float(figures.max() if sense == "max" else figures.min())


def read_columns(path, columns):
    """Whitespace-separated numeric columns of a file, one array a column.

    Blank lines and lines starting with # are skipped. Any other line must
    hold exactly `columns` numbers.
    """
    if path is None:
        raise ValueError("no file given")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: not finite: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no data")
    return [np.array(column) for column in zip(*rows)]


def main(argv=None):
    """Command line: dc FILE --vin VIN, or sine FILE [--delay N].

    A dc file has one column, the 128 decisions. A sine file has two
    columns per cycle, vin_fs and DOUT, over 256 cycles. DOUT is 1/0 or
    +1/-1. Prints "error_pct = VALUE" and exits non-zero on any error.
    """
    parser = argparse.ArgumentParser(prog="python3 -m rinzo.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    dc = commands.add_parser("dc", help="DC error of a 128-decision record")
    dc.add_argument("file")
    dc.add_argument("--vin", required=True, help="DC input in FS")
    sine = commands.add_parser("sine", help="sine error of a 256-cycle record")
    sine.add_argument("file")
    sine.add_argument("--delay", type=int, default=3)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "dc":
            (bits,) = read_columns(arguments.file, 1)
            error = dc_error_pct(bits, arguments.vin)
        else:
            vin, dout = read_columns(arguments.file, 2)
            error = sine_error_pct(dout, vin, arguments.delay)
    except ValueError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
