# ============================================================================
# results.py  typical-corner table and plots of the main job
# ============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

from measure import compression, model  # noqa: E402
from measure.corner_tables import TableError, read_run  # noqa: E402

SETTING_NAMES = {"low": "lower setting", "high": "upper setting"}
BENCHES = ["sp", "noise", "varactor", "bias", "tran", "model"]


def write_table(build, table):
    """Every figure that each bench printed at tt, from its `signoff sim` run."""
    lines = ["| Bench | Figure | Value at tt (extracted core; varactor: schematic) |", "|---|---|---|"]
    for bench in BENCHES:
        figures = read_run(Path(build) / f"lna.sim.{bench}" / "spec" / bench / "tt")
        lines += [f"| {bench} | {name} | {value:.4g} |" for name, value in figures.items()]
    Path(table).write_text("\n".join(lines) + "\n")


def plot_s21(run, png):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for setting, colour in (("low", "tab:blue"), ("high", "tab:red")):
        network = skrf.Network(str(Path(run) / f"lna_{setting}.s2p"))["4-7.5ghz"]
        axes.plot(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, 1, 0])), colour, label=SETTING_NAMES[setting])
    for start, stop in ((5.15, 5.35), (5.47, 5.825)):
        axes.axvspan(start, stop, color="0.9")
    axes.axhline(12, color="0.4", linestyle="--", linewidth=0.8)
    axes.set(xlabel="Frequency (GHz)", ylabel="S21 (dB)", title="S21, tt, extracted core")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(png)


def plot_nf(run, png):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for setting, colour in (("low", "tab:blue"), ("high", "tab:red")):
        data = np.loadtxt(Path(run) / f"nf_{setting}.txt")
        axes.plot(data[:, 0] / 1e9, data[:, 1], colour, label=SETTING_NAMES[setting])
    axes.axhline(4.0, color="0.4", linestyle="--", linewidth=0.8)
    axes.set(xlabel="Frequency (GHz)", ylabel="Noise figure (dB)", title="Noise figure, tt, extracted core", ylim=(0, 4.5))
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(png)


def plot_s11(run, png):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for setting, colour in (("low", "tab:blue"), ("high", "tab:red")):
        network = skrf.Network(str(Path(run) / f"lna_{setting}.s2p"))["4-7.5ghz"]
        axes.plot(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, 0, 0])), colour, label=SETTING_NAMES[setting])
    for start, stop in ((5.15, 5.35), (5.47, 5.825)):
        axes.axvspan(start, stop, color="0.9")
    axes.axhline(-6, color="0.4", linestyle="--", linewidth=0.8)
    axes.set(xlabel="Frequency (GHz)", ylabel="S11 (dB)", title="S11, tt, extracted core")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(png)


def model_parameters(path):
    """Parameters of the .model card that the model bench wrote."""
    text = Path(path).read_text()
    card = next((line for line in text.splitlines() if line.startswith(".model")), None)
    if card is None:
        raise ValueError(f"{path}: no .model card")
    return {name: float(value) for name, value in (field.split("=") for field in card.split()[3:])}


def plot_compression(run, png):
    """Transistors' single-tone gain against the fitted model's cubic."""
    run = Path(run)
    sweeps = compression.read_table(run / compression.TABLE)
    parameters = model_parameters(run / "model_params.spice")
    frequency, s21 = model.read_model_ac(run / "model_ac.txt")
    tones = {"low": 5.3e9, "high": 5.7e9}
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    levels = np.linspace(-40, -10, 121)
    for setting, colour in (("low", "tab:blue"), ("high", "tab:red")):
        points = np.array(sweeps[setting])
        axes.plot(points[:, 0], points[:, 1], "o", color=colour, markersize=4,
                  label=f"transistors, {SETTING_NAMES[setting]}")
        transfer = abs(model.input_transfer(parameters["gin"], parameters["cin"], tones[setting]))
        k = 0.75 * parameters[f"g3_{setting}"] / parameters[f"g1_{setting}"]
        small = np.interp(tones[setting], frequency, 20 * np.log10(np.abs(s21[setting])))
        ratio = np.array([1 + k * (model.emf_amplitude(level) * transfer) ** 2 for level in levels])
        keep = ratio > 0.3
        axes.plot(levels[keep], small + 20 * np.log10(ratio[keep]), "-", color=colour, linewidth=1,
                  label=f"model, {SETTING_NAMES[setting]}")
    axes.set(xlabel="Input power (dBm)", ylabel="Gain (dB)",
             title="Single-tone gain at 5.3 and 5.7 GHz, tt")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


def main(argv):
    if len(argv) != 3:
        print("usage: results.py RESULTS SIGNOFF_BUILD PLOTS", file=sys.stderr)
        return 2
    results, build, plots = map(Path, argv)
    plots.mkdir(parents=True, exist_ok=True)
    try:
        write_table(build, results / "table.md")
        plot_s21(build / "lna.sim.sp/spec/sp/tt", plots / "s21_tt.png")
        plot_nf(build / "lna.sim.noise/spec/noise/tt", plots / "nf_tt.png")
        plot_s11(build / "lna.sim.sp/spec/sp/tt", plots / "s11_tt.png")
        plot_compression(build / "lna.sim.model/spec/model/tt", plots / "compression_tt.png")
    except (TableError, OSError, ValueError, KeyError, compression.MeasureError, model.MeasureError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
