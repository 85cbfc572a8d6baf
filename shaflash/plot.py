"""Plots of bench records: python3 -m shaflash.plot sine RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import numpy as np

from . import measure
from .post import SINE_CYCLES


def sine(folder, target):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    codes = np.loadtxt(Path(folder) / "sine_codes.txt", dtype=int)
    length = codes.size
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum_db = 10 * np.log10(spectrum / spectrum[SINE_CYCLES] + 1e-30)
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 6))
    top.step(np.arange(length), codes, where="post", lw=1)
    top.set_xlabel("sample")
    top.set_ylabel("code")
    top.set_title(f"shaflash at tt, schematic: {length}-sample coherent tone, SNDR {measure.sndr_db(codes, SINE_CYCLES):.1f} dB")
    top.grid(alpha=0.3)
    bottom.stem(np.arange(spectrum_db.size) / length, np.maximum(spectrum_db, -80), bottom=-80, basefmt=" ")
    bottom.set_xlabel("frequency / fs")
    bottom.set_ylabel("dB to the tone")
    bottom.set_ylim(-80, 5)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "sine":
        sys.exit("usage: python3 -m shaflash.plot sine RUN_FOLDER OUT.png")
    sine(sys.argv[2], sys.argv[3])
