# ============================================================================
# test_sp.py  tests of the sp bench's measurement script
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import sp

CASES = Path(__file__).parent / "cases"


def known():
    return sp.read_network(CASES / "known_low.s2p"), sp.read_network(CASES / "known_high.s2p")


def test_known_two_port():
    result = sp.figures(*known())
    assert result["s21_low_db"] == pytest.approx(20 * np.log10(8), abs=1e-6)
    assert result["s21_high_db"] == pytest.approx(20.0, abs=1e-6)
    assert result["s11_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-6)
    assert result["s11_low_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-6)
    assert result["s11_high_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-6)
    assert result["select_low_db"] == pytest.approx(20 * np.log10(12 / 4), abs=1e-6)
    assert result["select_high_db"] == pytest.approx(20 * np.log10(16 / 2), abs=1e-6)
    assert result["peak_low_ghz"] == pytest.approx(5.25)
    assert result["peak_high_ghz"] == pytest.approx(5.75)
    assert result["s12_low_db"] == pytest.approx(-60.0)
    assert result["s22_high_db"] == pytest.approx(20 * np.log10(0.5))


def test_mu_of_known_two_port():
    # lowest where S21 peaks: 0.96 / (0.2904 + 0.012) and 0.84 / (0.4264 + 0.016)
    low, high = known()
    assert sp.mu(low).min() == pytest.approx(0.96 / 0.3024)
    assert sp.mu(high).min() == pytest.approx(0.84 / 0.4424)
    assert sp.figures(low, high)["mu_min"] == pytest.approx(0.84 / 0.4424)


def test_mu_of_attenuator_and_of_unstable_amplifier():
    frequency = skrf.Frequency(0.1, 20, 3, unit="GHz")
    pad = skrf.Network(frequency=frequency, s=np.tile([[0, 0.5], [0.5, 0]], (3, 1, 1)), z0=50)
    amplifier = skrf.Network(frequency=frequency, s=np.tile([[0, 0.1], [20, 0]], (3, 1, 1)), z0=50)
    assert sp.mu(pad) == pytest.approx(np.full(3, 4.0))
    assert sp.mu(amplifier) == pytest.approx(np.full(3, 0.5))


def test_worst_match_and_mu_in_both_orders():
    low, high = known()
    forward = sp.figures(low, high)
    backward = sp.figures(high, low)
    for name in ("s11_db", "mu_min"):
        assert forward[name] == pytest.approx(backward[name])


def test_worst_picks():
    assert sp.worst([3.0, -1.0], min) == -1.0
    assert sp.worst([-1.0, 3.0], min) == -1.0
    assert sp.worst([-7.0, -12.0], max) == -7.0
    assert sp.worst([-12.0, -7.0], max) == -7.0
    with pytest.raises(sp.MeasureError):
        sp.worst([], min)
    with pytest.raises(sp.MeasureError):
        sp.worst([1.0, float("nan")], min)


def test_band_edge_is_interpolated():
    low, _ = known()
    # |S21| is 10 at 5.15 GHz and 12 at 5.25 GHz, so 11 at 5.2 GHz
    assert abs(sp.at(low, low.s[:, 1, 0], 5.2e9)[0]) == pytest.approx(11.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sp.MeasureError):
        sp.read_network(tmp_path / "lna_low.s2p")
    assert sp.main([str(tmp_path)]) != 0


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "garbled.s2p", tmp_path / "lna_low.s2p")
    shutil.copy(CASES / "known_high.s2p", tmp_path / "lna_high.s2p")
    with pytest.raises(sp.MeasureError):
        sp.read_network(tmp_path / "lna_low.s2p")
    assert sp.main([str(tmp_path)]) != 0


def test_short_sweep_fails():
    low, high = known()
    with pytest.raises(sp.MeasureError):
        sp.figures(low["5-6ghz"], high["5-6ghz"])


def test_main_prints_figures(tmp_path, capsys):
    copy_four(tmp_path)
    assert sp.main([str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["s21_high_db"]) == pytest.approx(20.0, abs=1e-3)
    assert float(lines["select_low_db"]) == pytest.approx(9.5424, abs=1e-3)


# ----------------------------------------------------------------------------
# Low gain
# ----------------------------------------------------------------------------

def known_low_gain():
    return sp.read_network(CASES / "known_low_gain_low.s2p"), sp.read_network(CASES / "known_low_gain_high.s2p")


def test_gain_step_of_known_two_ports():
    # low gain is an eighth of high gain in the lower setting, a fifth in the upper
    result = sp.low_gain_figures(*known(), *known_low_gain())
    assert result["step_low_db"] == pytest.approx(20 * np.log10(8), abs=1e-6)
    assert result["step_high_db"] == pytest.approx(20 * np.log10(5), abs=1e-6)


def test_gain_step_in_both_orders():
    low, high = known()
    low_gain_low, low_gain_high = known_low_gain()
    swapped = sp.low_gain_figures(low_gain_low, low_gain_high, low, high)
    assert swapped["step_low_db"] == pytest.approx(-20 * np.log10(8), abs=1e-6)
    assert swapped["step_high_db"] == pytest.approx(-20 * np.log10(5), abs=1e-6)


def test_low_gain_match_stability_and_peaks():
    # mu is lowest where S21 peaks: 0.9375 / (0.281625 + 0.0015) and 0.8775 / (0.43987 + 0.0032)
    low, high = known()
    low_gain_low, low_gain_high = known_low_gain()
    result = sp.low_gain_figures(low, high, low_gain_low, low_gain_high)
    assert sp.mu(low_gain_low).min() == pytest.approx(0.9375 / 0.283125)
    assert result["mu_low_gain_min"] == pytest.approx(0.8775 / 0.44307)
    assert result["s11_low_gain_db"] == pytest.approx(20 * np.log10(0.35), abs=1e-6)
    assert result["peak_low_gain_low_ghz"] == pytest.approx(5.25)
    assert result["peak_low_gain_high_ghz"] == pytest.approx(5.75)
    assert result["peak_s21_low_gain_low_db"] == pytest.approx(20 * np.log10(1.5), abs=1e-6)
    assert result["peak_s21_low_gain_high_db"] == pytest.approx(20 * np.log10(3.2), abs=1e-6)


def test_low_gain_worst_in_both_orders():
    low, high = known()
    low_gain_low, low_gain_high = known_low_gain()
    forward = sp.low_gain_figures(low, high, low_gain_low, low_gain_high)
    backward = sp.low_gain_figures(high, low, low_gain_high, low_gain_low)
    for name in ("s11_low_gain_db", "mu_low_gain_min"):
        assert forward[name] == pytest.approx(backward[name])


def copy_four(folder):
    for name in ("low", "high", "low_gain_low", "low_gain_high"):
        shutil.copy(CASES / f"known_{name}.s2p", folder / f"lna_{name}.s2p")


def test_missing_low_gain_file_fails(tmp_path):
    copy_four(tmp_path)
    (tmp_path / "lna_low_gain_high.s2p").unlink()
    assert sp.main([str(tmp_path)]) != 0


def test_garbled_low_gain_file_fails(tmp_path):
    copy_four(tmp_path)
    shutil.copy(CASES / "garbled.s2p", tmp_path / "lna_low_gain_low.s2p")
    assert sp.main([str(tmp_path)]) != 0


def test_main_prints_low_gain_figures(tmp_path, capsys):
    copy_four(tmp_path)
    assert sp.main([str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["step_low_db"]) == pytest.approx(18.0618, abs=1e-3)
    assert float(lines["step_high_db"]) == pytest.approx(13.9794, abs=1e-3)
    assert float(lines["s21_high_db"]) == pytest.approx(20.0, abs=1e-3)
