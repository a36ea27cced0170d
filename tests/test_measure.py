import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rinzo import measure
from rinzo.loop import run
from rinzo.measure import checked_input_fs, dc_error_pct, read_columns, sine_error_pct, worst_of

MODEL_DIR = Path(__file__).resolve().parents[1] / "model"
PHASES = 12


def dc_record(vin_fs):
    return run(np.full(160, vin_fs)).v[32:]


def sine_record(phase):
    """256 cycles from reset: dout[m] = v[m - 1] is read at edge m, vin[m] is sampled in cycle m."""
    cycle = np.arange(257)
    u = 0.5 * np.sin(2 * np.pi * cycle / 256 + phase)
    return run(u).v[:256], u[1:]


def sine_errors(delay):
    return [sine_error_pct(*sine_record(2 * np.pi * k / PHASES), delay=delay) for k in range(PHASES)]


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# sine figure

@pytest.mark.xfail(strict=True, reason="one start phase gives 0.082 %, below the band; the others lie in 0.127 to 0.385 %")
def test_sine_aligned():
    for error in sine_errors(3):
        assert 0.1 <= error <= 0.4


@pytest.mark.parametrize("delay", [
    pytest.param(2, marks=pytest.mark.xfail(
        strict=True, reason="ranges over 0.762 to 0.964 %; a pure one-cycle shift alone gives 0.754 to 0.938 %")),
    pytest.param(4, marks=pytest.mark.xfail(
        strict=True, reason="ranges over 0.773 to 0.988 %; a pure one-cycle shift alone gives 0.754 to 0.938 %")),
])
def test_sine_one_cycle_off(delay):
    for error in sine_errors(delay):
        assert 0.8 <= error <= 1.0


def test_sine_alignment_is_resolved():
    aligned = sine_errors(3)
    for delay in (2, 4):
        assert max(aligned) < 0.5 < 0.7 < min(sine_errors(delay))


def test_sine_error_accepts_both_bit_codes():
    dout, vin = sine_record(0.3)
    assert sine_error_pct((dout + 1) / 2, vin) == sine_error_pct(dout, vin)


# dc figure

@pytest.mark.parametrize("vin_fs", [-0.5, -0.25, 0.0, 0.25, 0.5])
def test_dc_error_of_ideal_loop(vin_fs):
    assert abs(dc_error_pct(dc_record(vin_fs), vin_fs)) < 0.5


@pytest.mark.parametrize("vin_fs", [-0.5, 0.25])
def test_dc_error_catches_sign(vin_fs):
    assert abs(dc_error_pct(-dc_record(vin_fs), vin_fs)) > 40.0


def test_dc_error_catches_factor_of_two():
    assert abs(dc_error_pct(dc_record(0.25), 0.5)) > 20.0
    assert abs(dc_error_pct(dc_record(0.5), 0.25)) > 20.0


def test_dc_error_accepts_both_bit_codes():
    bits = dc_record(0.25)
    assert dc_error_pct((bits + 1) / 2, 0.25) == dc_error_pct(bits, 0.25)


# applied input against the requested one

@pytest.mark.parametrize("measured, requested", [(0.25, 0.25), (0.2524, 0.25), (-0.4951, -0.5), (0.5, 0.5)])
def test_input_as_requested(measured, requested):
    assert checked_input_fs(measured, requested) == measured


@pytest.mark.parametrize("measured, requested", [(0.125, 0.25), (0.25, 0.5), (-0.25, -0.5), (0.5, 0.25),
                                                 (0.25, -0.25), (0.2526, 0.25)])
def test_input_halved_or_wrong_fails(measured, requested):
    with pytest.raises(ValueError):
        checked_input_fs(measured, requested)


@pytest.mark.parametrize("measured, requested", [(0.25, None), (None, 0.25), (0.25, math.nan), (0.25, "quarter")])
def test_input_missing_fails(measured, requested):
    with pytest.raises(ValueError):
        checked_input_fs(measured, requested)


# worst of several figures

@pytest.mark.parametrize("values", [[0.2, 0.7], [0.7, 0.2]])
def test_worst_of(values):
    assert worst_of(values, "max") == 0.7
    assert worst_of(values, "min") == 0.2


def test_worst_of_needs_a_sense():
    with pytest.raises(ValueError):
        worst_of([0.2, 0.7], "mean")


# bad inputs

GOOD_BITS = [1, 0] * 64
GOOD_DOUT = [1, 0] * 128
GOOD_VIN = [0.0] * 256

BAD_DC = {
    "missing": (None, 0.25),
    "empty": ([], 0.25),
    "nan": (GOOD_BITS[:-1] + [math.nan], 0.25),
    "garbled": (GOOD_BITS[:-1] + ["1x"], 0.25),
    "bad level": (GOOD_BITS[:-1] + [2], 0.25),
    "mixed codes": (GOOD_BITS[:-1] + [-1], 0.25),
    "short": (GOOD_BITS[:-1], 0.25),
    "missing vin": (GOOD_BITS, None),
    "nan vin": (GOOD_BITS, math.nan),
}

BAD_SINE = {
    "missing": (None, GOOD_VIN),
    "missing vin": (GOOD_DOUT, None),
    "empty": ([], []),
    "nan": (GOOD_DOUT, GOOD_VIN[:-1] + [math.nan]),
    "garbled": (GOOD_DOUT[:-1] + ["one"], GOOD_VIN),
    "short": (GOOD_DOUT[:-1], GOOD_VIN[:-1]),
    "unequal": (GOOD_DOUT, GOOD_VIN[:-1]),
    "2-D": ([GOOD_DOUT], [GOOD_VIN]),
}

BAD_WORST = {
    "missing": None,
    "empty": [],
    "nan": [0.2, math.nan],
    "garbled": [0.2, "high"],
}


@pytest.mark.parametrize("case", BAD_DC)
def test_dc_error_fails_loudly(case):
    with pytest.raises(ValueError):
        dc_error_pct(*BAD_DC[case])


@pytest.mark.parametrize("case", BAD_SINE)
def test_sine_error_fails_loudly(case):
    with pytest.raises(ValueError):
        sine_error_pct(*BAD_SINE[case])


@pytest.mark.parametrize("delay", [-1, 16, 2.5, True])
def test_sine_error_refuses_bad_delay(delay):
    with pytest.raises(ValueError):
        sine_error_pct(GOOD_DOUT, GOOD_VIN, delay=delay)


@pytest.mark.parametrize("case", BAD_WORST)
def test_worst_of_fails_loudly(case):
    with pytest.raises(ValueError):
        worst_of(BAD_WORST[case], "max")


BAD_FILES = {
    "empty": [],
    "comments only": ["# nothing"],
    "nan": ["1"] * 127 + ["nan"],
    "garbled": ["1"] * 127 + ["1O"],
    "extra column": ["1"] * 127 + ["1 0"],
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_read_columns_fails_loudly(case, tmp_path):
    path = write_lines(tmp_path / "bits.txt", BAD_FILES[case])
    with pytest.raises(ValueError):
        read_columns(path, 1)


def test_read_columns_fails_on_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_columns(tmp_path / "absent.txt", 1)


# command line

def test_command_line_dc(tmp_path, capsys):
    bits = (dc_record(0.25) > 0).astype(int)
    path = write_lines(tmp_path / "dc.txt", ["# DOUT"] + [str(bit) for bit in bits])
    assert measure.main(["dc", str(path), "--vin", "0.25"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "error_pct"
    assert float(value) == pytest.approx(dc_error_pct(bits, 0.25), abs=1e-4)


def test_command_line_sine(tmp_path, capsys):
    dout, vin = sine_record(0.0)
    lines = [f"{x:.9f} {int(d > 0)}" for x, d in zip(vin, dout)]
    path = write_lines(tmp_path / "sine.txt", lines)
    assert measure.main(["sine", str(path)]) == 0
    value = float(capsys.readouterr().out.split(" = ")[1])
    assert value == pytest.approx(sine_error_pct(dout, vin), abs=1e-4)


@pytest.mark.parametrize("case", [*BAD_FILES, "missing", "short"])
def test_command_line_fails(case, tmp_path):
    path = tmp_path / "dc.txt"
    if case == "short":
        write_lines(path, ["1"] * 127)
    elif case != "missing":
        write_lines(path, BAD_FILES[case])
    assert measure.main(["dc", str(path), "--vin", "0.25"]) != 0


def test_command_line_refuses_nan_input_level(tmp_path):
    path = write_lines(tmp_path / "dc.txt", ["1", "0"] * 64)
    assert measure.main(["dc", str(path), "--vin", "nan"]) != 0


def test_module_entry(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(MODEL_DIR))
    good = write_lines(tmp_path / "dc.txt", ["1", "0"] * 64)
    bad = write_lines(tmp_path / "bad.txt", ["1", "0"] * 63 + ["1", "?"])

    result = subprocess.run([sys.executable, "-m", "rinzo.measure", "dc", str(good), "--vin", "0"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0
    assert result.stdout.startswith("error_pct = ")

    result = subprocess.run([sys.executable, "-m", "rinzo.measure", "dc", str(bad), "--vin", "0"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
