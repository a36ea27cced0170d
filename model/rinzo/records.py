"""Waveform records written by the benches, and their sampling at clock instants."""

import math

import numpy as np

CLOCK_PERIOD_S = 100e-9

# the whole-modulator decks hold reset for eight cycles and release it in phase 2
RESET_CYCLES = 8
FIRST_CYCLE_S = RESET_CYCLES * CLOCK_PERIOD_S


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with "time" and one array for each name, in file order.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not header or not rows:
        raise ValueError(f"{path} holds no data")
    if len(header) != len(names) + 1:
        raise ValueError(f"{path}: expected {len(names) + 1} columns, header has {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a line is not numeric or has a wrong column count") from None
    if table.ndim != 2 or table.shape[1] != len(names) + 1 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: garbled table")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    record = {"time": table[:, 0]}
    for index, name in enumerate(names, start=1):
        record[name] = table[:, index]
    return record


def sample(record, name, instants_s):
    """Values of one vector at the given instants, by linear interpolation."""
    time = record["time"]
    instants = np.asarray(instants_s, dtype=float)
    if instants.size == 0:
        raise ValueError("no instants to sample")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"instants from {instants.min():.4g} s to {instants.max():.4g} s "
                         f"fall outside the record, {time[0]:.4g} s to {time[-1]:.4g} s")
    return np.interp(instants, time, record[name])


def logic(values, vdd):
    """Logic levels as 1/0; a value between 30% and 70% of vdd is no level and fails."""
    values = np.asarray(values, dtype=float)
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"bad supply {vdd!r}")
    undecided = (values > 0.3 * vdd) & (values < 0.7 * vdd)
    if np.any(undecided):
        raise ValueError(f"{int(undecided.sum())} samples sit between the logic levels")
    return (values >= 0.5 * vdd).astype(float)


def cycle_instants(first_cycle_start_s, cycles, fraction, period_s=CLOCK_PERIOD_S):
    """Instants at a fraction of each clock period, from the start of cycle 0."""
    return first_cycle_start_s + (np.arange(cycles) + fraction) * period_s


def decisions(record, vdd, first_cycle_start_s, cycles):
    """DOUT as 1/0 in the middle of phase 2 of each cycle, the decision v[n] of that cycle."""
    return logic(sample(record, "dout", cycle_instants(first_cycle_start_s, cycles, 0.75)), vdd)


def sine_pairs(record, vdd, first_cycle_start_s, cycles):
    """DOUT read just before each clock edge m, as 1/0, and the input in FS sampled at the end of phase 1 of cycle m."""
    end_phase1 = cycle_instants(first_cycle_start_s, cycles, 0.5)
    vin_fs = sample(record, "vind", end_phase1) / sample(record, "vrefd", end_phase1)
    dout = logic(sample(record, "dout", cycle_instants(first_cycle_start_s, cycles, -0.01)), vdd)
    return dout, vin_fs


def common_mode_error(record, pairs, reference, instants_s):
    """Largest absolute difference, over the instants, between the mean of each pair of vectors and the reference vector."""
    if not pairs:
        raise ValueError("no pairs to measure")
    centre = sample(record, reference, instants_s)
    errors = [np.abs((sample(record, positive, instants_s) + sample(record, negative, instants_s)) / 2 - centre).max()
              for positive, negative in pairs]
    return float(max(errors))
