"""Spectrum of the sampler's 64 held samples from one signoff run folder.

usage: python3 doc/plots/plot_spectrum.py RUN_FOLDER OUTPUT.png TITLE
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from adcmeasure import records, spectrum


def main(folder, output, title):
    samples = np.array(records.read_column(f"{folder}/samples.txt"))
    power = spectrum.power_bins(samples)
    fund = int(np.argmax(power))
    floor = -130.0
    db = np.maximum(10 * np.log10(np.maximum(power, 1e-30) / power[fund]), floor)
    bins = np.arange(db.size)

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(bins[1:], floor, db[1:], linewidth=2)
    axes.set_ylim(floor, 5)
    axes.set_xlabel("bin (250 kS/s / 64)")
    axes.set_ylabel("dBc")
    axes.set_title(f"{title}, SFDR {spectrum.sfdr_db(samples):.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
