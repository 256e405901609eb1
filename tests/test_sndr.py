import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from olenta.measure import main
from olenta.sndr import DECIMATION, SKIRT, STARTUP, sndr, window
from synthetic import FS, noise_rms, record, write_wrdata

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

COUNT = 2**17
AMPLITUDE = 0.5  # -6 dBFS
TOLERANCE = 1.5  # dB
STEP = FS / DECIMATION / (COUNT // DECIMATION - STARTUP)  # bin width, Hz


def run(argv, capsys):
    code = main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in out.splitlines()))


# WINDOW

def test_window_sidelobes_below_180_db():
    length = 8190
    response = np.abs(np.fft.rfft(window(length), 64 * length))**2
    response /= response[0]
    assert np.max(response[SKIRT * 64:]) < 10**(-17.5)


# KNOWN SNDR

# fin, SNR of the added noise, third harmonic in dBc and seed
KNOWN = {
    "noise": (200.0, 80, None, 1),
    "noise_on_bin": (30 * STEP, 76, None, 2),
    "noise_half_bin": (30.5 * STEP, 84, None, 3),
    "third": (200.0, 88, -80, 4),
    "third_off_bin": (317.3, 84, -78, 5),
}


def known_record(name, scale=1.0):
    fin, snr, third, seed = KNOWN[name]
    harmonic = 0.0 if third is None else AMPLITUDE * 10**(third / 20)
    return record(COUNT, fin, AMPLITUDE, scale * noise_rms(AMPLITUDE, snr), harmonic, seed=seed)


@pytest.mark.parametrize("name", KNOWN)
def test_known_sndr(name):
    synthetic = known_record(name)
    measured = sndr(synthetic.bits, FS, KNOWN[name][0])
    assert abs(measured.sndr_db - synthetic.sndr_db) < TOLERANCE
    assert measured.signal_dbfs == pytest.approx(20 * np.log10(AMPLITUDE), abs=0.01)


def test_known_values():
    assert known_record("noise").sndr_db == pytest.approx(80)
    assert known_record("third").sndr_db == pytest.approx(-10 * np.log10(10**-8.8 + 10**-8), abs=1e-9)


def test_noise_error_of_3_db_is_caught():
    nominal = known_record("noise").sndr_db
    doubled = known_record("noise", scale=np.sqrt(2))
    assert doubled.sndr_db == pytest.approx(nominal - 10 * np.log10(2))
    assert abs(sndr(doubled.bits, FS, KNOWN["noise"][0]).sndr_db - nominal) > TOLERANCE


def test_loop_floor_and_leakage_far_below_86_db():
    # Without added noise only the loop's own noise and the window's leakage remain.
    for fin in [30.5 * STEP, 317.3, 900.0]:
        assert sndr(record(COUNT, fin, AMPLITUDE, phase=0.4).bits, FS, fin).sndr_db > 105


def test_droop_is_corrected():
    result = sndr(record(COUNT, 900.0, AMPLITUDE).bits, FS, 900.0)
    assert np.hypot(result.in_phase, result.quadrature) == pytest.approx(AMPLITUDE, rel=2e-4)


# SIGN AND PHASE

def matches(result, synthetic):
    return (abs(result.in_phase - synthetic.in_phase) < 2e-3
            and abs(result.quadrature - synthetic.quadrature) < 2e-3
            and abs(result.dc - synthetic.dc) < 1e-3)


@pytest.mark.parametrize("dc", [0.1, -0.1])
def test_fundamental_and_dc_follow_the_bits(dc, tmp_path, capsys):
    synthetic = record(COUNT, 200.0, AMPLITUDE, noise_rms(AMPLITUDE, 80), dc=dc, phase=0.7, seed=6)
    assert synthetic.in_phase > 0.3 and synthetic.quadrature < -0.3

    results = []
    for swap in [False, True]:
        path = tmp_path / f"swap_{swap}.txt"
        write_wrdata(path, synthetic.bits, swap=swap)
        code, out, _ = run(["sndr", str(path), "--vdd", "1.8", "--t0", "1e-6", "--fin", "200",
                            "--cycles", str(COUNT)], capsys)
        assert code == 0
        values = figures(out)
        results.append(sndr(-synthetic.bits if swap else synthetic.bits, FS, 200.0))
        assert values["in_phase"] == pytest.approx(results[-1].in_phase, abs=1e-6)
        assert values["dc_density"] == pytest.approx(results[-1].dc, abs=1e-6)

    straight, swapped = results
    assert matches(straight, synthetic)
    assert not matches(swapped, synthetic)
    assert np.sign(swapped.dc) == -np.sign(dc)


# RECORD LENGTH AND ARGUMENTS

def test_length_off_a_power_of_two():
    result = sndr(record(100_000, 300.0, AMPLITUDE).bits, FS, 300.0)
    assert result.sndr_db > 100
    assert np.hypot(result.in_phase, result.quadrature) == pytest.approx(AMPLITUDE, rel=2e-4)


@pytest.mark.parametrize("bits, fin, message", [
    (np.ones(2**16 - 1), 300.0, "shorter than 65536"),
    (np.ones((2, 2**16)), 300.0, "one-dimensional"),
    (np.r_[np.zeros(2**16), np.ones(2**16)], 300.0, r"\+1 or -1"),
    (np.ones(COUNT), 100.0, "lowest for 131072 samples"),
    (np.ones(COUNT), 1200.0, "not inside the band"),
    (np.ones(COUNT), 0.0, "not inside the band"),
    (np.ones(COUNT), 200.0, "stuck or periodic"),
    (np.tile([1, -1], COUNT // 2), 200.0, "stuck or periodic"),
])
def test_bad_arguments_fail(bits, fin, message):
    with pytest.raises(ValueError, match=message):
        sndr(bits, FS, fin)


# COMMAND LINE

def test_command_prints_one_figure(tmp_path, capsys):
    synthetic = known_record("third")
    path = tmp_path / "third.txt"
    write_wrdata(path, synthetic.bits)
    code, out, err = run(["sndr", str(path), "--vdd", "1.8", "--t0", "1e-6", "--fin", "200",
                          "--cycles", str(COUNT)], capsys)
    assert code == 0 and err == ""
    assert sum(line.startswith("sndr_db = ") for line in out.splitlines()) == 1
    values = figures(out)
    assert abs(values["sndr_db"] - synthetic.sndr_db) < TOLERANCE
    assert values["sndr_db"] == pytest.approx(sndr(synthetic.bits, FS, 200.0).sndr_db, abs=1e-3)


@pytest.fixture(scope="module")
def broken(tmp_path_factory):
    folder = tmp_path_factory.mktemp("broken")
    bits = record(2**16, 200.0, AMPLITUDE, noise_rms(AMPLITUDE, 80), seed=7).bits
    write_wrdata(folder / "long_garbled.txt", bits)
    lines = (folder / "long_garbled.txt").read_text().splitlines(keepends=True)
    lines[120_000] = lines[120_000].replace("e", "E-", 1)
    (folder / "long_garbled.txt").write_text("".join(lines))
    write_wrdata(folder / "long_short.txt", bits)
    return folder


@pytest.mark.parametrize("name, cycles, message", [
    ("missing.txt", COUNT, "not found"),
    ("sine_short.txt", COUNT, "truncated .* holds 300 of the 131072 samples"),
    ("sine_short.txt", 300, "sine_short.txt: record of 300 samples is shorter than 65536"),
    ("sine_fused.txt", COUNT, "sine_fused.txt:400: non-numeric row"),
    ("long_short.txt", 2**16 + 100, "holds 65536 of the 65636 samples"),
    ("long_garbled.txt", 2**16, "long_garbled.txt:120001: non-numeric row"),
])
def test_command_fails_without_figure(name, cycles, message, broken, capsys):
    path = broken / name if name.startswith("long") else CASES / name
    code, out, err = run(["sndr", str(path), "--vdd", "1.8", "--t0", "1e-6", "--fin", "200",
                          "--cycles", str(cycles)], capsys)
    assert code == 1
    assert out == ""
    assert name in err
    assert len(err.splitlines()) == 1
    assert re.search(message, err)


def test_module_entry_fails_on_unparsed_line():
    result = subprocess.run(
        [sys.executable, "-m", "olenta.measure", "sndr", str(CASES / "sine_fused.txt"), "--vdd", "1.8",
         "--t0", "1e-6", "--fin", "200", "--cycles", str(COUNT)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "sine_fused.txt:400: non-numeric row" in result.stderr
