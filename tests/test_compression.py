# ============================================================================
# test_compression.py  tests of the compression benches' script
# ============================================================================

import math
import shutil
from pathlib import Path

import pytest

from measure import compression

CASES = Path(__file__).parent / "cases"


def sweep_lines(sweeps):
    """Table lines of {sweep: [(level, gain)]}."""
    return "".join(f"{sweep} {level} {gain}\n" for sweep, points in sweeps.items() for level, gain in points)


def cubic_sweep(small_signal, p1db):
    """Levels from -40 to -10 dBm with the drop of a cubic term, 1 dB at p1db."""
    return [(level, small_signal - (0 if level == -40 else 10 ** ((level - p1db) / 10)))
            for level in (-40, -31, -28, -25, -22, -19, -16, -13, -10)]


# ----------------------------------------------------------------------------
# 1-dB points
# ----------------------------------------------------------------------------

def test_known_sweep():
    # low crosses between 0.8 dB at -22 and 1.6 dB at -19 dBm, low_edge
    # between 0.6 dB at -25 and 1.5 dB at -22 dBm, high between 0.8 dB at
    # -19 and 1.8 dB at -16 dBm, high_edge between 0.5 and 1.5 dB there
    result, errors = compression.figures(compression.read_table(CASES / "compression_known.txt"))
    assert errors == []
    low = -22 + 3 * math.log(1 / 0.8) / math.log(1.6 / 0.8)
    low_edge = -25 + 3 * math.log(1 / 0.6) / math.log(1.5 / 0.6)
    high = -19 + 3 * math.log(1 / 0.8) / math.log(1.8 / 0.8)
    high_edge = -19 + 3 * math.log(1 / 0.5) / math.log(1.5 / 0.5)
    assert result["p1db_low_dbm"] == pytest.approx(low)
    assert result["p1db_low_edge_dbm"] == pytest.approx(low_edge)
    assert result["p1db_high_dbm"] == pytest.approx(high)
    assert result["p1db_high_edge_dbm"] == pytest.approx(high_edge)
    assert result["p1db_low_dbm"] == pytest.approx(-21.034, abs=1e-3)
    assert result["p1db_high_dbm"] == pytest.approx(-18.174, abs=1e-3)
    assert result["p1db_low_worst_dbm"] == pytest.approx(-23.328, abs=1e-3)
    assert result["p1db_high_worst_dbm"] == pytest.approx(-18.174, abs=1e-3)
    assert result["op1db_low_dbm"] == pytest.approx(low + 19.0)
    assert result["op1db_high_edge_dbm"] == pytest.approx(high_edge + 16.0)
    assert result["gain_low_small_signal_db"] == 20.0
    assert result["gain_high_minus25_db"] == 17.8
    assert result["gain_low_edge_minus22_db"] == 19.0


@pytest.mark.parametrize("centre, edge", [(-20.0, -21.5), (-21.5, -20.0)])
def test_worst_of_each_setting_in_both_orders(tmp_path, centre, edge):
    path = tmp_path / "compression.txt"
    path.write_text(sweep_lines({"low": cubic_sweep(18, centre), "low_edge": cubic_sweep(17, edge),
                                 "high": cubic_sweep(16, edge + 2), "high_edge": cubic_sweep(15, centre + 2)}))
    result, errors = compression.figures(compression.read_table(path))
    assert errors == []
    assert result["p1db_low_dbm"] == pytest.approx(centre, abs=1e-9)
    assert result["p1db_low_edge_dbm"] == pytest.approx(edge, abs=1e-9)
    assert result["p1db_low_worst_dbm"] == pytest.approx(min(centre, edge), abs=1e-9)
    assert result["p1db_high_worst_dbm"] == pytest.approx(min(centre, edge) + 2, abs=1e-9)


def test_cubic_compression_is_exact():
    assert compression.compression_point(cubic_sweep(15.0, -20.0)) == pytest.approx(-20.0, abs=1e-9)


def test_linear_where_the_gain_first_rises():
    sweep = [(-40, 20.0), (-30, 20.2), (-20, 18.8)]
    assert compression.compression_point(sweep) == pytest.approx(-30 + 10 * 1.2 / 1.4)


def test_level_order_does_not_matter(tmp_path):
    lines = (CASES / "compression_known.txt").read_text().splitlines()
    (tmp_path / "compression.txt").write_text("\n".join(reversed(lines)) + "\n")
    forward, _ = compression.figures(compression.read_table(CASES / "compression_known.txt"))
    backward, _ = compression.figures(compression.read_table(tmp_path / "compression.txt"))
    assert forward == backward


def test_high_gain_without_a_point_fails():
    result, errors = compression.figures(compression.read_table(CASES / "compression_short.txt"))
    assert "p1db_high_dbm" not in result
    assert "op1db_high_dbm" not in result
    assert "p1db_high_worst_dbm" not in result
    assert "p1db_low_worst_dbm" not in result
    assert result["p1db_low_dbm"] == pytest.approx(-30 + 10 * math.log(1 / 0.2) / math.log(1.5 / 0.2))
    assert result["p1db_high_edge_dbm"] == pytest.approx(-30 + 10 * math.log(1 / 0.1) / math.log(1.1 / 0.1))
    assert len(errors) == 1 and errors[0].startswith("high:")


def test_low_gain_without_a_point_is_reported():
    # only the upper edge reaches 1 dB, between 0.1 dB at -25 and 1.5 dB at -10 dBm
    result, errors = compression.figures(compression.read_table(CASES / "compression_low_gain.txt"), low_gain=True)
    assert errors == []
    assert "p1db_low_dbm" not in result
    assert result["p1db_low_beyond_dbm"] == -10
    assert result["compression_low_last_db"] == pytest.approx(0.6)
    assert result["compression_low_edge_last_db"] == pytest.approx(0.8)
    assert result["p1db_low_worst_beyond_dbm"] == -10
    assert "p1db_low_worst_dbm" not in result
    high_edge = -25 + 15 * math.log(1 / 0.1) / math.log(1.5 / 0.1)
    assert result["p1db_high_edge_dbm"] == pytest.approx(high_edge)
    assert result["p1db_high_worst_dbm"] == pytest.approx(high_edge)
    assert result["p1db_high_worst_dbm"] == pytest.approx(-12.246, abs=1e-3)


@pytest.mark.parametrize("found, bound, worst, exact", [
    (-12.0, -10.0, -12.0, True),
    (-8.0, -10.0, -10.0, False),
])
def test_worst_with_a_sweep_short_of_1db(found, bound, worst, exact):
    short = compression.NotCompressed("short", bound, 0.5)
    for outcomes in ([found, short], [short, found]):
        assert compression.worst_point(outcomes) == (worst, exact)


def test_main_fails_and_prints_no_missing_point(tmp_path, capsys):
    shutil.copy(CASES / "compression_short.txt", tmp_path / "compression.txt")
    shutil.copy(CASES / "compression_stress_known.txt", tmp_path / "compression_stress.txt")
    assert compression.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "p1db_low_dbm = " in out
    assert "p1db_high_dbm" not in out


def test_main_prints_every_point(tmp_path, capsys):
    shutil.copy(CASES / "compression_known.txt", tmp_path / "compression.txt")
    shutil.copy(CASES / "compression_stress_known.txt", tmp_path / "compression_stress.txt")
    assert compression.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "p1db_low_dbm = -21.0342" in out
    assert "p1db_high_dbm = -18.1745" in out
    assert "p1db_low_worst_dbm = -23.3275" in out
    assert "vce_max_input_v = 1.5200" in out
    assert "mos_gate_max_input_v = 2.9700" in out


def test_main_in_low_gain(tmp_path, capsys):
    shutil.copy(CASES / "compression_low_gain.txt", tmp_path / "compression.txt")
    levels = {(sweep, level): {"q2": 1.1 + level / 100} for sweep in compression.SWEEPS for level in (-13, -10)}
    levels[("high_edge", -10)] = {"q4": 1.31, "mos_fixed": 2.41}
    (tmp_path / "compression_stress.txt").write_text(stress_lines(levels))
    assert compression.main([str(tmp_path), "--low-gain"]) == 0
    out = capsys.readouterr().out
    assert "p1db_low_worst_beyond_dbm = -10.0000" in out
    assert "vce_max_input_v = 1.3100" in out
    assert "mos_gate_max_input_v = 2.4100" in out
    # the high-gain reading of the same tables fails on both counts
    assert compression.main([str(tmp_path)]) == 1


def test_missing_sweep_or_setting_fails():
    table = compression.read_table(CASES / "compression_known.txt")
    for missing in ("low_edge", "high"):
        result, errors = compression.figures({sweep: points for sweep, points in table.items() if sweep != missing})
        assert errors == [f"{missing}: no levels"]
        assert "p1db_low_worst_dbm" not in result and "p1db_high_worst_dbm" not in result
    result, errors = compression.figures({"low": table["low"], "low_edge": table["low_edge"]}, low_gain=True)
    assert errors == ["high: no levels", "high_edge: no levels"]


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(compression.MeasureError):
        compression.read_table(tmp_path / "compression.txt")
    with pytest.raises(compression.MeasureError):
        compression.read_table(CASES / "compression_garbled.txt")
    for name, text in (("twice", "low -40 20\nlow -40 19\n"), ("nan", "low -40 nan\n"),
                       ("unknown", "middle -40 20\n"), ("short", "low_edge -40\n")):
        (tmp_path / f"{name}.txt").write_text(text)
        with pytest.raises(compression.MeasureError):
            compression.read_table(tmp_path / f"{name}.txt")
    assert compression.main([str(tmp_path)]) == 1
    assert compression.main([str(tmp_path), "--low-gain"]) == 1


def test_level_names():
    assert compression.level_name(-40) == "minus40"
    assert compression.level_name(-27.5) == "minus27p5"
    assert compression.level_name(3) == "3"


# ----------------------------------------------------------------------------
# Device stress per level
# ----------------------------------------------------------------------------

def stress_lines(values):
    """Table lines of {(sweep, level): {group: volts}}, every group filled in."""
    lines = []
    for (sweep, level), given in values.items():
        for group in compression.HBT_GROUPS + compression.MOS_GROUPS:
            lines.append(f"{sweep} {level} {group} {given.get(group, 0.5)}")
    return "\n".join(lines) + "\n"


def every_sweep(level, given=None, **special):
    """{(sweep, level): groups} for every sweep, special ones by name."""
    return {(sweep, level): special.get(sweep, given or {}) for sweep in compression.SWEEPS}


def test_known_stress():
    result = compression.stress_figures(compression.read_stress(CASES / "compression_stress_known.txt"))
    assert result["vce_max_input_v"] == pytest.approx(1.52)
    assert result["mos_gate_max_input_v"] == pytest.approx(2.97)
    assert result["vce_q2_low_max_input_v"] == pytest.approx(1.47)
    assert result["vce_q2_high_edge_max_input_v"] == pytest.approx(1.52)
    assert result["vce_q2b_low_edge_max_input_v"] == pytest.approx(0.95)
    assert result["vce_q4_high_max_input_v"] == pytest.approx(1.49)
    assert result["vce_ref_high_max_input_v"] == pytest.approx(1.07)
    assert result["mos_switched_low_max_input_v"] == pytest.approx(2.93)
    assert result["mos_switched_low_edge_max_input_v"] == pytest.approx(2.95)
    assert result["mos_fixed_high_max_input_v"] == pytest.approx(2.97)
    assert result["vce_low_minus25_v"] == pytest.approx(1.38)
    assert result["vce_high_minus25_v"] == pytest.approx(1.41)
    assert result["vce_low_minus22_v"] == pytest.approx(1.47)
    assert result["mos_gate_high_minus25_v"] == pytest.approx(2.69)
    assert result["mos_gate_low_minus25_v"] == pytest.approx(2.71)
    assert result["mos_gate_low_edge_minus25_v"] == pytest.approx(2.75)


@pytest.mark.parametrize("first, second", [(1.6, 1.2), (1.2, 1.6)])
def test_worst_over_groups_in_both_orders(tmp_path, first, second):
    path = tmp_path / "compression_stress.txt"
    path.write_text(stress_lines(every_sweep(-22, {"q2": 0.9, "q4": 0.8}, low={"q2": first, "q2b": second})))
    result = compression.stress_figures(compression.read_stress(path))
    assert result["vce_max_input_v"] == pytest.approx(max(first, second))
    assert result["vce_q2_low_max_input_v"] == pytest.approx(first)
    assert result["vce_q2b_low_max_input_v"] == pytest.approx(second)


@pytest.mark.parametrize("centre, edge", [(2.4, 3.1), (3.1, 2.4)])
def test_worst_over_sweeps_in_both_orders(tmp_path, centre, edge):
    path = tmp_path / "compression_stress.txt"
    path.write_text(stress_lines(every_sweep(-22, high={"q3": centre - 1, "mos_fixed": centre},
                                             high_edge={"q3": edge - 1, "mos_fixed": edge})))
    stress = compression.read_stress(path)
    result = compression.stress_figures(stress)
    assert result["vce_max_input_v"] == pytest.approx(max(centre, edge) - 1)
    assert result["mos_gate_max_input_v"] == pytest.approx(max(centre, edge))
    assert compression.worst(stress, -22, ("mos_fixed",))[1] == ("high" if centre > edge else "high_edge")


@pytest.mark.parametrize("lower, upper", [(1.45, 1.55), (1.55, 1.45)])
def test_worst_over_settings_in_both_orders(tmp_path, lower, upper):
    path = tmp_path / "compression_stress.txt"
    path.write_text(stress_lines(every_sweep(-10, low_edge={"q4": lower}, high_edge={"q4": upper})))
    result = compression.stress_figures(compression.read_stress(path), compression.LOW_GAIN_MAX_INPUT_DBM)
    assert result["vce_max_input_v"] == pytest.approx(max(lower, upper))


def test_worst_at_the_stated_level_only(tmp_path):
    path = tmp_path / "compression_stress.txt"
    path.write_text(stress_lines({**every_sweep(-25, {"q2": 1.9}), **every_sweep(-22, {"q2": 1.3}, high={"q2": 1.4})}))
    result = compression.stress_figures(compression.read_stress(path))
    assert result["vce_max_input_v"] == pytest.approx(1.4)
    assert result["vce_low_minus25_v"] == pytest.approx(1.9)


def test_stated_level_or_sweep_missing_fails(tmp_path):
    path = tmp_path / "compression_stress.txt"
    path.write_text(stress_lines(every_sweep(-25)))
    with pytest.raises(compression.MeasureError):
        compression.stress_figures(compression.read_stress(path))
    path.write_text(stress_lines({key: value for key, value in every_sweep(-22).items() if key[0] != "low_edge"}))
    with pytest.raises(compression.MeasureError, match="low_edge"):
        compression.stress_figures(compression.read_stress(path))
    path.write_text(stress_lines(every_sweep(-22)))
    with pytest.raises(compression.MeasureError):
        compression.stress_figures(compression.read_stress(path), compression.LOW_GAIN_MAX_INPUT_DBM)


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
    full = stress_lines(every_sweep(-22))
    path.write_text("\n".join(line for line in full.splitlines() if " q2b " not in line or "high" in line) + "\n")
    with pytest.raises(compression.MeasureError, match="lacks q2b"):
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


# ----------------------------------------------------------------------------
# The model bench's copy of the deck
# ----------------------------------------------------------------------------

def test_band_centres_alone():
    table = compression.read_table(CASES / "compression_known.txt")
    centres = {sweep: table[sweep] for sweep in ("low", "high")}
    result, errors = compression.figures(centres, expected=("low", "high"))
    assert errors == []
    assert result["p1db_low_worst_dbm"] == pytest.approx(-21.034, abs=1e-3)
    assert result["p1db_high_worst_dbm"] == pytest.approx(-18.174, abs=1e-3)
    assert "p1db_low_edge_dbm" not in result


def test_model_deck_drops_the_edges(tmp_path):
    from measure import model
    deck = Path(__file__).parent.parent / "benches" / "compression.sp"
    text = model.transistor_deck(deck, "header.spice", "netlist.spice", {"edges": 0})
    assert ".param edges = 0" in text.splitlines()
    assert ".param edges   = 1" not in text
    assert model.deck_parameter(deck, "flow") == 5.3e9
    assert model.deck_parameter(deck, "fhigh") == 5.7e9
    with pytest.raises(model.MeasureError, match="no .param stages"):
        model.transistor_deck(deck, "header.spice", "netlist.spice", {"stages": 2})
