"""Spectrum plot of a converter record"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import spectrum


def main():
    if len(sys.argv) != 4:
        print("usage: python3 -m benches.plot_spectrum CODES.txt SIGNAL_BIN OUT.png")
        return 2
    codes_path, signal_bin, out = sys.argv[1], int(sys.argv[2]), sys.argv[3]
    print(f"reading {codes_path}")
    try:
        codes = spectrum.check_record(np.loadtxt(codes_path))
        sndr = spectrum.sndr_db(codes, signal_bin)
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    power = spectrum.power_spectrum(codes)
    full_scale = spectrum.FULL_SCALE_AMPLITUDE ** 2 / 2
    level = 10 * np.log10(np.maximum(power[1:], 1e-12) / full_scale)
    bins = np.arange(1, power.size)

    # Draw the one-sided spectrum against frequency as a fraction of fs
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(bins / codes.size, level, marker=".", linewidth=0.8)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-100, 5)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"{codes.size}-point coherent FFT, SNDR {sndr:.1f} dB")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
