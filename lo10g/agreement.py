# ------------------------------------------------------------------------------
# agreement.py  Model frequency and swing against core transients
# ------------------------------------------------------------------------------
"""Run as `python3 -m lo10g.agreement` (a signoff command bench). Fits the model
at codes 2, 5, 11 and 13, then compares its frequency and swing with the
transistors at codes 0, 8 and 15, each at Vctrl 0.3 V, the hold voltage and 0.9 V."""
import os
import sys
from pathlib import Path

from lo10g import core_points, model

MODES = ("low", "hold", "high")


def fit_points(points, codes):
    return [(point["code"], point["vctrl"], point["freq"], point["swing"])
            for point in points if point["code"] in codes and point["sustained"]]


def hold_voltage(points):
    held = [point["vctrl"] for point in points if point["mode"] == "hold"]
    return sum(held) / len(held)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    wanted = [(code, mode) for code in model.FIT_CODES + model.HELD_OUT for mode in MODES]
    deck = folder / "agreement.sp"
    core_points.write_deck(deck, f"lo10g agreement at {corner}: codes 2, 5, 11, 13 fitted, 0, 8, 15 held out", wanted)
    core_points.run(deck, folder)
    points, _ = core_points.read_points(folder)
    if sorted((point["code"], point["mode"]) for point in points) != sorted(wanted):
        raise core_points.SimulationError("points.txt does not hold every point of the deck")

    params = model.fit(fit_points(points, model.FIT_CODES), hold_voltage(points))
    model.save(params, folder / "model.json")
    fitted = fit_points(points, model.FIT_CODES)
    print(f"fit_points = {len(fitted)}")
    print(f"fit_error_pct = {model.fit_error(params, fitted):.4f}")
    print(f"hold_v = {hold_voltage(points):.4f}")

    # Held-out points: a dead one voids the figure, as in the tuning bench.
    worst, worst_amp, dead = 0.0, 0.0, 0
    for point in points:
        if point["code"] not in model.HELD_OUT:
            continue
        if not point["sustained"]:
            dead += 1
            model_vpp = float(model.amplitude(params, point["code"], point["vctrl"]))
            print(f"# code {point['code']} {point['mode']}: not sustained ({point['swing']:.3f} Vpp), no figure;"
                  f" the model gives {model_vpp:.3f} Vpp")
            continue
        error = (float(model.frequency(params, point["code"], point["vctrl"])) / point["freq"] - 1) * 100
        worst = max(worst, abs(error))
        print(f"error_code{point['code']}_{point['mode']}_pct = {error:.4f}")

        # Swing at the buffer input, the same node as the model's amplitude plane
        amp_error = (float(model.amplitude(params, point["code"], point["vctrl"])) / point["swing"] - 1) * 100
        worst_amp = max(worst_amp, abs(amp_error))
        print(f"amp_error_code{point['code']}_{point['mode']}_pct = {amp_error:.4f}")
    print(f"held_out_dead = {dead}")
    if dead == 0:
        print(f"error_pct = {worst:.4f}")
        print(f"amp_error_pct = {worst_amp:.4f}")
    print(f"cpu_s = {core_points.child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(core_points.run_bench(main))
