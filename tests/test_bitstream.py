import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from olenta.bitstream import read_wrdata, sample_bits
from olenta.loop import modulate
from olenta.measure import main

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# READING AND SAMPLING

def test_decodes_ideal_bitstream():
    bits = sample_bits(CASES / "dc_quarter.txt", 1.8, 1e6, 1e-6, 200)
    assert np.array_equal(bits, modulate(np.full(200, 0.25)))


def test_second_column_pair():
    time, value = read_wrdata(CASES / "two_pairs.txt", vector=1)
    assert time.size == 42 and value.max() == 1.8
    bits = sample_bits(CASES / "two_pairs.txt", 1.8, 1e6, 1e-6, 20, vector=1)
    assert np.array_equal(bits, modulate(np.full(20, -0.4)))


def test_threshold_at_half_supply(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text(" 0.0 0.95\n 1e-6 0.85\n 2e-6 1.62\n 3e-6 0.0\n")
    assert list(sample_bits(path, 1.8, 1e6, 0.0, 4)) == [1, -1, 1, -1]
    assert list(sample_bits(path, 1.62, 1e6, 0.0, 4)) == [1, 1, 1, -1]


# BAD INPUTS

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "not found"),
    ("empty.txt", "no data rows"),
    ("garbled.txt", "garbled.txt:7: non-numeric row"),
    ("ragged.txt", "row has 1 columns, expected 2"),
    ("out_of_range.txt", "value 18 V is outside"),
    ("truncated.txt", "truncated .* holds 120 of the 200 samples"),
])
def test_bad_input_fails(name, message):
    with pytest.raises((OSError, ValueError), match=message):
        sample_bits(CASES / name, 1.8, 1e6, 1e-6, 200)


def test_record_starting_late_fails():
    with pytest.raises(ValueError, match="starts at"):
        sample_bits(CASES / "dc_quarter.txt", 1.8, 1e6, -1e-6, 10)


# COMMAND LINE

def test_dc_command(capsys):
    assert main(["dc", str(CASES / "dc_quarter.txt"), "--vdd", "1.8", "--t0", "1e-6", "--u", "0.225"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["density"]) == pytest.approx(0.25, abs=4e-4)
    assert float(out["error_pct"]) < 0.04

    main(["dc", str(CASES / "dc_quarter.txt"), "--vdd", "1.8", "--t0", "1e-6", "--u", "-0.225"])
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["error_pct"]) == pytest.approx(50, abs=0.04)


def test_sine_command(capsys):
    argv = ["sine", str(CASES / "sine_half.txt"), "--vdd", "1.8", "--t0", "1e-6",
            "--fin", "3906.25", "--amp", "0.45", "--cycles", "300"]
    assert main(argv) == 0
    out = capsys.readouterr().out
    assert out.startswith("amplitude_error_pct = ")
    assert float(out.split(" = ")[1]) < 0.1


@pytest.mark.parametrize("name", ["missing.txt", "truncated.txt", "garbled.txt"])
def test_command_fails_quietly_on_bad_input(name, capsys):
    assert main(["dc", str(CASES / name), "--vdd", "1.8", "--t0", "1e-6", "--u", "0"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert name in captured.err


def test_module_entry():
    result = subprocess.run(
        [sys.executable, "-m", "olenta.measure", "sine", str(CASES / "truncated.txt"), "--vdd", "1.8",
         "--t0", "1e-6", "--fin", "3906.25", "--amp", "0.45", "--cycles", "300"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "truncated" in result.stderr
