#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_calibration.py  Band search trace of the calibration runs
# ------------------------------------------------------------------------------
"""Usage: plot_calibration.py SPEC_FOLDER OUT.png

Reads calibration/CORNER/command.log (the code and count of each measurement,
and the chosen band) and model.json of a signoff run at each locked corner.
Draws the count of each measurement of lo_cal around the model, and the
model's frequency at the hold voltage for every code with the chosen band."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lo10g import model

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
STEP    = re.compile(r"^# step (\d+): code (\d+), (\d+) counts$")
BAND    = re.compile(r"^band = (\d+)$")


def read_run(folder):
    steps, band = [], None
    for line in (folder / "command.log").read_text().splitlines():
        if match := STEP.match(line):
            steps.append((int(match[1]), int(match[2]), int(match[3])))
        elif match := BAND.match(line):
            band = int(match[1])
    if not steps or band is None:
        sys.exit(f"error: {folder / 'command.log'}: no steps or no band")
    return steps, band, model.load(folder / "model.json")


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    figure, (counts, bands) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    for corner in CORNERS:
        steps, band, params = read_run(Path(argv[1]) / "calibration" / corner)
        line, = counts.plot([step for step, _, _ in steps], [count for _, _, count in steps], "o-", ms=3, lw=1,
                            label=f"{corner}, band {band}")
        for step, code, count in steps:
            counts.annotate(str(code), (step, count), fontsize=6, xytext=(2, 3), textcoords="offset points",
                            color=line.get_color())
        codes = list(model.CODES)
        bands.plot(codes, [float(model.frequency(params, code, params.v_hold)) / 1e9 for code in codes], "-",
                   lw=1, color=line.get_color(), label=corner)
        bands.plot(band, float(model.frequency(params, band, params.v_hold)) / 1e9, "o", ms=5,
                   color=line.get_color())
    counts.axhline(250, color="grey", lw=0.8, ls="--")
    counts.set_xlabel("measurement (code beside each point)")
    counts.set_ylabel("div_clk edges in 800 ns")
    counts.legend(fontsize=7)
    counts.grid(alpha=0.3)
    bands.axhline(10.0, color="grey", lw=0.8, ls="--")
    bands.set_xlabel("band code")
    bands.set_ylabel("model frequency at hold, GHz")
    bands.legend(fontsize=7)
    bands.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])


if __name__ == "__main__":
    main(sys.argv)
