#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_chain.py  Wake plot of a whole-circuit run
# ------------------------------------------------------------------------------
"""Usage: plot_chain.py RUN_FOLDER OUT.png

Reads chain.txt of a chain run (tank, div_clk, en) and draws the tank's cycle
amplitude and the divided clock against time."""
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
    time, (tank, divided, enable) = measure.read_wrdata(Path(argv[1]) / "chain.txt", 3)
    cycles = measure.cycle_amplitudes(time, tank, measure.crossings(time, tank))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    top.plot([when * 1e9 for when, _ in cycles], [amplitude * 1e3 for _, amplitude in cycles], lw=1)
    top.set_ylabel("tank, mVpp diff")
    top.grid(alpha=0.3)
    bottom.plot([t * 1e9 for t in time[::20]], divided[::20], lw=0.8, label="div_clk")
    bottom.plot([t * 1e9 for t in time[::20]], enable[::20], lw=0.8, label="en")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time, ns")
    bottom.legend(loc="center right", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])


if __name__ == "__main__":
    main(sys.argv)
