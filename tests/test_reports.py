# ============================================================================
# test_reports.py  tests of the datasheet and results scripts
# ============================================================================

import pytest

from measure import corner_tables, results


def write_runs(spec, text):
    for bench in ("sp", "noise", "tran", "bias", "varactor", "model", "modes", "compression",
                  "compression_low_gain"):
        for corner in corner_tables.CORNERS:
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(text)


def test_table_reads_each_corner(tmp_path):
    names = {row[2] for row in corner_tables.ROWS + corner_tables.MODEL_ROWS + corner_tables.MODES_ROWS}
    write_runs(tmp_path, "".join(f"{name} = 1.5\n" for name in names)
               + "power_mw =  2.25e+01 at= 1e-9\ncurrent_end = 1.125e-02\n")
    text = corner_tables.table(tmp_path)
    supply = next(line for line in text.splitlines() if line.startswith("Supply power"))
    assert supply.split()[-6:] == ["extracted"] + ["22.5"] * 5
    current = next(line for line in text.splitlines() if line.startswith("Supply current"))
    assert current.split()[-5:] == ["11.25"] * 5
    iip3 = next(line for line in text.splitlines() if line.startswith("IIP3, tones 1 MHz apart near 5.3"))
    assert iip3.split()[-6:] == ["model"] + ["1.5"] * 5
    assert "g3, upper setting" in corner_tables.table(tmp_path, corner_tables.MODEL_ROWS)


def test_modes_table_reads_the_supply_run(tmp_path):
    names = {row[2] for row in corner_tables.ROWS + corner_tables.MODEL_ROWS + corner_tables.MODES_ROWS}
    write_runs(tmp_path, "".join(f"{name} = 1.5\n" for name in names))
    for corner in corner_tables.CORNERS:
        folder = tmp_path / "modes" / f"{corner}_vdd_2.1"
        folder.mkdir()
        (folder / "run.log").write_text("".join(f"{name} = 1.5\n" for name in names if name != "pd_current_ua")
                                        + "pd_current_ua = 2.5\n")
    text = corner_tables.table(tmp_path, corner_tables.MODES_ROWS)
    current = next(line for line in text.splitlines() if line.startswith("Power-down current, reference source on"))
    assert current.split()[-5:] == ["2.5"] * 5
    turn_on = next(line for line in text.splitlines() if line.startswith("Turn-on"))
    assert turn_on.split()[-5:] == ["1.5"] * 5


def test_table_missing_run_fails(tmp_path):
    with pytest.raises(corner_tables.TableError):
        corner_tables.table(tmp_path)


def test_table_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, "power_mw = oops\n")
    with pytest.raises(corner_tables.TableError):
        corner_tables.table(tmp_path)


def test_results_table_from_sim_runs(tmp_path):
    for bench in results.BENCHES:
        folder = tmp_path / f"lna.sim.{bench}" / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"{bench}_figure = 2.5\n")
    results.write_table(tmp_path, tmp_path / "table.md")
    assert "| tran | tran_figure | 2.5 |" in (tmp_path / "table.md").read_text()


def test_results_missing_run_fails(tmp_path):
    with pytest.raises(corner_tables.TableError):
        results.write_table(tmp_path, tmp_path / "table.md")
