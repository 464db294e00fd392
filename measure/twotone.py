# ============================================================================
# twotone.py  transistors' IIP3 from the two-tone bench
# ============================================================================
"""IIP3 of each setting, read from the two-tone bench's twotone.txt."""

import argparse
import os
import sys
from pathlib import Path

from measure import model

DECK = Path(__file__).resolve().parents[1] / "benches/twotone.sp"
TABLE = "twotone.txt"
SETTINGS = {"low": ("flow1", "flow2"), "high": ("fhigh1", "fhigh2")}


def deck_settings(deck):
    """Tones of each setting, per-tone level, window start and length."""
    tones = {setting: tuple(model.deck_parameter(deck, name) for name in names)
             for setting, names in SETTINGS.items()}
    return (tones, model.deck_parameter(deck, "ptone"), model.deck_parameter(deck, "tstart"),
            model.deck_parameter(deck, "twindow"))


def figures(path, tones, tone_dbm, start, window):
    data = model.read_columns(path, 1 + len(SETTINGS))
    return {f"iip3_{setting}_dbm": model.two_tone_iip3_dbm(data[:, 0], data[:, 1 + index], tones[setting],
                                                          tone_dbm, start=start, window=window)
            for index, setting in enumerate(SETTINGS)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", default=DECK)
    args = parser.parse_args(argv)
    try:
        tones, tone_dbm, start, window = deck_settings(args.deck)
        result = figures(Path(args.folder) / TABLE, tones, tone_dbm, start, window)
    except model.MeasureError as error:
        print(f"twotone.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
