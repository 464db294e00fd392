# ============================================================================
# test_compression.py  tests of the compression bench's script
# ============================================================================

import math
import shutil
from pathlib import Path

import pytest

from measure import compression

CASES = Path(__file__).parent / "cases"


def test_known_sweep():
    # low crosses between 0.8 dB at -22 and 1.6 dB at -19 dBm,
    # high between 0.8 dB at -19 and 1.8 dB at -16 dBm
    result, errors = compression.figures(compression.read_table(CASES / "compression_known.txt"))
    assert errors == []
    low = -22 + 3 * math.log(1 / 0.8) / math.log(1.6 / 0.8)
    high = -19 + 3 * math.log(1 / 0.8) / math.log(1.8 / 0.8)
    assert result["p1db_low_dbm"] == pytest.approx(low)
    assert result["p1db_high_dbm"] == pytest.approx(high)
    assert result["p1db_low_dbm"] == pytest.approx(-21.034, abs=1e-3)
    assert result["p1db_high_dbm"] == pytest.approx(-18.174, abs=1e-3)
    assert result["op1db_low_dbm"] == pytest.approx(low + 19.0)
    assert result["op1db_high_dbm"] == pytest.approx(high + 17.0)
    assert result["gain_low_small_signal_db"] == 20.0
    assert result["gain_high_minus25_db"] == 17.8


def test_cubic_compression_is_exact():
    # a drop growing tenfold each 10 dB, as a cubic term gives, reaches 1 dB at -20 dBm
    sweep = [(level, 15.0 - 10 ** ((level + 20) / 10)) for level in (-40, -27, -24, -18, -15)]
    sweep[0] = (-40, 15.0)
    assert compression.compression_point(sweep) == pytest.approx(-20.0, abs=1e-9)


def test_linear_where_the_gain_first_rises():
    sweep = [(-40, 20.0), (-30, 20.2), (-20, 18.8)]
    assert compression.compression_point(sweep) == pytest.approx(-30 + 10 * 1.2 / 1.4)


def test_level_order_does_not_matter(tmp_path):
    lines = (CASES / "compression_known.txt").read_text().splitlines()
    (tmp_path / "compression.txt").write_text("\n".join(reversed(lines)) + "\n")
    forward, _ = compression.figures(compression.read_table(CASES / "compression_known.txt"))
    backward, _ = compression.figures(compression.read_table(tmp_path / "compression.txt"))
    assert forward == backward


def test_no_point_within_the_sweep():
    result, errors = compression.figures(compression.read_table(CASES / "compression_short.txt"))
    assert "p1db_high_dbm" not in result
    assert "op1db_high_dbm" not in result
    assert result["p1db_low_dbm"] == pytest.approx(-30 + 10 * math.log(1 / 0.2) / math.log(1.5 / 0.2))
    assert len(errors) == 1 and errors[0].startswith("high:")


def test_main_fails_and_prints_no_missing_point(tmp_path, capsys):
    shutil.copy(CASES / "compression_short.txt", tmp_path / "compression.txt")
    shutil.copy(CASES / "compression_stress_known.txt", tmp_path / "compression_stress.txt")
    assert compression.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "p1db_low_dbm = " in out
    assert "p1db_high_dbm" not in out


def test_main_prints_both_points(tmp_path, capsys):
    shutil.copy(CASES / "compression_known.txt", tmp_path / "compression.txt")
    shutil.copy(CASES / "compression_stress_known.txt", tmp_path / "compression_stress.txt")
    assert compression.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "p1db_low_dbm = -21.0342" in out
    assert "p1db_high_dbm = -18.1745" in out
    assert "vce_max_input_v = 1.4900" in out
    assert "mos_gate_max_input_v = 2.9700" in out


def test_missing_setting_fails():
    result, errors = compression.figures({"low": [(-40, 20.0), (-20, 18.0)]})
    assert "p1db_low_dbm" in result
    assert errors == ["high: no levels"]


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(compression.MeasureError):
        compression.read_table(tmp_path / "compression.txt")
    with pytest.raises(compression.MeasureError):
        compression.read_table(CASES / "compression_garbled.txt")
    (tmp_path / "twice.txt").write_text("low -40 20\nlow -40 19\n")
    with pytest.raises(compression.MeasureError):
        compression.read_table(tmp_path / "twice.txt")
    (tmp_path / "nan.txt").write_text("low -40 nan\n")
    with pytest.raises(compression.MeasureError):
        compression.read_table(tmp_path / "nan.txt")
    assert compression.main([str(tmp_path)]) == 1


def test_level_names():
    assert compression.level_name(-40) == "minus40"
    assert compression.level_name(-27.5) == "minus27p5"
    assert compression.level_name(3) == "3"


# ----------------------------------------------------------------------------
# Device stress per level
# ----------------------------------------------------------------------------

def stress_lines(values):
    """Table lines of {(setting, level): {group: volts}}, every group filled in."""
    lines = []
    for (setting, level), given in values.items():
        for group in compression.HBT_GROUPS + compression.MOS_GROUPS:
            lines.append(f"{setting} {level} {group} {given.get(group, 0.5)}")
    return "\n".join(lines) + "\n"


def test_known_stress():
    result = compression.stress_figures(compression.read_stress(CASES / "compression_stress_known.txt"))
    assert result["vce_max_input_v"] == pytest.approx(1.49)
    assert result["mos_gate_max_input_v"] == pytest.approx(2.97)
    assert result["vce_q2_low_max_input_v"] == pytest.approx(1.47)
    assert result["vce_q4_high_max_input_v"] == pytest.approx(1.49)
    assert result["vce_ref_high_max_input_v"] == pytest.approx(1.07)
    assert result["mos_switched_low_max_input_v"] == pytest.approx(2.93)
    assert result["mos_fixed_high_max_input_v"] == pytest.approx(2.97)
    assert result["vce_low_minus25_v"] == pytest.approx(1.38)
    assert result["vce_high_minus25_v"] == pytest.approx(1.41)
    assert result["vce_low_minus22_v"] == pytest.approx(1.47)
    assert result["mos_gate_high_minus25_v"] == pytest.approx(2.69)
    assert result["mos_gate_low_minus25_v"] == pytest.approx(2.71)


@pytest.mark.parametrize("first, second", [(1.6, 1.2), (1.2, 1.6)])
def test_worst_over_groups_in_both_orders(tmp_path, first, second):
    path = tmp_path / "compression_stress.txt"
    path.write_text(stress_lines({("low", -22): {"q2": first, "q4": second},
                                  ("high", -22): {"q2": 0.9, "q4": 0.8}}))
    result = compression.stress_figures(compression.read_stress(path))
    assert result["vce_max_input_v"] == pytest.approx(max(first, second))
    assert result["vce_q2_low_max_input_v"] == pytest.approx(first)
    assert result["vce_q4_low_max_input_v"] == pytest.approx(second)


@pytest.mark.parametrize("low, high", [(2.4, 3.1), (3.1, 2.4)])
def test_worst_over_settings_in_both_orders(tmp_path, low, high):
    path = tmp_path / "compression_stress.txt"
    path.write_text(stress_lines({("low", -22): {"q3": low - 1, "mos_fixed": low},
                                  ("high", -22): {"q3": high - 1, "mos_fixed": high}}))
    stress = compression.read_stress(path)
    result = compression.stress_figures(stress)
    assert result["vce_max_input_v"] == pytest.approx(max(low, high) - 1)
    assert result["mos_gate_max_input_v"] == pytest.approx(max(low, high))
    assert compression.worst(stress, -22, ("mos_fixed",))[1] == ("low" if low > high else "high")


def test_worst_at_the_stated_level_only(tmp_path):
    path = tmp_path / "compression_stress.txt"
    path.write_text(stress_lines({("low", -25): {"q2": 1.9}, ("high", -25): {"q2": 1.8},
                                  ("low", -22): {"q2": 1.3}, ("high", -22): {"q2": 1.4}}))
    result = compression.stress_figures(compression.read_stress(path))
    assert result["vce_max_input_v"] == pytest.approx(1.4)
    assert result["vce_low_minus25_v"] == pytest.approx(1.9)


def test_stated_level_missing_fails(tmp_path):
    path = tmp_path / "compression_stress.txt"
    path.write_text(stress_lines({("low", -25): {}, ("high", -25): {}}))
    with pytest.raises(compression.MeasureError):
        compression.stress_figures(compression.read_stress(path))
    path.write_text(stress_lines({("low", -22): {}}))
    with pytest.raises(compression.MeasureError):
        compression.stress_figures(compression.read_stress(path))


@pytest.mark.parametrize("text", [
    "",
    "low -22 q2\n",
    "low -22 q2 1.2 V\n",
    "low -22 q2 one\n",
    "low -22 q2 nan\n",
    "low -22 q5 1.2\n",
    "middle -22 q2 1.2\n",
    "low -22 q2 $&value\n",
])
def test_garbled_stress_fails(tmp_path, text):
    path = tmp_path / "compression_stress.txt"
    path.write_text(text)
    with pytest.raises(compression.MeasureError):
        compression.read_stress(path)


def test_missing_stress_fails(tmp_path, capsys):
    with pytest.raises(compression.MeasureError):
        compression.read_stress(tmp_path / "compression_stress.txt")
    path = tmp_path / "compression_stress.txt"
    full = stress_lines({("low", -22): {}, ("high", -22): {}})
    path.write_text("\n".join(line for line in full.splitlines() if " ref " not in line or "high" in line) + "\n")
    with pytest.raises(compression.MeasureError, match="lacks ref"):
        compression.read_stress(path)
    path.write_text(full + "low -22 q2 0.7\n")
    with pytest.raises(compression.MeasureError, match="twice"):
        compression.read_stress(path)
    path.unlink()
    shutil.copy(CASES / "compression_known.txt", tmp_path / "compression.txt")
    assert compression.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "p1db_low_dbm = " in out
    assert "vce_max_input_v" not in out
