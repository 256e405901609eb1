import numpy as np
import pytest

from olenta import modelbench
from olenta.model import Modulator, Parameters
from olenta.sndr import sndr

QUIET = dict(noise_uv=0.0)


def reading_mv(parameters, offsets_mv, trim=32, cycles=32768):
    modulator = Modulator(parameters, offsets_mv)
    for _ in range(500):
        modulator.step(0.0, trim)
    total = np.zeros(np.size(offsets_mv))
    for _ in range(cycles):
        total += modulator.step(0.0, trim)
    return 900 * total / cycles


def test_trim_shift_from_signed_weights():
    parameters = Parameters(trim_mv=(0.5, 1.0, 2.0, 4.0, 8.0, 16.0))
    assert parameters.shift_mv(32) == 0
    assert parameters.shift_mv(33) == pytest.approx(0.5)
    assert parameters.shift_mv(0) == pytest.approx(-16.0)
    assert parameters.shift_mv(63) == pytest.approx(15.5)
    assert parameters.shift_mv(31) == pytest.approx(-0.5)


def test_dc_density_follows_input():
    for u in (-0.45, 0.3):
        bits = Modulator(Parameters(**QUIET)).run(np.full(20000, u))[2000:, 0]
        assert bits.mean() == pytest.approx(u / 0.9, abs=2e-3)


def test_offset_and_trim_read_with_their_signs():
    parameters = Parameters(**QUIET)
    offsets = np.array([1.5, -2.0])
    assert reading_mv(parameters, offsets) == pytest.approx(offsets, abs=0.05)

    # TRIM + 1 must read as a higher input by one LSB
    raised = reading_mv(parameters, offsets, trim=33)
    assert raised - offsets == pytest.approx([0.45, 0.45], abs=0.05)


def test_finite_gain_integrator_leaks():
    # One P2 from x1 = 0.3 V with y = +1, against x1 = p x1 + g a1 (u - y VREF)
    parameters = Parameters(gain1=10.0, **QUIET)
    modulator = Modulator(parameters)
    modulator.q1[:] = 0.3
    pole = (1 + 1 / 10) / (1 + 1.2 / 10)
    charge = 0.2 * (0.0 - 0.9)
    modulator.step(0.0)
    expected = pole * 0.3 + charge / (1 + 1.2 / 10)
    assert modulator.q1[0] == pytest.approx(expected, rel=1e-9)


def test_swing_limit_costs_sndr():
    n = np.arange(2000 + 2**17)
    u = 0.45 * np.sin(2 * np.pi * 200.0 * n / 1e6)
    nominal = Modulator(Parameters()).run(u)[2000:, 0]
    clipped = Modulator(Parameters(gain1=100.0, swing1_v=(-0.16, 0.16))).run(u)[2000:, 0]
    assert sndr(nominal, 1e6, 200.0).sndr_db > 86
    assert sndr(clipped, 1e6, 200.0).sndr_db < 70


def test_droop_table_is_relative_to_zero(tmp_path):
    sweep = np.linspace(-1e-3, 1e-3, 201)
    output = -np.tanh(2000 * sweep / 1.0)
    gain = np.abs(np.gradient(output, sweep))
    table = np.column_stack([sweep, output, sweep, gain])
    path = tmp_path / 'transfer.txt'
    np.savetxt(path, table)
    points, droop = modelbench.ota1_droop(str(path))
    assert np.interp(0.0, points, droop) == pytest.approx(1.0, abs=1e-3)
    assert droop[0] < 0.5 and droop[-1] < 0.5
    assert points[0] < -0.9 and points[-1] > 0.9


def test_droop_table_rejects_garbled_input(tmp_path):
    path = tmp_path / 'transfer.txt'
    np.savetxt(path, np.zeros((200, 3)))
    with pytest.raises(RuntimeError):
        modelbench.ota1_droop(str(path))
    with pytest.raises(OSError):
        modelbench.ota1_droop(str(tmp_path / 'missing.txt'))


def test_block_decks_lose_leaf_includes(tmp_path):
    (tmp_path / 'benches').mkdir()
    (tmp_path / 'benches' / 'deck.sp').write_text(
        'title line\n.include benches/rig.sp\n.include circuits/int1.sp\n.end\n')
    (tmp_path / 'benches' / 'rig.sp').write_text('.include circuits/ota1.sp\nvdd vdd 0 1.8\n')
    lines = modelbench.inline('benches/deck.sp', str(tmp_path))
    assert lines == ['title line\n', 'vdd vdd 0 1.8\n', '.include circuits/int1.sp\n', '.end\n']


def test_mode_gap_moves_residual():
    # Offsets at whole codes of a 0.5 mV LSB, so the search alone leaves almost nothing.
    # The search sees the calibration-mode offset, 1 mV below the normal-mode one, and
    # the normal mode keeps that 1 mV.
    weights = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
    offsets = np.array([-6.0, 0.0, 3.5])
    alike = Parameters(noise_uv=0.0, trim_mv=weights)
    gapped = Parameters(noise_uv=0.0, trim_mv=weights, offset_mv=1.0, cal_offset_mv=0.0)
    assert gapped.mode_gap_mv == pytest.approx(1.0)
    before, first = modelbench.residuals(alike, offsets)
    after, second = modelbench.residuals(gapped, offsets)
    assert first.done.all() and second.done.all()
    assert before == pytest.approx([0.0, 0.0, 0.0], abs=0.1)
    assert after - before == pytest.approx([1.0, 1.0, 1.0], abs=0.1)


def test_offset_grid_keeps_calibration_offset_in_trim_range():
    parameters = Parameters(offset_mv=1.2, cal_offset_mv=0.2)
    offsets = modelbench.calibration_offsets(parameters)
    assert offsets[-1] == pytest.approx(1.2)
    calibration = offsets - parameters.mode_gap_mv
    assert offsets.min() >= -12.0 and offsets.max() <= 12.0
    assert calibration.min() >= -parameters.shift_mv(63) - 1e-9
    assert calibration.max() <= -parameters.shift_mv(0) + 1e-9
