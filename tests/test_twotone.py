# ============================================================================
# test_twotone.py  tests of the two-tone bench's script
# ============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import model, twotone

CASES = Path(__file__).parent / "cases"
TONES, TONE_DBM, START, WINDOW = twotone.deck_settings(twotone.DECK)
STEP = 2e-12
# amplitude at the cubic's input over the source EMF
TRANSFER = 0.5
G1 = 50e-3
G3 = {"low": -0.5, "high": -2.0}


def write_run(path, stop=START + WINDOW + 1e-9, extra=None):
    """The bench's table for g1 x + g3 x^3 in each setting, plus extra(t) in the lower."""
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    amplitude = model.emf_amplitude(TONE_DBM) * TRANSFER
    columns = [time]
    for setting in twotone.SETTINGS:
        f1, f2 = TONES[setting]
        x = amplitude * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
        columns.append(G1 * x + G3[setting] * x ** 3)
    if extra is not None:
        columns[1] = columns[1] + extra(time)
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def exact_iip3(g1, g3):
    # each tone of amplitude A comes out as g1 A + 9/4 g3 A^3, each product as 3/4 |g3| A^3
    amplitude = model.emf_amplitude(TONE_DBM) * TRANSFER
    return TONE_DBM + 10 * math.log10(abs(g1 + 9 / 4 * g3 * amplitude ** 2) / (3 / 4 * abs(g3) * amplitude ** 2))


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_window_holds_whole_periods():
    assert WINDOW == pytest.approx(200e-9)
    assert TONE_DBM == -30
    for f1, f2 in TONES.values():
        assert f2 - f1 == pytest.approx(10e6)
        for frequency in (f1, f2, 2 * f1 - f2, 2 * f2 - f1):
            periods = frequency * WINDOW
            assert periods == pytest.approx(round(periods), abs=1e-6)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_cubic(tmp_path, capsys):
    write_run(tmp_path / twotone.TABLE)
    assert twotone.main([str(tmp_path)]) == 0
    result = printed(capsys.readouterr().out)
    assert list(result) == ["iip3_low_dbm", "iip3_high_dbm"]
    for setting in twotone.SETTINGS:
        figure = result[f"iip3_{setting}_dbm"]
        assert figure == pytest.approx(exact_iip3(G1, G3[setting]), abs=1e-4)
        # the tones' own compression, 9/4 g3 A^2 against g1, costs at most 0.04 dB here
        assert figure == pytest.approx(model.cubic_iip3_dbm(3 / 4 * G3[setting] / G1, TRANSFER), abs=0.04)
    assert result["iip3_low_dbm"] == pytest.approx(1.239, abs=1e-3)
    assert result["iip3_high_dbm"] == pytest.approx(-4.811, abs=1e-3)


def test_exact_to_the_printed_digits(tmp_path):
    data = np.loadtxt(write_run(tmp_path / twotone.TABLE))
    for index, setting in enumerate(twotone.SETTINGS):
        figure = model.two_tone_iip3_dbm(data[:, 0], data[:, 1 + index], TONES[setting], TONE_DBM,
                                         start=START, window=WINDOW)
        assert figure == pytest.approx(exact_iip3(G1, G3[setting]), abs=1e-6)


def test_settling_before_the_window_is_not_read(tmp_path, capsys):
    # a large product term that dies out before the window leaves the figure alone
    product = 2 * TONES["low"][0] - TONES["low"][1]
    extra = lambda t: np.where(t < START - STEP / 2, 0.1 * np.cos(2 * np.pi * product * t), 0.0)
    write_run(tmp_path / twotone.TABLE, extra=extra)
    assert twotone.main([str(tmp_path)]) == 0
    assert printed(capsys.readouterr().out)["iip3_low_dbm"] == pytest.approx(exact_iip3(G1, G3["low"]), abs=1e-4)


# ----------------------------------------------------------------------------
# Missing or garbled input fails
# ----------------------------------------------------------------------------

def test_missing_run(tmp_path, capsys):
    assert twotone.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "no such file" in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("case, message", [("twotone_garbled.txt", ""),
                                           ("twotone_one_setting.txt", "expected 3 columns")])
def test_garbled_run(tmp_path, capsys, case, message):
    shutil.copy(CASES / case, tmp_path / twotone.TABLE)
    assert twotone.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


def test_run_stopped_inside_the_window(tmp_path, capsys):
    write_run(tmp_path / twotone.TABLE, stop=START + WINDOW / 2)
    assert twotone.main([str(tmp_path)]) == 1
    assert "samples in the window" in capsys.readouterr().err


def test_value_not_finite(tmp_path, capsys):
    path = write_run(tmp_path / twotone.TABLE)
    lines = path.read_text().splitlines()
    lines[-5] = lines[-5].split()[0] + " nan 0.0"
    path.write_text("\n".join(lines) + "\n")
    assert twotone.main([str(tmp_path)]) == 1
    assert "not finite" in capsys.readouterr().err


def test_deck_without_its_window(tmp_path, capsys):
    deck = tmp_path / "twotone.sp"
    deck.write_text(twotone.DECK.read_text().replace(".param twindow", "* .param twindow"))
    write_run(tmp_path / twotone.TABLE)
    assert twotone.main([str(tmp_path), "--deck", str(deck)]) == 1
    assert "no .param twindow" in capsys.readouterr().err
