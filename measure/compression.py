# ============================================================================
# compression.py  1-dB compression from the single-tone level sweep
# ============================================================================
"""Figures of the compression bench, read from compression.txt and compression_stress.txt."""

import argparse
import math
import os
import sys
from pathlib import Path

SETTINGS = ("low", "high")
TABLE = "compression.txt"
STRESS_TABLE = "compression_stress.txt"

HBT_GROUPS = ("q1", "q2", "q3", "q4", "ref")
MOS_GROUPS = ("mos_switched", "mos_fixed")
# The stated maximum input: the highest step at which every HBT stays within
# 1.5 V at every corner. The tank's crest is not bounded above it.
MAX_INPUT_DBM = -22.0


class MeasureError(Exception):
    pass


def read_table(path):
    """Rows of 'setting input_dbm gain_db', grouped by setting."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    sweeps = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected setting, level and gain")
        setting = fields[0]
        try:
            level, gain = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not (math.isfinite(level) and math.isfinite(gain)):
            raise MeasureError(f"{path}:{number}: a value that is not finite")
        points = sweeps.setdefault(setting, {})
        if level in points:
            raise MeasureError(f"{path}:{number}: level {level} dBm given twice for {setting}")
        points[level] = gain
    return {setting: sorted(points.items()) for setting, points in sweeps.items()}


def compression_point(sweep, drop_db=1.0):
    """Input level where the gain has fallen drop_db below the lowest level's.

    Between the two levels around the first crossing, the logarithm of the
    compression is interpolated linearly, which is exact where the compression
    is cubic. Linear interpolation of the gain stands in when the level below
    shows no compression. A sweep whose gain never falls that far has no
    compression point.
    """
    if len(sweep) < 2:
        raise MeasureError("a sweep needs two levels or more")
    small_signal = sweep[0][1]
    for (level_below, gain_below), (level_above, gain_above) in zip(sweep, sweep[1:]):
        drop_below, drop_above = small_signal - gain_below, small_signal - gain_above
        if drop_above < drop_db:
            continue
        if drop_below > 0:
            fraction = math.log(drop_db / drop_below) / math.log(drop_above / drop_below)
        else:
            fraction = (drop_db - drop_below) / (drop_above - drop_below)
        return level_below + fraction * (level_above - level_below)
    raise MeasureError(f"the gain falls {small_signal - sweep[-1][1]:.2f} dB by {sweep[-1][0]:g} dBm, less than {drop_db:g} dB")


def level_name(level):
    """-28 dBm becomes minus28, 0.5 dBm becomes 0p5."""
    text = f"{abs(level):g}".replace(".", "p")
    return f"minus{text}" if level < 0 else text


def figures(sweeps):
    """Figures of each setting found. A setting without a 1-dB point is left out."""
    result, errors = {}, []
    for setting in SETTINGS:
        sweep = sweeps.get(setting)
        if not sweep:
            errors.append(f"{setting}: no levels")
            continue
        small_signal = sweep[0][1]
        result[f"gain_{setting}_small_signal_db"] = small_signal
        for level, gain in sweep:
            result[f"gain_{setting}_{level_name(level)}_db"] = gain
        try:
            point = compression_point(sweep)
        except MeasureError as error:
            errors.append(f"{setting}: {error}")
            continue
        result[f"p1db_{setting}_dbm"] = point
        result[f"op1db_{setting}_dbm"] = point + small_signal - 1.0
    return result, errors


# ----------------------------------------------------------------------------
# Device stress per level
# ----------------------------------------------------------------------------

def read_stress(path):
    """Rows of 'setting input_dbm group volts', as {setting: {level: {group: volts}}}.

    Every level of a setting must carry every HBT and MOS group.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    groups = HBT_GROUPS + MOS_GROUPS
    stress = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: expected setting, level, group and voltage")
        setting, group = fields[0], fields[2]
        if setting not in SETTINGS:
            raise MeasureError(f"{path}:{number}: unknown setting {setting}")
        if group not in groups:
            raise MeasureError(f"{path}:{number}: unknown group {group}")
        try:
            level, volts = float(fields[1]), float(fields[3])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not (math.isfinite(level) and math.isfinite(volts)):
            raise MeasureError(f"{path}:{number}: a value that is not finite")
        row = stress.setdefault(setting, {}).setdefault(level, {})
        if group in row:
            raise MeasureError(f"{path}:{number}: {group} at {level:g} dBm given twice for {setting}")
        row[group] = volts
    if not stress:
        raise MeasureError(f"{path}: no rows")
    for setting, levels in stress.items():
        for level, row in levels.items():
            missing = [group for group in groups if group not in row]
            if missing:
                raise MeasureError(f"{path}: {setting} at {level:g} dBm lacks {', '.join(missing)}")
    return stress


def worst(stress, level, groups, settings=SETTINGS):
    """(volts, setting, group) of the largest value at one level over the groups and settings."""
    found = []
    for setting in settings:
        row = stress.get(setting, {}).get(level)
        if row is None:
            raise MeasureError(f"{setting}: no stress at {level:g} dBm")
        for group in groups:
            if group not in row:
                raise MeasureError(f"{setting}: no {group} at {level:g} dBm")
            found.append((row[group], setting, group))
    if not found:
        raise MeasureError("no groups to compare")
    return max(found)


def stress_figures(stress, max_input=MAX_INPUT_DBM):
    """Largest HBT Vce and MOS gate-to-tank voltage at the stated level and at every level."""
    result = {}
    result["vce_max_input_v"] = worst(stress, max_input, HBT_GROUPS)[0]
    result["mos_gate_max_input_v"] = worst(stress, max_input, MOS_GROUPS)[0]
    for setting in SETTINGS:
        for group in HBT_GROUPS:
            result[f"vce_{group}_{setting}_max_input_v"] = worst(stress, max_input, (group,), (setting,))[0]
        for group in MOS_GROUPS:
            result[f"{group}_{setting}_max_input_v"] = worst(stress, max_input, (group,), (setting,))[0]
    for setting in SETTINGS:
        for level in sorted(stress[setting]):
            name = level_name(level)
            result[f"vce_{setting}_{name}_v"] = worst(stress, level, HBT_GROUPS, (setting,))[0]
            result[f"mos_gate_{setting}_{name}_v"] = worst(stress, level, MOS_GROUPS, (setting,))[0]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    result, errors = {}, []
    try:
        gains, errors = figures(read_table(folder / TABLE))
        result.update(gains)
    except MeasureError as error:
        errors.append(str(error))
    try:
        result.update(stress_figures(read_stress(folder / STRESS_TABLE)))
    except MeasureError as error:
        errors.append(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    for error in errors:
        print(f"compression.py: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
