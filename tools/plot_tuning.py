#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py  Tuning and swing plots of the tuning runs
# ------------------------------------------------------------------------------
"""Usage: plot_tuning.py SPEC_FOLDER TUNING.png SWING.png

Reads tuning/CORNER/tuning.txt of a signoff run (code, vctrl, read frequency,
swing at the start and end of the read window, effective and limit step) at
each locked corner, and draws each band's frequency, with the integrator's lag
taken out as the tuning measurement does, and swing at the Vctrl ends and at
the hold voltage. Points that do not sustain their swing are drawn hollow."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lo10g import measure

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LEVELS  = ((measure.VCTRL_LOW, "^", "Vctrl 0.3 V"), (measure.VCTRL_HOLD, "o", "hold"),
           (measure.VCTRL_HIGH, "v", "Vctrl 0.9 V"))


def sustained(start, end):
    return end >= measure.SUSTAINED_VPP and end >= (1 - measure.SUSTAINED_FALL) * start


def draw(folder, out, column, ylabel, limits):
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 5.0), dpi=100, sharex=True, sharey=True)
    for corner, axis in zip(CORNERS, axes.flat):
        rows = measure.read_columns(Path(folder) / "tuning" / corner / "tuning.txt", 7)
        for level, marker, label in LEVELS:
            points = sorted(row for row in rows if abs(row[1] - level) < 1e-3)
            codes = [row[0] for row in points]
            values = [column(row) for row in points]
            line, = axis.plot(codes, values, "-", lw=0.8, label=label)
            for row, value in zip(points, values):
                filled = sustained(row[3], row[4])
                axis.plot(row[0], value, marker, ms=3.5, color=line.get_color(),
                          mfc=line.get_color() if filled else "none")
        for limit in limits:
            axis.axhline(limit, color="grey", lw=0.8, ls="--")
        axis.set_title(corner, fontsize=9)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("band code")
    for axis in axes[:, 0]:
        axis.set_ylabel(ylabel)
    axes[0, 0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    draw(argv[1], argv[2], lambda row: measure.tank_frequency(row[2], row[5], row[6]) / 1e9, "frequency, GHz",
         (measure.BAND_LOW_HZ / 1e9, measure.BAND_HIGH_HZ / 1e9))
    draw(argv[1], argv[3], lambda row: row[4], "buffer input swing, Vpp", (0.4,))


if __name__ == "__main__":
    main(sys.argv)
