"""Model spectrum at both speeds, and DNL and INL against code, from one run
folder of the model bench.

usage: python3 doc/plots/plot_model.py RUN_FOLDER OUTPUT_PREFIX TITLE
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from adcmeasure import records, spectrum

RATES = {"fast": 250e3, "slow": 31.25e3}


def plot_spectra(folder, output, title):
    figure, axes_list = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
    floor = -130.0
    for axes, (speed, rate) in zip(axes_list, RATES.items()):
        codes = np.array(records.read_column(f"{folder}/sine_{speed}.txt"))
        power = spectrum.power_bins(codes)
        fund = int(np.argmax(power))
        db = np.maximum(10 * np.log10(np.maximum(power, 1e-30) / power[fund]), floor)
        frequency = np.arange(db.size) * rate / codes.size / 1e3
        axes.plot(frequency[1:], db[1:], linewidth=0.6)
        axes.set_ylim(floor, 5)
        axes.set_xlabel("frequency (kHz)")
        axes.set_title(f"{rate / 1e3:g} kS/s, SNDR {spectrum.sndr_db(codes):.1f} dB", fontsize=9)
        axes.grid(alpha=0.3)
    axes_list[0].set_ylabel("dBc")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def plot_linearity(folder, output, title):
    figure, axes_list = plt.subplots(2, 1, figsize=(7, 4.2), dpi=100, sharex=True)
    for speed in RATES:
        table = np.array(records.read_table(f"{folder}/linearity_{speed}.txt", 2))
        codes = np.arange(1, table.shape[0] + 1)
        axes_list[0].plot(codes, table[:, 0], linewidth=0.6, label=speed)
        axes_list[1].plot(codes, table[:, 1], linewidth=0.6, label=speed)
    axes_list[0].set_ylabel("DNL (LSB)")
    axes_list[1].set_ylabel("INL (LSB)")
    axes_list[1].set_xlabel("code")
    axes_list[0].legend(fontsize=8)
    for axes in axes_list:
        axes.grid(alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def main(folder, prefix, title):
    plot_spectra(folder, f"{prefix}_spectrum.png", title)
    plot_linearity(folder, f"{prefix}_linearity.png", title)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
