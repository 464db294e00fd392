# ============================================================================
# compression.py  1-dB compression from the single-tone level sweeps
# ============================================================================
"""Figures of the compression benches, read from compression.txt and compression_stress.txt."""

import argparse
import math
import os
import sys
from pathlib import Path

# sweep names of the decks and the setting each belongs to
SWEEPS = {"low": "low", "low_edge": "low", "high": "high", "high_edge": "high"}
SETTINGS = ("low", "high")
TABLE = "compression.txt"
STRESS_TABLE = "compression_stress.txt"

HBT_GROUPS = ("q1", "q2", "q2b", "q3", "q4", "ref")
MOS_GROUPS = ("mos_switched", "mos_fixed")
# The stated maximum input in high gain: the highest step at which every HBT
# stays within 1.5 V at every corner. The tank's crest is not bounded above
# it. Low gain is stated to the last step of its sweep.
MAX_INPUT_DBM = -22.0
LOW_GAIN_MAX_INPUT_DBM = -10.0


class MeasureError(Exception):
    pass


def read_table(path):
    """Rows of 'sweep input_dbm gain_db', grouped by sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    sweeps = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected sweep, level and gain")
        sweep = fields[0]
        if sweep not in SWEEPS:
            raise MeasureError(f"{path}:{number}: unknown sweep {sweep}")
        try:
            level, gain = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not (math.isfinite(level) and math.isfinite(gain)):
            raise MeasureError(f"{path}:{number}: a value that is not finite")
        points = sweeps.setdefault(sweep, {})
        if level in points:
            raise MeasureError(f"{path}:{number}: level {level} dBm given twice for {sweep}")
        points[level] = gain
    return {sweep: sorted(points.items()) for sweep, points in sweeps.items()}


class NotCompressed(MeasureError):
    """The gain has not fallen far enough by the sweep's last level."""

    def __init__(self, message, last_level, drop):
        super().__init__(message)
        self.last_level = last_level
        self.drop = drop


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
    last_level, drop = sweep[-1][0], small_signal - sweep[-1][1]
    raise NotCompressed(f"the gain falls {drop:.2f} dB by {last_level:g} dBm, less than {drop_db:g} dB",
                        last_level, drop)


def level_name(level):
    """-28 dBm becomes minus28, 0.5 dBm becomes 0p5."""
    text = f"{abs(level):g}".replace(".", "p")
    return f"minus{text}" if level < 0 else text


def worst_point(outcomes):
    """(dBm, exact) of the lowest 1-dB point over the sweeps of one setting.

    outcomes holds a compression point or a NotCompressed for each sweep. A
    sweep that has not compressed by its last level bounds its point from
    below only, so the worst is exact where a found point lies at or below
    every such bound, and is otherwise only known to lie above the lowest.
    """
    points = [outcome for outcome in outcomes if not isinstance(outcome, NotCompressed)]
    bounds = [outcome.last_level for outcome in outcomes if isinstance(outcome, NotCompressed)]
    if not points and not bounds:
        raise MeasureError("no sweeps to compare")
    if points and (not bounds or min(points) <= min(bounds)):
        return min(points), True
    return min(points + bounds), False


def figures(sweeps, low_gain=False, expected=tuple(SWEEPS)):
    """Figures of the expected sweeps, and the worst 1-dB point of each setting.

    In high gain a sweep without a 1-dB point is an error. In low gain its
    last level and the gain's fall there are printed instead.
    """
    result, errors = {}, []
    outcomes = {setting: [] for setting in SETTINGS}
    for sweep in expected:
        setting = SWEEPS[sweep]
        points = sweeps.get(sweep)
        if not points:
            errors.append(f"{sweep}: no levels")
            continue
        small_signal = points[0][1]
        result[f"gain_{sweep}_small_signal_db"] = small_signal
        for level, gain in points:
            result[f"gain_{sweep}_{level_name(level)}_db"] = gain
        try:
            point = compression_point(points)
        except NotCompressed as error:
            if not low_gain:
                errors.append(f"{sweep}: {error}")
                continue
            result[f"p1db_{sweep}_beyond_dbm"] = error.last_level
            result[f"compression_{sweep}_last_db"] = error.drop
            outcomes[setting].append(error)
            continue
        except MeasureError as error:
            errors.append(f"{sweep}: {error}")
            continue
        result[f"p1db_{sweep}_dbm"] = point
        result[f"op1db_{sweep}_dbm"] = point + small_signal - 1.0
        outcomes[setting].append(point)
    if errors:
        return result, errors
    for setting in SETTINGS:
        point, exact = worst_point(outcomes[setting])
        result[f"p1db_{setting}_worst_dbm" if exact else f"p1db_{setting}_worst_beyond_dbm"] = point
    return result, errors


# ----------------------------------------------------------------------------
# Device stress per level
# ----------------------------------------------------------------------------

def read_stress(path):
    """Rows of 'sweep input_dbm group volts', as {sweep: {level: {group: volts}}}.

    Every level of a sweep must carry every HBT and MOS group.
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
            raise MeasureError(f"{path}:{number}: expected sweep, level, group and voltage")
        sweep, group = fields[0], fields[2]
        if sweep not in SWEEPS:
            raise MeasureError(f"{path}:{number}: unknown sweep {sweep}")
        if group not in groups:
            raise MeasureError(f"{path}:{number}: unknown group {group}")
        try:
            level, volts = float(fields[1]), float(fields[3])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not (math.isfinite(level) and math.isfinite(volts)):
            raise MeasureError(f"{path}:{number}: a value that is not finite")
        row = stress.setdefault(sweep, {}).setdefault(level, {})
        if group in row:
            raise MeasureError(f"{path}:{number}: {group} at {level:g} dBm given twice for {sweep}")
        row[group] = volts
    if not stress:
        raise MeasureError(f"{path}: no rows")
    for sweep, levels in stress.items():
        for level, row in levels.items():
            missing = [group for group in groups if group not in row]
            if missing:
                raise MeasureError(f"{path}: {sweep} at {level:g} dBm lacks {', '.join(missing)}")
    return stress


def worst(stress, level, groups, sweeps=tuple(SWEEPS)):
    """(volts, sweep, group) of the largest value at one level over the groups and sweeps."""
    found = []
    for sweep in sweeps:
        row = stress.get(sweep, {}).get(level)
        if row is None:
            raise MeasureError(f"{sweep}: no stress at {level:g} dBm")
        for group in groups:
            if group not in row:
                raise MeasureError(f"{sweep}: no {group} at {level:g} dBm")
            found.append((row[group], sweep, group))
    if not found:
        raise MeasureError("no groups to compare")
    return max(found)


def stress_figures(stress, max_input=MAX_INPUT_DBM):
    """Largest HBT Vce and MOS gate-to-tank voltage at the stated level and at every level."""
    result = {}
    result["vce_max_input_v"] = worst(stress, max_input, HBT_GROUPS)[0]
    result["mos_gate_max_input_v"] = worst(stress, max_input, MOS_GROUPS)[0]
    for sweep in SWEEPS:
        for group in HBT_GROUPS:
            result[f"vce_{group}_{sweep}_max_input_v"] = worst(stress, max_input, (group,), (sweep,))[0]
        for group in MOS_GROUPS:
            result[f"{group}_{sweep}_max_input_v"] = worst(stress, max_input, (group,), (sweep,))[0]
    for sweep in SWEEPS:
        for level in sorted(stress[sweep]):
            name = level_name(level)
            result[f"vce_{sweep}_{name}_v"] = worst(stress, level, HBT_GROUPS, (sweep,))[0]
            result[f"mos_gate_{sweep}_{name}_v"] = worst(stress, level, MOS_GROUPS, (sweep,))[0]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--low-gain", action="store_true",
                        help="the low-gain deck: a sweep may end short of 1 dB, stress at -10 dBm")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    max_input = LOW_GAIN_MAX_INPUT_DBM if args.low_gain else MAX_INPUT_DBM
    result, errors = {}, []
    try:
        gains, errors = figures(read_table(folder / TABLE), low_gain=args.low_gain)
        result.update(gains)
    except MeasureError as error:
        errors.append(str(error))
    try:
        result.update(stress_figures(read_stress(folder / STRESS_TABLE), max_input))
    except MeasureError as error:
        errors.append(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    for error in errors:
        print(f"compression.py: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
