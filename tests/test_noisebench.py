import math

import numpy as np
import pytest

from olenta import dcbench, noisebench

BOLTZMANN = 1.380649e-23


def write_run(folder, log_lines, density=1e-6):
    (folder / 'run.log').write_text('\n'.join(log_lines) + '\n')
    freq = np.logspace(1, 3, 41)
    np.savetxt(folder / 'noise_density.txt', np.column_stack([freq, np.full_like(freq, density)]))


GOOD = ['temp_c = 27', 'cs1_f = 2e-12', 'p1_sampled_v = 100e-6', 'p2_sampled_v = 200e-6', 'bias_ok = 1']


def test_known_parts(tmp_path):
    write_run(tmp_path, GOOD)
    parts = noisebench.estimate(str(tmp_path))

    kt = BOLTZMANN * 300.15
    assert parts['ktc_uv'] == pytest.approx(1e6 * math.sqrt(4 * kt / 2e-12 / 500), rel=1e-6)
    assert parts['sampled_uv'] == pytest.approx(1e6 * math.sqrt((100e-6**2 + 200e-6**2) / 500), rel=1e-6)
    total = math.sqrt(parts['cds_uv']**2 + parts['ktc_uv']**2 + parts['sampled_uv']**2)
    assert parts['inband_uv'] == pytest.approx(total, rel=1e-9)


def test_cds_part_is_shaped(tmp_path):
    # A flat 1 uV/rtHz density over 10 Hz to 1 kHz is about 31 uV unshaped; the CDS
    # transfer at f/fs of 1e-3 takes it below 0.1 uV.
    write_run(tmp_path, GOOD)
    assert 0 < noisebench.estimate(str(tmp_path))['cds_uv'] < 0.1


def test_phases_enter_in_either_order(tmp_path):
    swapped = ['temp_c = 27', 'cs1_f = 2e-12', 'p1_sampled_v = 200e-6', 'p2_sampled_v = 100e-6', 'bias_ok = 1']
    write_run(tmp_path, GOOD)
    first = noisebench.estimate(str(tmp_path))
    write_run(tmp_path, swapped)
    assert noisebench.estimate(str(tmp_path))['sampled_uv'] == pytest.approx(first['sampled_uv'])


def test_failed_bias_check_gives_no_figure(tmp_path):
    write_run(tmp_path, [line for line in GOOD if not line.startswith('bias_ok')])
    with pytest.raises(ValueError, match='bias_ok'):
        noisebench.estimate(str(tmp_path))


def test_missing_density_fails(tmp_path):
    write_run(tmp_path, GOOD)
    (tmp_path / 'noise_density.txt').unlink()
    with pytest.raises(OSError):
        noisebench.estimate(str(tmp_path))


def test_garbled_density_fails(tmp_path):
    write_run(tmp_path, GOOD)
    (tmp_path / 'noise_density.txt').write_text('10 1e-6\n100 abc\n')
    with pytest.raises(ValueError):
        noisebench.estimate(str(tmp_path))


def test_main_reports_failure(tmp_path, capsys):
    assert noisebench.main(['noisebench', str(tmp_path)]) == 1
    assert capsys.readouterr().out == ''


def test_dcbench_needs_its_environment(monkeypatch, capsys):
    for name in ['SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD']:
        monkeypatch.delenv(name, raising=False)
    assert dcbench.main() == 1
    assert 'is not set' in capsys.readouterr().err
