import numpy as np
import pytest

from olenta import dec
from olenta.decbench import Case, expected_words, word_sndr
from olenta.decimate import sinc3, sinc3_response
from olenta.sndr import sndr
from synthetic import FS, noise_rms, record

RANDOM = np.random.default_rng(7).integers(0, 2, 6000).tolist()


# TWIN

@pytest.mark.parametrize("ratio", dec.RATIOS)
def test_taps_are_the_scaled_sinc3(ratio):
    taps = dec.taps(ratio)
    assert len(taps) == 3 * ratio - 2
    assert sum(taps) == ratio**3
    assert np.array_equal(taps, np.rint(sinc3_response(ratio) * ratio**3))


@pytest.mark.parametrize("ratio", dec.RATIOS)
def test_words_match_the_routine_decimator(ratio):
    # The routine's sinc3 takes output k at sample (k + 1) R - 1, the clock (k + 1) R
    bits = RANDOM[:6 * ratio + 17]
    reference = sinc3(bits, ratio)[dec.STARTUP:] * ratio**3
    assert dec.words(bits, ratio) == np.rint(reference).astype(int).tolist()
    pairs = dec.run(bits, [(1, ratio)])
    assert [clock for clock, _ in pairs] == [k * ratio for k in range(3, 7)]


def test_full_scale_and_zero():
    assert dec.words([1] * 1536, 512) == [2**27]
    assert dec.words([0] * 1536, 512) == [0]


def test_ratio_change_restarts_at_its_clock():
    # The change at clock 1001 makes bit 1001 the first of a new R = 64 stream
    pairs = dec.run(RANDOM, [(1, 256), (1001, 64)])
    before = [(clock, word) for clock, word in dec.run(RANDOM[:1000], [(1, 256)])]
    after = [(1000 + clock, word) for clock, word in dec.run(RANDOM[1000:], [(1, 64)])]
    assert pairs == before + after
    assert before[-1][0] == 768 and after[0][0] == 1000 + 192


def test_change_to_the_same_ratio_is_no_change():
    assert dec.run(RANDOM, [(1, 128), (700, 128)]) == dec.run(RANDOM, [(1, 128)])


def test_reset_starts_the_filter_afresh():
    bits = np.array(RANDOM, dtype=np.int8)
    case = Case("reset", bits, [(1, 64)], resets=((300, 310),))
    tail = [(310 + clock, word) for clock, word in dec.run(RANDOM[310:], [(1, 64)])]
    assert expected_words(case) == dec.run(RANDOM[:299], [(1, 64)]) + tail


@pytest.mark.parametrize("changes, message", [
    ([(1, 100)], "ratio 100"),
    ([(2, 64)], "clock 1"),
    ([(1, 64), (500, 128), (400, 64)], "clock order"),
])
def test_bad_schedule_fails(changes, message):
    with pytest.raises(ValueError, match=message):
        dec.run(RANDOM, changes)


def test_bad_bit_fails():
    with pytest.raises(ValueError, match="0 or 1"):
        dec.words([0, 1, 2] * 300, 64)


# SNDR OF THE WORDS

def test_word_sndr_known_answer():
    # 80 dB of added noise, about the same figure from the routine on the bits
    amplitude = 0.5
    synthetic = record(2**17, 200.0, amplitude, noise_rms(amplitude, 80), seed=1)
    words = dec.words(((synthetic.bits + 1) // 2).tolist(), 256)
    measured = word_sndr(words, 256, 200.0)
    assert abs(measured - synthetic.sndr_db) < 1.5
    assert abs(measured - sndr(synthetic.bits, FS, 200.0).sndr_db) < 0.5


def test_word_sndr_refuses_a_short_record_and_a_wide_band():
    words = [2**23] * 300
    with pytest.raises(ValueError, match="too close to DC"):
        word_sndr(words, 256, 100.0)
    with pytest.raises(ValueError, match="does not fit"):
        word_sndr(words, 512, 100.0)
