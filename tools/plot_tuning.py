#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py  Band and Vctrl tuning plot of a tuning run
# ------------------------------------------------------------------------------
"""Usage: plot_tuning.py RUN_FOLDER OUT.png

Reads tuning.txt of a tuning run (code, vctrl, frequency) and draws each band's
frequency at the Vctrl ends and at the hold voltage."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lo10g import measure


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    rows = measure.read_columns(Path(argv[1]) / "tuning.txt", 3)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for vctrl, style in ((measure.VCTRL_LOW, "^-"), (measure.VCTRL_HOLD, "o-"), (measure.VCTRL_HIGH, "v-")):
        points = sorted((code, hertz) for code, level, hertz in rows if abs(level - vctrl) < 1e-3)
        axes.plot([code for code, _ in points], [hertz / 1e9 for _, hertz in points], style, ms=3, lw=1,
                  label=f"Vctrl {vctrl:.1f} V")
    for edge in (measure.BAND_LOW_HZ, measure.BAND_HIGH_HZ):
        axes.axhline(edge / 1e9, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency, GHz")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2])


if __name__ == "__main__":
    main(sys.argv)
