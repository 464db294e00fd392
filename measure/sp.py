# ============================================================================
# sp.py  gain, match, selectivity and stability from Touchstone
# ============================================================================
"""Figures of the sp bench, read from its four Touchstone files.

lna_low.s2p and lna_high.s2p hold high gain in the lower and upper setting,
lna_low_gain_low.s2p and lna_low_gain_high.s2p low gain in the same settings.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
import skrf

LOW_BAND = (5.15e9, 5.35e9)
HIGH_BAND = (5.47e9, 5.825e9)
BOTH_BANDS = (5.15e9, 5.825e9)
SELECT_LOW_HZ = 5.25e9
SELECT_HIGH_HZ = 5.75e9
MU_RANGE = (0.1e9, 20e9)


class MeasureError(Exception):
    pass


def read_network(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file ({error})") from error
    if network.nports != 2 or len(network.f) < 2:
        raise MeasureError(f"{path}: not a two-port sweep")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return network


def db(values):
    return 20 * np.log10(np.abs(values))


def mu(network):
    """Edwards-Sinsky mu of port 1, one value a frequency."""
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def _span(network, start, stop):
    if network.f[0] > start or network.f[-1] < stop:
        raise MeasureError(f"the sweep {network.f[0]:.4g} to {network.f[-1]:.4g} Hz does not cover {start:.4g} to {stop:.4g} Hz")
    inside = network.f[(network.f > start) & (network.f < stop)]
    return np.concatenate(([start], inside, [stop]))


def at(network, values, frequencies):
    """Interpolate a complex trace at the given frequencies."""
    frequencies = np.atleast_1d(frequencies)
    if frequencies.min() < network.f[0] or frequencies.max() > network.f[-1]:
        raise MeasureError("a frequency lies outside the sweep")
    return np.interp(frequencies, network.f, values.real) + 1j * np.interp(frequencies, network.f, values.imag)


def worst(values, pick):
    """The worst of several figures: pick is min or max."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite value to pick from")
    return pick(values)


def band_min_db(network, trace, band):
    return worst(db(at(network, trace, _span(network, *band))), min)


def band_max_db(network, trace, band):
    return worst(db(at(network, trace, _span(network, *band))), max)


def mu_min(*networks):
    """Lowest mu from 0.1 to 20 GHz over the given sweeps."""
    mus = []
    for net in networks:
        inside = (net.f >= MU_RANGE[0] - 1) & (net.f <= MU_RANGE[1] + 1)
        if net.f[0] > MU_RANGE[0] + 1 or net.f[-1] < MU_RANGE[1] - 1:
            raise MeasureError("the sweep does not cover 0.1 to 20 GHz")
        mus.append(mu(net)[inside].min())
    return worst(mus, min)


def figures(low, high):
    """Every figure of the sp bench, from the lower and upper setting."""
    s = {name: (net.s[:, 1, 0], net.s[:, 0, 0], net.s[:, 0, 1], net.s[:, 1, 1]) for name, net in (("low", low), ("high", high))}
    s21 = {"low": s["low"][0], "high": s["high"][0]}
    result = {
        "s21_low_db": band_min_db(low, s21["low"], LOW_BAND),
        "s21_high_db": band_min_db(high, s21["high"], HIGH_BAND),
        "s11_db": worst([band_max_db(net, net.s[:, 0, 0], BOTH_BANDS) for net in (low, high)], max),
        "select_low_db": float(db(at(low, s21["low"], SELECT_LOW_HZ))[0] - db(at(high, s21["high"], SELECT_LOW_HZ))[0]),
        "select_high_db": float(db(at(high, s21["high"], SELECT_HIGH_HZ))[0] - db(at(low, s21["low"], SELECT_HIGH_HZ))[0]),
    }
    result["mu_min"] = mu_min(low, high)

    for name, net in (("low", low), ("high", high)):
        peak = int(np.argmax(np.abs(net.s[:, 1, 0])))
        result[f"peak_{name}_ghz"] = net.f[peak] / 1e9
        result[f"peak_s21_{name}_db"] = float(db(net.s[peak, 1, 0]))
        band = LOW_BAND if name == "low" else HIGH_BAND
        result[f"s11_{name}_db"] = band_max_db(net, net.s[:, 0, 0], BOTH_BANDS)
        result[f"s12_{name}_db"] = band_max_db(net, net.s[:, 0, 1], band)
        result[f"s22_{name}_db"] = band_max_db(net, net.s[:, 1, 1], band)
    return result


def low_gain_figures(low, high, low_gain_low, low_gain_high):
    """Gain step, match and stability of low gain, against high gain."""
    def s21_db(net, frequency):
        return float(db(at(net, net.s[:, 1, 0], frequency))[0])

    result = {
        "step_low_db": s21_db(low, SELECT_LOW_HZ) - s21_db(low_gain_low, SELECT_LOW_HZ),
        "step_high_db": s21_db(high, SELECT_HIGH_HZ) - s21_db(low_gain_high, SELECT_HIGH_HZ),
        "s11_low_gain_db": worst([band_max_db(net, net.s[:, 0, 0], BOTH_BANDS) for net in (low_gain_low, low_gain_high)], max),
        "mu_low_gain_min": mu_min(low_gain_low, low_gain_high),
    }
    for name, net in (("low", low_gain_low), ("high", low_gain_high)):
        peak = int(np.argmax(np.abs(net.s[:, 1, 0])))
        result[f"peak_low_gain_{name}_ghz"] = net.f[peak] / 1e9
        result[f"peak_s21_low_gain_{name}_db"] = float(db(net.s[peak, 1, 0]))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        low, high = read_network(folder / "lna_low.s2p"), read_network(folder / "lna_high.s2p")
        low_gain_low = read_network(folder / "lna_low_gain_low.s2p")
        low_gain_high = read_network(folder / "lna_low_gain_high.s2p")
        result = figures(low, high)
        result.update(low_gain_figures(low, high, low_gain_low, low_gain_high))
    except MeasureError as error:
        print(f"sp.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
