# ------------------------------------------------------------------------------
# core_points.py  Band and Vctrl points of the VCO in ngspice
# ------------------------------------------------------------------------------
"""Writes and runs the decks of the model benches on benches/core_tank.cir, the
circuit of the tuning bench, and reads back what they measured."""
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lo10g.measure import SUSTAINED_FALL, SUSTAINED_VPP, MeasureError, tank_frequency
from lo10g.model import ModelError

ROOT       = Path(__file__).resolve().parent.parent
MODES      = {"low": 0.3, "hold": None, "high": 0.9}
STEP_LIMIT = 2e-12


class SimulationError(Exception):
    pass


# ---------------------------------------------------------------- deck
def _header(title):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    lines = [title,
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT}/spice/vco.spice",
             f".include {ROOT}/spice/cml_div2.spice"]
    if "sg13g2_buf_1" not in Path(netlist).read_text() + Path(header).read_text():
        lines.append(f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines.append(f".include {ROOT}/benches/core_tank.cir")
    return lines


def _set_code(code):
    lines = []
    for bit in range(4):
        level = "$supply" if (code >> bit) & 1 else "0"
        lines.append(f"alter vband{bit} dc = {level}")
    return lines


def _set_mode(mode):
    if mode == "hold":
        return ["alter vhld_src dc = $supply"]
    return ["alter vhld_src dc = 0", f"alter vctrl dc = {MODES[mode]}"]


def point_lines(code, mode):
    """One kicked point on the trapezoidal method: frequency over 11 cycles of
    the buffer input from 3 ns with the effective time step there, swing over
    the first and last half nanosecond of the read window, and the mean of
    vctrl_int, which is the hold voltage at a hold point."""
    return (["reset"] + _set_code(code) + _set_mode(mode) + [
        "option method=trap",
        f"tran {STEP_LIMIT:g} 4.5n 0 {STEP_LIMIT:g}",
        "let tank = v(buf_p) - v(buf_n)",
        "let edge_a = -1",
        "let edge_b = -1",
        "let swing_start = -1",
        "let swing_end = -1",
        "let control = -1",
        "meas tran edge_a when tank=0 rise=1 from=3n",
        "meas tran edge_b when tank=0 rise=12 from=3n",
        "meas tran swing_start pp tank from=3n to=3.5n",
        "meas tran swing_end pp tank from=4n to=4.5n",
        "meas tran control avg v(vctrl_int) from=3n to=4.5n",
        "let freq = -1",
        "let step_eff = -1",
        "if edge_b > edge_a and edge_a > 0",
        "  let freq = 11/(edge_b - edge_a)",
        "  let last = length(time) - 1",
        "  let steps = time[1,last] - time[0,last-1]",
        "  let inside = (time[0,last-1] ge edge_a) * (time[1,last] le edge_b)",
        "  let step_eff = sqrt(mean(inside*steps^3)/mean(inside*steps))",
        "end",
        f'echo "point {code} {mode} $&control $&freq $&swing_start $&swing_end $&step_eff" >> points.txt',
        "destroy all"])


def growth_lines(code):
    """Admittance across the drains at rest, band `code`, hold voltage."""
    return (["reset"] + _set_code(code) + _set_mode("hold") + [
        "op",
        "ac lin 201 8G 12G",
        "let admittance = -1/v(xvco.d_p, xvco.d_n)",
        "let conductance = real(admittance)",
        "let susceptance = imag(admittance)",
        f"wrdata growth_{code}.txt conductance susceptance",
        "destroy all"])


def wake_lines(code):
    """en stepped at 1 ns with the oscillator at rest: bias settling alone,
    with the shortest bypass of 20 ns."""
    supply = os.environ["SIGNOFF_VDD"]
    return (["reset"] + _set_code(code) + _set_mode("hold") + [
        "option method=gear",
        f"alter @ven_src[pwl] = [ 0 0 1n 0 1.1n {supply} ]",
        f"alter @vbyp_src[pwl] = [ 0 0 1n 0 1.1n {supply} 21n {supply} 21.1n 0 ]",
        "tran 20p 40n 0 20p",
        "let settled = $vbias_rest",
        "let near = 0.99 * settled",
        "let bias_at = -1",
        "meas tran bias_at when v(vbias)=near cross=last",
        'echo "wake $&bias_at $&settled" >> points.txt',
        "destroy all"])


def write_deck(path, title, points, growth_codes=(), wake_code=None):
    lines = _header(title) + [
        "",
        ".control",
        "set num_threads=1",
        "option noinit",
        "set wr_singlescale",
        "save vdd buf_p buf_n vctrl_int vbias xvco.d_p xvco.d_n",
        "op",
        "let supply_now = v(vdd)",
        'set supply = "$&supply_now"',
        "let vbias_op = v(vbias)",
        'set vbias_rest = "$&vbias_op"',
        "shell rm -f points.txt",
    ]
    for code, mode in points:
        lines += point_lines(code, mode)
    for code in growth_codes:
        lines += growth_lines(code)
    if wake_code is not None:
        lines += wake_lines(wake_code)
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


# ---------------------------------------------------------------- run
def run(deck, folder):
    """ngspice in batch; a failed simulation raises."""
    folder = Path(folder)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not (folder / ".spiceinit").exists() and spiceinit.is_file():
        shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(Path(deck).name)], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}; see {folder / 'ngspice.log'}")
    for marker in ("Error:", "error:", "Fatal", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise SimulationError(f"ngspice reported '{marker}'; see {folder / 'ngspice.log'}")


def child_cpu_seconds():
    """CPU time of every simulator that this bench has run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- results
def read_points(folder):
    """Points as dicts, and the wake record if the deck had one."""
    path = Path(folder) / "points.txt"
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    points, wake = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "point" and len(words) == 8:
                code, mode = int(words[1]), words[2]
                control, read_hz, swing_start, swing_end, step = (float(word) for word in words[3:])
            elif words[0] == "wake" and len(words) == 3:
                wake = tuple(float(word) for word in words[1:])
                continue
            else:
                raise ValueError
        except ValueError:
            raise SimulationError(f"{path}:{number}: unparsed line: {line.strip()}") from None
        if mode not in MODES or not all(math.isfinite(value) for value in (control, read_hz, swing_start, swing_end, step)):
            raise SimulationError(f"{path}:{number}: unparsed line: {line.strip()}")
        sustained = read_hz > 0 and swing_end >= SUSTAINED_VPP and swing_end >= (1 - SUSTAINED_FALL) * swing_start
        freq = read_hz
        if read_hz > 0:
            try:
                freq = tank_frequency(read_hz, step, STEP_LIMIT)
            except MeasureError as error:
                raise SimulationError(f"{path}:{number}: {error}") from None
        points.append(dict(code=code, mode=mode, vctrl=control, freq=freq, swing=swing_end, sustained=sustained))
    return points, wake


def growth_rate(folder, code):
    """Small-signal growth rate of the tank envelope, -G / 2C, from the
    admittance across the drains at its zero-susceptance frequency."""
    path = Path(folder) / f"growth_{code}.txt"
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    try:
        table = np.loadtxt(path)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] < 3 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: expected columns frequency, conductance, susceptance")
    freq, conductance, susceptance = table[:, 0], table[:, 1], table[:, -1]
    crossing = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(crossing) != 1:
        raise SimulationError(f"{path}: {len(crossing)} resonances between 8 and 12 GHz, expected one")
    index = crossing[0]
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    omega = 2 * math.pi * (freq[index] + share * (freq[index + 1] - freq[index]))
    slope = (susceptance[index + 1] - susceptance[index]) / (2 * math.pi * (freq[index + 1] - freq[index]))
    capacitance = slope / 2
    conductance_at = conductance[index] + share * (conductance[index + 1] - conductance[index])
    return -conductance_at / (2 * capacitance), omega / (2 * math.pi)


# ---------------------------------------------------------------- entry
def run_bench(main):
    """Exit code of a model bench: a failed simulation or fit is an error."""
    try:
        return main()
    except (SimulationError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
