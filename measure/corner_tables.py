# ============================================================================
# corner_tables.py  datasheet tables from a sign-off run
# ============================================================================

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)(?:\s|$)", re.I)

# bench, run-folder suffix, figure, label, unit, source, scale
EXTRACTED, MODEL, SCHEMATIC = "extracted", "model", "schematic"
ROWS = [
    ("sp", "", "peak_low_ghz", "Peak frequency, lower setting", "GHz", EXTRACTED),
    ("sp", "", "peak_s21_low_db", "Peak S21, lower setting", "dB", EXTRACTED),
    ("sp", "", "s21_low_db", "S21, 5.15 to 5.35 GHz, lower setting, least", "dB", EXTRACTED),
    ("sp", "", "peak_high_ghz", "Peak frequency, upper setting", "GHz", EXTRACTED),
    ("sp", "", "peak_s21_high_db", "Peak S21, upper setting", "dB", EXTRACTED),
    ("sp", "", "s21_high_db", "S21, 5.47 to 5.825 GHz, upper setting, least", "dB", EXTRACTED),
    ("sp", "", "select_low_db", "S21 at 5.25 GHz, lower over upper setting", "dB", EXTRACTED),
    ("sp", "", "select_high_db", "S21 at 5.75 GHz, upper over lower setting", "dB", EXTRACTED),
    ("sp", "", "s11_low_db", "S11, 5.15 to 5.825 GHz, lower setting, greatest", "dB", EXTRACTED),
    ("sp", "", "s11_high_db", "S11, 5.15 to 5.825 GHz, upper setting, greatest", "dB", EXTRACTED),
    ("sp", "", "s12_low_db", "S12, lower band, greatest", "dB", EXTRACTED),
    ("sp", "", "s12_high_db", "S12, upper band, greatest", "dB", EXTRACTED),
    ("sp", "", "s22_low_db", "S22, lower band, greatest", "dB", EXTRACTED),
    ("sp", "", "s22_high_db", "S22, upper band, greatest", "dB", EXTRACTED),
    ("sp", "", "mu_min", "Edwards-Sinsky mu, 0.1 to 20 GHz, least", "", EXTRACTED),
    ("noise", "", "nf_low_db", "Noise figure, lower setting, greatest", "dB", EXTRACTED),
    ("noise", "", "nf_high_db", "Noise figure, upper setting, greatest", "dB", EXTRACTED),
    ("tran", "", "gain_low_db", "Tone gain at 5.25 GHz, lower setting", "dB", EXTRACTED),
    ("tran", "", "gain_high_db", "Tone gain at 5.75 GHz, upper setting", "dB", EXTRACTED),
    ("model", "", "p1db_low_dbm", "Input P1dB at 5.3 GHz, lower setting", "dBm", EXTRACTED),
    ("model", "", "p1db_high_dbm", "Input P1dB at 5.7 GHz, upper setting", "dBm", EXTRACTED),
    ("model", "", "op1db_low_dbm", "Output P1dB at 5.3 GHz, lower setting", "dBm", EXTRACTED),
    ("model", "", "op1db_high_dbm", "Output P1dB at 5.7 GHz, upper setting", "dBm", EXTRACTED),
    ("model", "", "iip3_low_dbm", "IIP3, tones 1 MHz apart near 5.3 GHz, lower setting", "dBm", MODEL),
    ("model", "", "iip3_high_dbm", "IIP3, tones 1 MHz apart near 5.7 GHz, upper setting", "dBm", MODEL),
    ("model", "", "gain_error_low_db", "Peak gain, model less transistors, lower band", "dB", MODEL),
    ("model", "", "gain_error_high_db", "Peak gain, model less transistors, upper band", "dB", MODEL),
    ("tran", "", "power_mw", "Supply power", "mW", EXTRACTED),
    ("tran", "", "current_end", "Supply current", "mA", EXTRACTED, 1e3),
    ("bias", "", "q1_ma", "Q1 emitter current", "mA", EXTRACTED),
    ("bias", "", "q4_ma", "Q4 current", "mA", EXTRACTED),
    ("tran", "", "iref_headroom_v", "VDD - V(iref)", "V", EXTRACTED),
    ("tran", "_vdd_2.1", "vce_max_v", "Highest HBT Vce at 2.1 V", "V", EXTRACTED),
    ("tran", "_vdd_2.1", "helper_vds_max_v", "Helper Vds at 2.1 V, power-up included", "V", EXTRACTED),
    ("tran", "_vdd_2.1", "helper_vgd_max_v", "Helper Vgd at 2.1 V, power-up included", "V", EXTRACTED),
    ("bias", "", "overshoot_pct", "Mirror overshoot, worse of Q1 and Q4", "%", EXTRACTED),
    ("bias", "", "q1_vce_off_v", "Q1 Vce, reference off", "V", EXTRACTED),
    ("bias", "", "q4_vce_off_v", "Q4 Vce, reference off", "V", EXTRACTED),
    ("varactor", "", "c_low_ff", "Varactor capacitance, gate at 0 V", "fF", SCHEMATIC),
    ("varactor", "", "c_high_ff", "Varactor capacitance, gate at VDD", "fF", SCHEMATIC),
    ("varactor", "", "cap_ratio", "Varactor capacitance ratio", "", SCHEMATIC),
    ("varactor", "", "q_low", "Varactor Q, gate at 0 V", "", SCHEMATIC),
    ("varactor", "", "q_high", "Varactor Q, gate at VDD", "", SCHEMATIC),
]

# fitted model parameters, a table of their own
MODEL_ROWS = [
    ("model", "", name, label, unit, MODEL) for name, label, unit in [
        ("gin_ms", "Input conductance", "mS"),
        ("cin_ff", "Input capacitance", "fF"),
        ("rout_ohm", "Output resistance", "ohm"),
        ("l_nh", "Tank inductance", "nH"),
        ("g1_low_ms", "g1, lower setting", "mS"),
        ("g1_high_ms", "g1, upper setting", "mS"),
        ("g3_low_ma_per_v3", "g3, lower setting", "mA/V3"),
        ("g3_high_ma_per_v3", "g3, upper setting", "mA/V3"),
        ("r_low_ohm", "Tank R, lower setting", "ohm"),
        ("r_high_ohm", "Tank R, upper setting", "ohm"),
        ("c_low_pf", "Tank C, lower setting", "pF"),
        ("c_high_pf", "Tank C, upper setting", "pF"),
        ("f0_low_ghz", "Tank resonance, lower setting", "GHz"),
        ("f0_high_ghz", "Tank resonance, upper setting", "GHz"),
        ("q_low", "Tank Q, lower setting", ""),
        ("q_high", "Tank Q, upper setting", ""),
        ("iip3_low_cubic_dbm", "IIP3 from g1 and g3, lower setting", "dBm"),
        ("iip3_high_cubic_dbm", "IIP3 from g1 and g3, upper setting", "dBm"),
    ]
]


MODES_ROWS = [
    ("sp", "", "step_low_db", "Gain step at 5.25 GHz, lower setting", "dB", EXTRACTED),
    ("sp", "", "step_high_db", "Gain step at 5.75 GHz, upper setting", "dB", EXTRACTED),
    ("sp", "", "peak_s21_low_gain_low_db", "Peak S21 in low gain, lower setting", "dB", EXTRACTED),
    ("sp", "", "peak_s21_low_gain_high_db", "Peak S21 in low gain, upper setting", "dB", EXTRACTED),
    ("sp", "", "s11_low_gain_db", "S11 in low gain, 5.15 to 5.825 GHz, greatest", "dB", EXTRACTED),
    ("sp", "", "mu_low_gain_min", "mu in low gain, 0.1 to 20 GHz, least", "", EXTRACTED),
    ("noise", "", "nf_low_gain_db", "Noise figure in low gain, greatest", "dB", EXTRACTED),
    ("compression", "", "p1db_low_worst_dbm", "Input P1dB, 5.15 and 5.3 GHz, lower setting, least", "dBm", EXTRACTED),
    ("compression", "", "p1db_high_worst_dbm", "Input P1dB, 5.7 and 5.825 GHz, upper setting, least", "dBm", EXTRACTED),
    ("compression", "_vdd_2.1", "vce_max_input_v", "Highest HBT Vce at -22 dBm, high gain, 2.1 V", "V", EXTRACTED),
    ("compression_low_gain", "_vdd_2.1", "vce_max_input_v", "Highest HBT Vce at -10 dBm, low gain, 2.1 V", "V", EXTRACTED),
    ("compression_low_gain", "_vdd_2.1", "mos_gate_max_input_v", "MOS capacitor gate to tank at -10 dBm, low gain, 2.1 V", "V", EXTRACTED),
    ("modes", "_vdd_2.1", "pd_current_ua", "Power-down current, reference source on, 2.1 V", "uA", EXTRACTED),
    ("modes", "_vdd_2.1", "pd_current_source_off_ua", "Power-down current, reference source off, 2.1 V", "uA", EXTRACTED),
    ("modes", "", "turn_on_us", "Turn-on, Q1 and Q4 within 5%", "us", EXTRACTED),
    ("modes", "", "turn_off_us", "Turn-off, supply current below 10 uA", "us", EXTRACTED),
    ("modes", "", "gain_settle_us", "Gain step settling, Q2 within 5%", "us", EXTRACTED),
    ("modes", "_vdd_2.1", "vce_modes_max_v", "Highest HBT Vce through the modes, 2.1 V", "V", EXTRACTED),
    ("modes", "_vdd_2.1", "mos_modes_max_v", "Largest thin-oxide voltage through the modes, 2.1 V", "V", EXTRACTED),
    ("bias", "", "supply_reference_off_ma", "Supply current, reference off, enable high", "mA", EXTRACTED),
    ("bias", "", "q1_reference_off_ua", "Q1 current, reference off, enable high", "uA", EXTRACTED),
]


class TableError(Exception):
    pass


def read_run(folder):
    figures = {}
    logs = [path for path in (folder / "run.log", folder / "post.log", folder / "command.log") if path.is_file()]
    if not logs:
        raise TableError(f"{folder}: no run.log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match[1]] = float(match[2])
    return figures


def value(spec, bench, suffix, corner, name, cache):
    key = (bench, corner + suffix)
    if key not in cache:
        folder = spec / bench / (corner + suffix)
        if suffix and not folder.is_dir():
            folder = spec / bench / corner
        cache[key] = read_run(folder)
    if name not in cache[key]:
        raise TableError(f"{bench} at {corner}: no figure {name}")
    return cache[key][name]


def table(spec, rows=ROWS):
    cache = {}
    header = ["Figure", "Unit", "Source"] + CORNERS
    lines = []
    for bench, suffix, name, label, unit, source, *scale in rows:
        factor = scale[0] if scale else 1.0
        lines.append([label, unit, source] + [f"{factor * value(spec, bench, suffix, corner, name, cache):.4g}"
                                              for corner in CORNERS])
    rows = lines
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def main(argv):
    if len(argv) != 2:
        print("usage: corner_tables.py SIGNOFF_RUN_FOLDER OUTPUT", file=sys.stderr)
        return 2
    spec = Path(argv[0]) / "spec"
    try:
        text = table(spec)
        parameters = table(spec, MODEL_ROWS)
        modes = table(spec, MODES_ROWS)
    except (TableError, OSError) as error:
        print(f"corner_tables.py: {error}", file=sys.stderr)
        return 1
    output = Path(argv[1])
    notice = (".. Generated by measure/corner_tables.py from the runs of signoff run signoff/lna.toml\n"
              ".. on the extracted core. Edit the generator, not this file.\n\n")
    output.write_text(notice + text + "\n")
    output.with_name(output.stem + "_model" + output.suffix).write_text(notice + parameters + "\n")
    output.with_name(output.stem + "_modes" + output.suffix).write_text(notice + modes + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
