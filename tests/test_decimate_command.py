import subprocess
import sys
from pathlib import Path

import pytest

from olenta import dec

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def decimate(path, ratio):
    return subprocess.run([sys.executable, "-m", "olenta.measure", "decimate", str(path),
                           "--ratio", str(ratio)], cwd=ROOT, capture_output=True, text=True)


# KNOWN ANSWERS

def test_all_ones_give_full_scale_from_the_third_word():
    # 320 bits at R = 64 reach five output instants, of which the last three are valid
    result = decimate(CASES / "dec_ones_64.txt", 64)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["262144"] * 3


def test_single_bit_gives_one_tap():
    # 192 bits hold one valid word, and the bit at clock 183 sits nine clocks before
    # its last bit, where the sinc3 tap is (9 + 1)(9 + 2) / 2 = 55. The file has no
    # newline after its last bit.
    result = decimate(CASES / "dec_impulse_64.txt", 64)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "55\n"


def test_twin_agrees_with_the_known_answers():
    assert dec.words([1] * 320, 64) == [64**3] * 3
    impulse = [0] * 192
    impulse[182] = 1
    assert dec.words(impulse, 64) == [55]


# BAD INPUT

@pytest.mark.parametrize("name, ratio, message", [
    ("dec_ones_64.txt", 100, "ratio 100 is not one of"),
    ("dec_garbled.txt", 64, "dec_garbled.txt line 57: 'x' is not 0 or 1"),
    ("dec_blank_line.txt", 64, "dec_blank_line.txt line 100: '' is not 0 or 1"),
    ("dec_ones_64.txt", 128, "320 bits hold no valid word at R = 128"),
    ("no_such_file.txt", 64, "no_such_file.txt"),
])
def test_bad_input_fails_and_prints_no_word(name, ratio, message):
    result = decimate(CASES / name, ratio)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
