# ============================================================================
# test_model.py  tests of the model bench's fits and readings
# ============================================================================

import math

import numpy as np
import pytest

from measure import model

CASES = model.Path(__file__).parent / "cases"
PORTS = {"gin": 18e-3, "cin": 0.23e-12, "rout": 25.0}


def two_tone_output(g1, g3, amplitude, tones, step=2.5e-12, extra=None):
    """Samples of g1 x + g3 x^3 for two equal tones, from 0 over 1.01 us."""
    time = np.arange(int(round(1.01e-6 / step)) + 1) * step
    x = amplitude * (np.cos(2 * np.pi * tones[0] * time) + np.cos(2 * np.pi * tones[1] * time))
    y = g1 * x + g3 * x ** 3
    if extra is not None:
        y = y + extra(time)
    return time, y


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_cubic_iip3_known_value():
    # g1 50 mS, g3 -0.5 A/V^3: k = -7.5 /V^2, A^2 = 1/7.5 V^2 at the input;
    # half of it reaches the input, so the EMF is 0.7303 V: +1.249 dBm
    k = 3 / 4 * -0.5 / 50e-3
    assert k == pytest.approx(-7.5)
    assert model.cubic_iip3_dbm(k, 0.5) == pytest.approx(10 * math.log10(4 / 7.5 / 0.4), abs=1e-9)
    assert model.cubic_iip3_dbm(k, 0.5) == pytest.approx(1.249, abs=1e-3)
    # an expansive cubic of the same size has the same intercept
    assert model.cubic_iip3_dbm(-k, 0.5) == pytest.approx(model.cubic_iip3_dbm(k, 0.5))


def test_two_tone_of_a_known_cubic():
    g1, g3, transfer = 50e-3, -0.5, 0.5
    # at -50 dBm the fundamental's own compression, 3 k A^2, is 2e-5 dB
    tone_dbm = -50.0
    amplitude = model.emf_amplitude(tone_dbm) * transfer
    time, y = two_tone_output(g1, g3, amplitude, model.TWO_TONES["low"])
    measured = model.two_tone_iip3_dbm(time, y, model.TWO_TONES["low"], tone_dbm)
    assert measured == pytest.approx(model.cubic_iip3_dbm(3 / 4 * g3 / g1, transfer), abs=1e-4)
    assert measured == pytest.approx(1.249, abs=1e-3)


def test_cubic_fit_from_a_single_tone_sweep():
    # the fundamental of g1 v + g3 v^3 is g1 A (1 + k A^2)
    k, transfer = -7.5, 0.5
    levels = [-40, -31, -28, -25, -22, -19, -16]
    sweep = []
    for level in levels:
        amplitude = model.emf_amplitude(level) * transfer
        sweep.append((level, 17.0 + 20 * math.log10(1 + k * amplitude ** 2)))
    fitted = model.fit_cubic(sweep, transfer)
    assert fitted == pytest.approx(k, rel=1e-9)
    assert model.cubic_iip3_dbm(fitted, transfer) == pytest.approx(1.249, abs=1e-3)


def test_cubic_fit_stops_where_compression_is_no_longer_cubic():
    transfer = 0.5
    sweep = [(-40, 17.0), (-31, 16.98), (-28, 16.96), (-25, 16.92), (-22, 16.2), (-19, 10.0)]
    # only -31, -28 and -25 dBm lie within 0.5 dB of the small-signal gain
    reference = model.emf_amplitude(-40) * transfer
    ratio = np.array([10 ** (-drop / 20) for drop in (0.02, 0.04, 0.08)])
    x = np.array([model.emf_amplitude(level) * transfer for level in (-31, -28, -25)]) ** 2 - ratio * reference ** 2
    y = ratio - 1
    assert model.fit_cubic(sweep, transfer) == pytest.approx(np.dot(x, y) / np.dot(x, x))


def test_tank_of_known_l_r_c():
    frequency = np.linspace(4.5e9, 6.5e9, 401)
    s21 = model.model_s21(frequency, g1=60e-3, r=180.0, c=1.3e-12, **PORTS)
    tank = model.fit_tank(frequency, s21, model.BANDS["low"], PORTS)
    assert tank["g1"] == pytest.approx(60e-3, rel=1e-5)
    assert tank["r"] == pytest.approx(180.0, rel=1e-5)
    assert tank["c"] == pytest.approx(1.3e-12, rel=1e-5)
    assert tank["f0"] == pytest.approx(1 / (2 * math.pi * math.sqrt(model.TANK_L * 1.3e-12)), rel=1e-6)
    assert tank["rms_db"] < 1e-6


def test_peak_in_band_includes_its_edges():
    frequency = np.linspace(4.5e9, 6.5e9, 201)
    s21 = model.model_s21(frequency, g1=60e-3, r=180.0, c=1.0e-12, **PORTS)
    # resonance near 5.93 GHz, above the upper band: its peak is at 5.825 GHz
    edge = model.model_s21(np.array([5.825e9]), g1=60e-3, r=180.0, c=1.0e-12, **PORTS)
    assert model.band_peak_db(frequency, s21, model.BANDS["high"]) == pytest.approx(20 * math.log10(abs(edge[0])), abs=0.02)


# ----------------------------------------------------------------------------
# Unequal settings and sides, in both orders
# ----------------------------------------------------------------------------

def test_settings_keep_their_own_tanks():
    frequency = np.linspace(4.5e9, 6.5e9, 401)
    low = model.model_s21(frequency, g1=60e-3, r=180.0, c=1.3e-12, **PORTS)
    high = model.model_s21(frequency, g1=70e-3, r=200.0, c=1.0e-12, **PORTS)
    fits = {name: model.fit_tank(frequency, trace, model.BANDS[name], PORTS) for name, trace in (("low", low), ("high", high))}
    assert fits["low"]["c"] == pytest.approx(1.3e-12, rel=1e-4)
    assert fits["high"]["c"] == pytest.approx(1.0e-12, rel=1e-4)
    assert fits["high"]["g1"] == pytest.approx(70e-3, rel=1e-4)


def test_model_ac_columns_in_both_orders(tmp_path):
    rows = "\n".join(f"{5e9 + i * 1e8:.6e} 1.0 0.0 3.0 0.0" for i in range(11))
    (tmp_path / "a.txt").write_text(rows + "\n")
    frequency, s21 = model.read_model_ac(tmp_path / "a.txt")
    assert model.band_peak_db(frequency, s21["low"], model.BANDS["low"]) == pytest.approx(0.0)
    assert model.band_peak_db(frequency, s21["high"], model.BANDS["high"]) == pytest.approx(20 * math.log10(3))
    swapped = "\n".join(f"{5e9 + i * 1e8:.6e} 3.0 0.0 1.0 0.0" for i in range(11))
    (tmp_path / "b.txt").write_text(swapped + "\n")
    frequency, s21 = model.read_model_ac(tmp_path / "b.txt")
    assert model.band_peak_db(frequency, s21["low"], model.BANDS["low"]) == pytest.approx(20 * math.log10(3))
    assert model.band_peak_db(frequency, s21["high"], model.BANDS["high"]) == pytest.approx(0.0)


@pytest.mark.parametrize("side", [0, 1])
def test_two_tone_takes_the_worse_side(side):
    # an extra product on one side only, 10 dB above the cubic's, lowers that side's IIP3 by 5 dB
    g1, g3, transfer, tone_dbm = 50e-3, -0.5, 0.5, -30.0
    tones = model.TWO_TONES["high"]
    amplitude = model.emf_amplitude(tone_dbm) * transfer
    product = (2 * tones[0] - tones[1], 2 * tones[1] - tones[0])[side]
    im3 = 3 / 4 * abs(g3) * amplitude ** 3
    extra = lambda t: 9 * im3 * np.cos(2 * np.pi * product * t)
    time, y = two_tone_output(g1, g3, amplitude, tones, extra=extra)
    clean = model.cubic_iip3_dbm(3 / 4 * g3 / g1, transfer)
    # the extra term adds in phase with the cubic's product (-0.75 |g3| A^3 cos): 8 times its size
    assert model.two_tone_iip3_dbm(time, y, tones, tone_dbm) == pytest.approx(clean - 10 * math.log10(8), abs=0.01)


# ----------------------------------------------------------------------------
# Missing or garbled input fails
# ----------------------------------------------------------------------------

def test_missing_model_output(tmp_path):
    with pytest.raises(model.MeasureError, match="no such file"):
        model.read_model_ac(tmp_path / "model_ac.txt")


def test_garbled_model_output():
    with pytest.raises(model.MeasureError):
        model.read_model_ac(CASES / "model_ac_garbled.txt")


def test_short_two_tone_window():
    time, y = two_tone_output(50e-3, -0.5, 1e-3, model.TWO_TONES["low"])
    keep = time < 0.9e-6
    with pytest.raises(model.MeasureError, match="samples in the window"):
        model.two_tone_iip3_dbm(time[keep], y[keep], model.TWO_TONES["low"], -30.0)


def test_uneven_samples():
    time = np.array([0.0, 1e-12, 3e-12, 4e-12])
    with pytest.raises(model.MeasureError, match="not uniform"):
        model.two_tone_iip3_dbm(time, np.zeros(4), model.TWO_TONES["low"], -30.0)


def test_no_cubic_region():
    with pytest.raises(model.MeasureError, match="fewer than two levels"):
        model.fit_cubic([(-40, 17.0), (-31, 16.0), (-28, 15.0)], 0.5)


def test_no_cubic_term():
    with pytest.raises(model.MeasureError, match="unbounded"):
        model.cubic_iip3_dbm(0.0, 0.5)


def test_deck_without_the_core(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include ../circuits/lna.sp\n.end\n")
    with pytest.raises(model.MeasureError, match="does not include lna_core.sp"):
        model.transistor_deck(deck, "header.spice", "cells.spice")


def test_deck_takes_signoffs_core(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("* title\n.include ../circuits/lna_core.sp\n.include fixture.sp\n.end\n")
    text = model.transistor_deck(deck, "/run/header.spice", "/run/cells.spice")
    assert text.splitlines()[:4] == ["* title", ".include /run/header.spice", ".include /run/cells.spice",
                                     f".include {(tmp_path / 'benches' / 'fixture.sp').resolve()}"]


def test_bench_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "not set" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Compiled model against its equations
# ----------------------------------------------------------------------------

def test_compiled_model_follows_its_equations(tmp_path):
    root = model.Path(__file__).resolve().parents[1]
    osdi = root / "build/model/lna.osdi"
    assert osdi.is_file(), "make model builds the compiled model"
    model.shutil.copy(osdi, tmp_path / "lna.osdi")
    values = {"gin": 18e-3, "cin": 0.23e-12, "rout": 25.0, "l": model.TANK_L,
              "g1_low": 60e-3, "g1_high": 70e-3, "g3_low": -4.0, "g3_high": -2.0,
              "r_low": 180.0, "r_high": 200.0, "c_low": 1.3e-12, "c_high": 1.0e-12}
    card = " ".join(f"{name}={value:.8g}" for name, value in values.items())
    (tmp_path / "model_params.spice").write_text(
        f".param vdd = 2.0\n.param tone_amp = {model.emf_amplitude(model.TWO_TONE_DBM):.8g}\n"
        f".model lnam lna_model {card}\n")

    model.simulate((root / "benches/model_ac.sp").read_text(), "model_ac.sp", tmp_path)
    frequency, s21 = model.read_model_ac(tmp_path / "model_ac.txt")
    for setting in model.SETTINGS:
        expected = model.model_s21(frequency, values["gin"], values["cin"], values["rout"],
                                   values[f"g1_{setting}"], values[f"r_{setting}"], values[f"c_{setting}"])
        assert np.max(np.abs(20 * np.log10(np.abs(s21[setting] / expected)))) < 1e-3

    model.simulate((root / "benches/model_twotone.sp").read_text(), "model_twotone.sp", tmp_path)
    waves = model.read_columns(tmp_path / "model_twotone.txt", 3)
    for index, setting in enumerate(model.SETTINGS):
        transfer = abs(model.input_transfer(values["gin"], values["cin"], model.TWO_TONES[setting][0]))
        expected = model.cubic_iip3_dbm(0.75 * values[f"g3_{setting}"] / values[f"g1_{setting}"], transfer)
        measured = model.two_tone_iip3_dbm(waves[:, 0], waves[:, 1 + index], model.TWO_TONES[setting],
                                           model.TWO_TONE_DBM)
        assert measured == pytest.approx(expected, abs=0.1)
