# ============================================================================
# model.py  behavioural model bench: fit to the transistors, then measure
# ============================================================================
"""Command bench of the behavioural model: fit to the transistors, then measure."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import compression, sp

SETTINGS = ("low", "high")
BANDS = {"low": sp.LOW_BAND, "high": sp.HIGH_BAND}
# S21 is fitted over each band and this much beyond its edges
FIT_MARGIN_HZ = 100e6
# input and output are read between the bands, the same in both settings
PORT_HZ = 5.5e9
# g3 is fitted from the levels whose gain has fallen at most this far
CUBIC_DB = 0.5
# port impedances of every bench
Z0 = 50.0
# S21 fixes the tank's resonance, bandwidth and peak, three figures for four
# parameters; the coil's value sets the tank's impedance scale
TANK_L = 0.72e-9
# per-tone available power of the two-tone run, well inside the cubic region
TWO_TONE_DBM = -30.0
# tones of the two-tone deck, lower then upper setting
TWO_TONES = {"low": (5.300e9, 5.301e9), "high": (5.700e9, 5.701e9)}
TWO_TONE_START = 10e-9
TWO_TONE_WINDOW = 1e-6


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def emf_amplitude(dbm):
    """EMF amplitude of a 50-ohm source of this available power."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (dbm / 10))


def available_dbm(emf):
    return 10 * math.log10(emf ** 2 / (8 * Z0 * 1e-3))


def input_transfer(gin, cin, frequency):
    """V(rfin) over the source EMF, with the model's input admittance."""
    return 1 / (1 + Z0 * (gin + 2j * math.pi * frequency * cin))


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def fit_ports(networks, frequency=PORT_HZ):
    """Input conductance and capacitance, and output resistance.

    Taken from Y11 and Z22 at one frequency between the bands, averaged over
    the settings, whose inputs differ only through S12.
    """
    y11, z22 = [], []
    for setting in SETTINGS:
        network = networks[setting]
        y11.append(complex(sp.at(network, network.y[:, 0, 0], frequency)[0]))
        z22.append(complex(sp.at(network, network.z[:, 1, 1], frequency)[0]))
    y, z = np.mean(y11), np.mean(z22)
    gin, cin, rout = y.real, y.imag / (2 * math.pi * frequency), z.real
    if not (gin > 0 and cin >= 0 and rout > 0):
        raise MeasureError(f"input G {gin:.4g} S, C {cin:.4g} F or output R {rout:.4g} ohm is not passive")
    return {"gin": gin, "cin": cin, "rout": rout}


def tank_response(frequency, peak, f0, q):
    """Parallel RLC impedance over its peak value, times peak."""
    ratio = np.asarray(frequency) / f0
    return peak / (1 + 1j * q * (ratio - 1 / ratio))


def model_s21(frequency, gin, cin, rout, g1, r, c, l=TANK_L):
    """S21 of the model with 50-ohm ports (the model's equations)."""
    omega = 2 * np.pi * np.asarray(frequency)
    tank = 1 / (1 / r + 1j * omega * c + 1 / (1j * omega * l))
    vin = 1 / (1 + Z0 * (gin + 1j * omega * cin))
    return 2 * vin * g1 * tank * Z0 / (Z0 + rout)


def fit_tank(frequency, s21, band, ports, l=TANK_L):
    """g1, R and C of one setting from the transistors' S21 around its band.

    The input and output of the model are taken out of S21 first; what is
    left is g1 times the tank's impedance, fitted in dB.
    """
    frequency, s21 = np.asarray(frequency, float), np.asarray(s21, complex)
    inside = (frequency >= band[0] - FIT_MARGIN_HZ) & (frequency <= band[1] + FIT_MARGIN_HZ)
    if inside.sum() < 5:
        raise MeasureError(f"fewer than 5 points between {band[0] - FIT_MARGIN_HZ:.4g} and {band[1] + FIT_MARGIN_HZ:.4g} Hz")
    f = frequency[inside]
    target = s21[inside] * (Z0 + ports["rout"]) / (2 * Z0) / input_transfer(ports["gin"], ports["cin"], f)
    if not np.all(np.isfinite(target)) or np.any(target == 0):
        raise MeasureError("S21 holds a zero or a value that is not finite")
    target_db = 20 * np.log10(np.abs(target))

    def residual(p):
        return 20 * np.log10(np.abs(tank_response(f, math.exp(p[0]), p[1] * 1e9, math.exp(p[2])))) - target_db

    top = int(np.argmax(target_db))
    start = [math.log(abs(target[top])), f[top] / 1e9, math.log(5.0)]
    solution = least_squares(residual, start)
    if not solution.success:
        raise MeasureError(f"the tank fit did not converge: {solution.message}")
    peak, f0, q = math.exp(solution.x[0]), solution.x[1] * 1e9, math.exp(solution.x[2])
    if not (f0 > 0 and q > 0.5):
        raise MeasureError(f"the tank fit gave f0 {f0:.4g} Hz and Q {q:.3g}")
    omega0 = 2 * math.pi * f0
    r = q * omega0 * l
    return {"g1": peak / r, "r": r, "c": 1 / (omega0 ** 2 * l), "f0": f0, "q": q,
            "rms_db": float(np.sqrt(np.mean(solution.fun ** 2)))}


def fit_cubic(sweep, transfer, cubic_db=CUBIC_DB):
    """k = 3 g3 / (4 g1), in 1/V^2, from one setting's compression sweep.

    sweep is [(available dBm, gain dB)], the first level small-signal, and
    transfer is |V(rfin) / EMF| at the tone. The fundamental of
    g1 v + g3 v^3 at amplitude A is g1 A (1 + k A^2), so the gain ratio less
    one is k A^2. The lowest level A0 is the reference and carries its own
    small k A0^2, so the ratio r to it gives r - 1 = k (A^2 - r A0^2)
    exactly: a least-squares line through the origin over the levels whose
    gain has fallen at most cubic_db.
    """
    if len(sweep) < 3:
        raise MeasureError("a sweep needs three levels or more")
    sweep = sorted(sweep)
    reference_level, small_signal = sweep[0]
    reference = emf_amplitude(reference_level) * transfer
    x, y = [], []
    for level, gain in sweep[1:]:
        if small_signal - gain > cubic_db:
            break
        amplitude = emf_amplitude(level) * transfer
        ratio = 10 ** ((gain - small_signal) / 20)
        x.append(amplitude ** 2 - ratio * reference ** 2)
        y.append(ratio - 1)
    if len(x) < 2:
        raise MeasureError(f"fewer than two levels above the first fall by at most {cubic_db} dB")
    x, y = np.array(x), np.array(y)
    return float(np.dot(x, y) / np.dot(x, x))


def cubic_iip3_dbm(k, transfer):
    """Input IIP3 in available power of a cubic with k = 3 g3 / (4 g1).

    The two-tone IM3 product meets the fundamental at A^2 = 1 / |k|, the
    amplitude at the model's input, here referred to the source.
    """
    if k == 0:
        raise MeasureError("no cubic term: the IIP3 is unbounded")
    return available_dbm(math.sqrt(1 / abs(k)) / transfer)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns and two rows or more, read {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return data


def read_model_ac(path):
    """Frequency and the model's S21 in each setting."""
    data = read_columns(path, 5)
    return data[:, 0], {"low": data[:, 1] + 1j * data[:, 2], "high": data[:, 3] + 1j * data[:, 4]}


def band_peak_db(frequency, s21, band):
    """Largest |S21| in dB within the band, the band's edges included."""
    frequency = np.asarray(frequency)
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise MeasureError(f"the sweep does not cover {band[0]:.4g} to {band[1]:.4g} Hz")
    points = np.concatenate(([band[0]], frequency[(frequency > band[0]) & (frequency < band[1])], [band[1]]))
    values = np.interp(points, frequency, s21.real) + 1j * np.interp(points, frequency, s21.imag)
    return float(np.max(20 * np.log10(np.abs(values))))


def tone(time, values, frequency):
    """Complex amplitude of one tone over uniform samples of whole periods."""
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * time))


def two_tone_iip3_dbm(time, values, tones, tone_dbm, start=TWO_TONE_START, window=TWO_TONE_WINDOW):
    """Input IIP3 from the output of a two-tone run, the worse of both sides.

    Samples are uniform; those from start over exactly one window are read.
    Each side's IIP3 is the tone's level plus half the gap between its
    fundamental and the third-order product beside it.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) < 3:
        raise MeasureError("fewer than three samples")
    step = float(time[-1] - time[0]) / (len(time) - 1)
    # the printed times carry rounding; the grid itself is uniform
    if not step > 0 or np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise MeasureError("the samples are not uniform")
    time = time[0] + step * np.arange(len(time))
    inside = (time >= start - step / 2) & (time < start + window - step / 2)
    count = int(round(window / step))
    if inside.sum() != count:
        raise MeasureError(f"{inside.sum()} samples in the window, {count} needed")
    t, v = time[inside], values[inside]
    f1, f2 = tones
    sides = []
    for fundamental, product in ((f1, 2 * f1 - f2), (f2, 2 * f2 - f1)):
        a, b = abs(tone(t, v, fundamental)), abs(tone(t, v, product))
        if a == 0 or b == 0:
            raise MeasureError(f"no output at {fundamental:.6g} Hz or at {product:.6g} Hz")
        sides.append(tone_dbm + 10 * math.log10(a / b))
    return min(sides)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def transistor_deck(deck, header, netlist, parameters=None):
    """A bench deck with signoff's header and cells in place of its own core.

    parameters gives new values to .param lines of the deck, each of which
    must be there.
    """
    parameters = dict(parameters or {})
    lines = []
    for line in Path(deck).read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in parameters:
            lines.append(f".param {match.group(1)} = {parameters.pop(match.group(1))}")
            continue
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        name = match.group(1)
        if Path(name).name == "lna_core.sp":
            lines += [f".include {header}", f".include {netlist}"]
        else:
            lines.append(f".include {(Path(deck).parent / name).resolve()}")
    if f".include {netlist}" not in lines:
        raise MeasureError(f"{deck}: does not include lna_core.sp")
    if parameters:
        raise MeasureError(f"{deck}: no .param {', '.join(parameters)}")
    return "\n".join(lines) + "\n"


def deck_parameter(deck, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", Path(deck).read_text(), re.MULTILINE)
    if not match:
        raise MeasureError(f"{deck}: no .param {name}")
    return float(match.group(1))


def model_card(ports, tanks, cubics):
    """The .model line of the fitted parameters."""
    values = {"gin": ports["gin"], "cin": ports["cin"], "rout": ports["rout"], "l": TANK_L}
    for setting in SETTINGS:
        values[f"g1_{setting}"] = tanks[setting]["g1"]
        values[f"g3_{setting}"] = 4 / 3 * cubics[setting] * tanks[setting]["g1"]
        values[f"r_{setting}"] = tanks[setting]["r"]
        values[f"c_{setting}"] = tanks[setting]["c"]
    text = " ".join(f"{name}={value:.8g}" for name, value in values.items())
    return values, f".model lnam lna_model {text}"


def simulate(deck_text, name, folder):
    """Run ngspice on a deck in the folder; any error fails."""
    deck = Path(folder) / name
    deck.write_text(deck_text)
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), deck.name], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in text.splitlines() if re.search(r"\berror\b|\bfatal\b|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{deck}: ngspice exit {result.returncode}; " + ("; ".join(errors[:3]) or "see its log"))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(root, folder, header, netlist, vdd):
    root, folder = Path(root), Path(folder)
    osdi = root / "build/model/lna.osdi"
    if not osdi.is_file():
        raise MeasureError(f"{osdi}: no such file; make model builds it")
    shutil.copy(osdi, folder / "lna.osdi")

    # 1. transistors
    simulate(transistor_deck(root / "benches/sp.sp", header, netlist), "sp.sp", folder)
    networks = {setting: sp.read_network(folder / f"lna_{setting}.s2p") for setting in SETTINGS}
    # the band centres alone, the sweeps that the fit reads
    deck = root / "benches/compression.sp"
    simulate(transistor_deck(deck, header, netlist, {"edges": 0}), "compression.sp", folder)
    sweeps = compression.read_table(folder / compression.TABLE)
    tone_hz = {"low": deck_parameter(deck, "flow"), "high": deck_parameter(deck, "fhigh")}

    # 2. fit
    ports = fit_ports(networks)
    tanks, cubics, transfers = {}, {}, {}
    for setting in SETTINGS:
        network = networks[setting]
        tanks[setting] = fit_tank(network.f, network.s[:, 1, 0], BANDS[setting], ports)
        transfers[setting] = abs(input_transfer(ports["gin"], ports["cin"], tone_hz[setting]))
        if setting not in sweeps:
            raise MeasureError(f"{compression.TABLE}: no {setting} setting")
        cubics[setting] = fit_cubic(sweeps[setting], transfers[setting])
    values, card = model_card(ports, tanks, cubics)
    amplitude = emf_amplitude(TWO_TONE_DBM)
    (folder / "model_params.spice").write_text(
        "* fitted by measure/model.py\n"
        f".param vdd = {vdd}\n.param tone_amp = {amplitude:.8g}\n{card}\n")

    # 3. model
    simulate((root / "benches/model_ac.sp").read_text(), "model_ac.sp", folder)
    frequency, model = read_model_ac(folder / "model_ac.txt")
    simulate((root / "benches/model_twotone.sp").read_text(), "model_twotone.sp", folder)
    waves = read_columns(folder / "model_twotone.txt", 3)

    result = {}
    for index, setting in enumerate(SETTINGS):
        network = networks[setting]
        transistors = band_peak_db(network.f, network.s[:, 1, 0], BANDS[setting])
        fitted = band_peak_db(frequency, model[setting], BANDS[setting])
        result[f"iip3_{setting}_dbm"] = two_tone_iip3_dbm(waves[:, 0], waves[:, 1 + index], TWO_TONES[setting], TWO_TONE_DBM)
        result[f"gain_error_{setting}_db"] = abs(fitted - transistors)
        result[f"peak_{setting}_transistors_db"] = transistors
        result[f"peak_{setting}_model_db"] = fitted
        result[f"iip3_{setting}_cubic_dbm"] = cubic_iip3_dbm(cubics[setting], transfers[setting])
        result[f"g1_{setting}_ms"] = values[f"g1_{setting}"] * 1e3
        result[f"g3_{setting}_ma_per_v3"] = values[f"g3_{setting}"] * 1e3
        result[f"r_{setting}_ohm"] = values[f"r_{setting}"]
        result[f"c_{setting}_pf"] = values[f"c_{setting}"] * 1e12
        result[f"f0_{setting}_ghz"] = tanks[setting]["f0"] / 1e9
        result[f"q_{setting}"] = tanks[setting]["q"]
        result[f"tank_fit_{setting}_rms_db"] = tanks[setting]["rms_db"]
    result["gin_ms"] = ports["gin"] * 1e3
    result["cin_ff"] = ports["cin"] * 1e15
    result["rout_ohm"] = ports["rout"]
    result["l_nh"] = TANK_L * 1e9
    points, errors = compression.figures(sweeps, expected=SETTINGS)
    result.update(points)
    return result, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set: run as signoff's command bench")
        result, errors = run(Path(args.root).resolve(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, compression.MeasureError, sp.MeasureError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    for error in errors:
        print(f"model.py: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
