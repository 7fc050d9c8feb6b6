# ------------------------------------------------------------------------------
# phase_noise.py  Leeson phase-noise estimate of the VCO core
# ------------------------------------------------------------------------------
"""Run as `python3 -m lo10g.phase_noise` from the project's root, with the
signoff environment set. Prints `name = number` lines, each marked as an
estimate, and exits non-zero without figures when a simulation or a measure
fails. The figure is a Leeson estimate, not a periodic noise analysis."""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from lo10g.core_points import STEP_LIMIT
from lo10g.measure import SUSTAINED_FALL, SUSTAINED_VPP, MeasureError, tank_frequency

BOLTZMANN     = 1.380649e-23
BAND_CODE     = 8
OFFSET_HZ     = 1e6
SWEEP_START   = 7e9
SWEEP_STOP    = 13e9
SWEEP_POINTS  = 601
CORE_SUBCKT   = "vco_core"
CORE_MODEL    = "sg13_lv_nmos"
# Path of the kit's PSP device inside one core-pair instance, as ngspice names it.
CORE_DEVICE   = "n.xvco.xcore.{instance}.nsg13_lv_nmos"
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT     = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
DECK          = "phase_noise.sp"
LOG           = "phase_noise.log"
MEASURES      = "measures.txt"
IMPEDANCE     = "tank_z.txt"
NOISE         = "noise_carrier.txt"
# The summed opvar currents of the core pair must match the current into the
# T1 drain centre tap, or the gm sums are scaled wrongly (m or nf handling).
CURRENT_MATCH = 0.05
NOISE_MATCH   = 0.01


class PhaseNoiseError(Exception):
    pass


# ---------------------------------------------------------------- Leeson
def leeson_dbc(offset, carrier, quality, signal_power, noise_factor, flicker_corner, temperature):
    """L(fm) = 10 log10((2FkT/Psig) (1 + (f0/(2 Q fm))^2) (1 + fc/fm)), in dBc/Hz."""
    floor = 2 * noise_factor * BOLTZMANN * temperature / signal_power
    shaping = 1 + (carrier / (2 * quality * offset)) ** 2
    flicker = 1 + flicker_corner / offset
    return 10 * math.log10(floor * shaping * flicker)


def figure_of_merit(phase_noise, carrier, offset, power):
    """FoM = L - 20 log10(f0/fm) + 10 log10(P / 1 mW), power in W."""
    return phase_noise - 20 * math.log10(carrier / offset) + 10 * math.log10(power / 1e-3)


# ---------------------------------------------------------------- tank
# Leeson's Q is the loaded Q of the resonator that the amplifier drives. Every
# loss at the drains counts (windings, bank switches, varactors, rfeed, rdeg,
# the buffer load and the core pair's own gds), but not the negative
# conductance that the pair's gm makes. The bench therefore reads the
# differential drain impedance at the rest operating point with each side's
# gm*vgs + gmb*vbs returned by a G element.
def tank_resonance(points):
    """Peak, loaded Q and phase-slope Q of a parallel resonance.

    points are (frequency, complex impedance). The loaded Q is the peak
    frequency over the -3 dB bandwidth of |Z|; the phase-slope Q is
    (w0/2) |d(arg Z)/dw| where the reactance crosses zero nearest the peak.
    For a parallel RLC both equal R/(w0 L)."""
    if len(points) < 3:
        raise PhaseNoiseError("impedance sweep has fewer than three points")
    magnitude = [abs(z) for _, z in points]
    peak = max(range(len(points)), key=magnitude.__getitem__)
    if peak in (0, len(points) - 1):
        raise PhaseNoiseError(f"|Z| peaks at the end of the sweep ({points[peak][0] / 1e9:.4g} GHz)")
    top = magnitude[peak]
    level = top / math.sqrt(2)

    def edge(indices):
        for inner, outer in indices:
            if magnitude[outer] < level <= magnitude[inner]:
                share = (magnitude[inner] - level) / (magnitude[inner] - magnitude[outer])
                return points[inner][0] + share * (points[outer][0] - points[inner][0])
        raise PhaseNoiseError("the -3 dB band of |Z| does not fit in the sweep")

    low = edge((index, index - 1) for index in range(peak, 0, -1))
    high = edge((index, index + 1) for index in range(peak, len(points) - 1))
    peak_frequency = points[peak][0]

    crossings = []
    for index in range(len(points) - 1):
        (f_a, z_a), (f_b, z_b) = points[index], points[index + 1]
        if z_a.imag > 0 >= z_b.imag:
            share = z_a.imag / (z_a.imag - z_b.imag)
            phase_a, phase_b = math.atan2(z_a.imag, z_a.real), math.atan2(z_b.imag, z_b.real)
            slope = abs(phase_b - phase_a) / (2 * math.pi * (f_b - f_a))
            crossings.append((f_a + share * (f_b - f_a), slope))
    if not crossings:
        raise PhaseNoiseError("the reactance of the tank does not cross zero in the sweep")
    zero, slope = min(crossings, key=lambda crossing: abs(crossing[0] - peak_frequency))
    return dict(peak_hz=peak_frequency, resistance=top,
                q_bandwidth=peak_frequency / (high - low),
                q_phase=math.pi * zero * slope)


# ---------------------------------------------------------------- noise
def device_totals(noise):
    """Per-device output noise densities; a name that extends another name
    with '_' is one generator of that device and is left out."""
    names = [name for name in noise if name.startswith("onoise_") and name != "onoise_spectrum"]
    prefixes = {name + "_" for name in names}
    return {name[len("onoise_"):]: noise[name] for name in names
            if not any(name.startswith(prefix) for prefix in prefixes)}


def noise_split(noise, core_devices):
    """Squared output densities of the core pair, the rest of the vco
    (windings, feed and degeneration resistors, bank, varactors) and every
    other block, checked against the total that ngspice printed."""
    totals = device_totals(noise)
    if not totals:
        raise PhaseNoiseError("the noise output lists no device")
    core = sum(totals.get(device, 0.0) for device in core_devices)
    missing = [device for device in core_devices if device not in totals]
    if missing:
        raise PhaseNoiseError(f"no noise of core device {missing[0]}")
    tank = sum(power for device, power in totals.items()
               if re.match(r"[a-z]+\.xvco\.", device) and device not in core_devices)
    total = noise["onoise_spectrum"]
    if abs(sum(totals.values()) - total) > NOISE_MATCH * total:
        raise PhaseNoiseError("device noise does not add up to the total; generators misread")
    if tank <= 0:
        raise PhaseNoiseError("the tank's own devices give no noise")
    return dict(core=core, tank=tank, other=total - core - tank, total=total)


def flicker_corner(noise, core_devices, frequency):
    """Corner of the core pair's drain current noise: the frequency at which
    the flicker part equals the channel thermal part (PSP generators
    _flicker and _idid), from one frequency with a 1/f flicker slope."""
    flicker = sum(noise.get(f"onoise_{device}_flicker", 0.0) for device in core_devices)
    thermal = sum(noise.get(f"onoise_{device}_idid", 0.0) for device in core_devices)
    if thermal <= 0:
        raise PhaseNoiseError("no channel thermal noise of the core pair in the noise output")
    return frequency * flicker / thermal


# ---------------------------------------------------------------- files
def read_measures(text, names):
    """`name value` lines that the deck echoed; every name in names is required."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            value = float(words[1])
        except ValueError:
            raise PhaseNoiseError(f"{MEASURES}:{number}: unparsed line: {line.strip()}") from None
        if not math.isfinite(value):
            raise PhaseNoiseError(f"{MEASURES}:{number}: not finite: {line.strip()}")
        values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise PhaseNoiseError(f"{MEASURES}: no value of {', '.join(missing)}")
    return values


def read_impedance(text):
    """(frequency, complex Z) rows of a wrdata file written with wr_singlescale."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 3:
                raise ValueError
            frequency, real, imaginary = (float(word) for word in words)
        except ValueError:
            raise PhaseNoiseError(f"{IMPEDANCE}:{number}: unparsed line: {line.strip()}") from None
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise PhaseNoiseError(f"{IMPEDANCE}:{number}: not finite: {line.strip()}")
        if points and frequency <= points[-1][0]:
            raise PhaseNoiseError(f"{IMPEDANCE}:{number}: frequency does not increase")
        points.append((frequency, complex(real, imaginary)))
    if not points:
        raise PhaseNoiseError(f"{IMPEDANCE}: empty")
    return points


def read_noise(text):
    """Squared densities from `print all` of a one-point noise1 plot. A name
    printed twice (PSP's two flicker generators) adds up."""
    noise = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
        if not match:
            raise PhaseNoiseError(f"{NOISE}:{number}: unparsed line: {line.strip()}")
        try:
            value = float(match[2])
        except ValueError:
            raise PhaseNoiseError(f"{NOISE}:{number}: not a number: {line.strip()}") from None
        # A negative thermal density (the kit's fully-on thick-oxide switch) shows as nan.
        if not math.isfinite(value) or value < 0:
            raise PhaseNoiseError(f"{NOISE}:{number}: not a valid density: {line.strip()}")
        name = match[1]
        if name == "frequency":
            noise[name] = value
        else:
            noise[name] = noise.get(name, 0.0) + value * value
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in noise:
            raise PhaseNoiseError(f"{NOISE}: no {name}")
    if noise["onoise_spectrum"] <= 0:
        raise PhaseNoiseError(f"{NOISE}: zero output noise")
    return noise


def core_pair(netlist_text):
    """Instance names of the core pair in the vco_core subcircuit, by side:
    every sg13_lv_nmos whose gate is g_p or g_n, with its channel between
    that side's drain and source."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found, pair = False, False, {"p": [], "n": []}
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CORE_SUBCKT
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) != 5 or positional[-1].lower() != CORE_MODEL:
            continue
        drain, gate, source, _ = (node.lower() for node in positional[:4])
        if gate not in ("g_p", "g_n"):
            continue
        side = gate[-1]
        if {drain, source} != {f"d_{side}", f"s_{side}"}:
            raise PhaseNoiseError(f"core device {words[0]} has its channel on {drain} and {source}")
        pair[side].append(keyword)
    if not found:
        raise PhaseNoiseError(f"the netlist has no subcircuit {CORE_SUBCKT}")
    if not pair["p"] or len(pair["p"]) != len(pair["n"]):
        raise PhaseNoiseError(f"core pair not found or unbalanced: {len(pair['p'])} and {len(pair['n'])} devices")
    return pair


# ---------------------------------------------------------------- deck
def defines(text, subckt):
    return re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def operating_point():
    """Band code and hold, as the tuning bench sets its hold points."""
    lines = [f"alter vband{bit} dc = {'$supply' if (BAND_CODE >> bit) & 1 else '0'}" for bit in range(4)]
    return lines + ["alter vhld_src dc = $supply"]


def deck_text(root, header, netlist, stdcell, pair):
    lines = [
        "lo10g phase_noise: band 8 at the hold voltage, kicked tank, drain impedance and noise without the core gm",
        f".include {header}",
        f".include {netlist}",
    ]
    if stdcell:
        lines.append(f".include {stdcell}")
    lines += [
        f".include {root}/spice/vco.spice",
        f".include {root}/spice/cml_div2.spice",
        f".include {root}/benches/core_tank.cir",
        "",
        "* ---------------------------------------------------------------- gm removal",
        "* Each G element returns one side's channel current gm*vgs + gmb*vbs from",
        "* source to drain. The controls pass a 1 F, 1 ohm high-pass, so the DC",
        "* operating point is untouched. Every gain stays 0 through the transient,",
        "* because the 1 F charge moving with the swing triples its run time.",
    ]
    for side in ("p", "n"):
        lines += [
            f"egate_{side}  gate_{side}  0 xvco.g_{side} xvco.s_{side} 0",
            f"cgate_{side}  gate_{side}  gate_ac_{side} 1",
            f"rgate_{side}  gate_ac_{side} 0 1",
            f"gcomp_{side}  xvco.s_{side} xvco.d_{side} gate_ac_{side} 0 0",
            f"ebody_{side}  body_{side}  0 0 xvco.s_{side} 0",
            f"cbody_{side}  body_{side}  body_ac_{side} 1",
            f"rbody_{side}  body_ac_{side} 0 1",
            f"gbody_{side}  xvco.s_{side} xvco.d_{side} body_ac_{side} 0 0",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option noinit",
        "set wr_singlescale",
        f"shell rm -f {MEASURES} {IMPEDANCE} {NOISE}",
        "save vdd buf_p buf_n xvco.d_p xvco.d_n l.xvco.xt1.ld1#branch l.xvco.xt1.ld2#branch",
        "op",
        "let supply_now = v(vdd)",
        'set supply = "$&supply_now"',
        "",
        "* ---------------------------------------------------------------- kicked tank",
    ]
    lines += operating_point()
    lines += [
        "option method=trap",
        f"tran {STEP_LIMIT:g} 4.5n 0 {STEP_LIMIT:g}",
        "let tank = v(buf_p) - v(buf_n)",
        "let drain = v(xvco.d_p) - v(xvco.d_n)",
        "let feed = i(l.xvco.xt1.ld2) - i(l.xvco.xt1.ld1)",
    ]
    measures = [
        ("edge_a", "when tank=0 rise=1 from=3n"),
        ("edge_b", "when tank=0 rise=12 from=3n"),
        ("swing_start", "pp tank from=3n to=3.5n"),
        ("swing_end", "pp tank from=4n to=4.5n"),
        ("drain_pp", "pp drain from=4n to=4.5n"),
        ("feed_mean", "avg feed from=3n to=4.5n"),
        ("supply_mean", "avg v(vdd) from=3n to=4.5n"),
    ]
    for name, _ in measures:
        lines.append(f"let {name} = -1")
    for name, what in measures:
        lines.append(f"meas tran {name} {what}")
    lines += [
        "let last = length(time) - 1",
        "let steps = time[1,last] - time[0,last-1]",
        "let inside = (time[0,last-1] ge edge_a) * (time[1,last] le edge_b)",
        "let step_eff = sqrt(mean(inside*steps^3)/mean(inside*steps))",
    ]
    for name, _ in measures + [("step_eff", None)]:
        lines.append(f'echo "{name} $&{name}" >> {MEASURES}')
    lines += [
        "let carrier = 10e9",
        "if edge_b > edge_a and edge_a > 0",
        "  let carrier = 11/(edge_b - edge_a)",
        "end",
        'set carrier_hz = "$&carrier"',
        "",
        "* ---------------------------------------------------------------- core pair at rest",
        "* reset first: an op after the transient starts from its last state",
        "reset",
        "option method=gear",
    ]
    lines += operating_point()
    lines += [
        "op",
        "let feed_op = i(l.xvco.xt1.ld2) - i(l.xvco.xt1.ld1)",
        f'echo "feed_op $&feed_op" >> {MEASURES}',
    ]
    for side in ("p", "n"):
        for quantity in ("gm", "gmb", "ids"):
            lines.append(f"let {quantity}_{side} = 0")
            for instance in pair[side]:
                device = CORE_DEVICE.format(instance=instance)
                lines.append(f"let {quantity}_{side} = {quantity}_{side} + @{device}[{quantity}]")
            lines.append(f'echo "{quantity}_{side} $&{quantity}_{side}" >> {MEASURES}')
        lines += [
            f"alter egate_{side} gain = 1",
            f"alter ebody_{side} gain = 1",
            f"alter gcomp_{side} gain = $&gm_{side}",
            f"alter gbody_{side} gain = $&gmb_{side}",
        ]
    lines += [
        "",
        "* ---------------------------------------------------------------- tank without gm",
        f"ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
        "let impedance = -(v(xvco.d_p) - v(xvco.d_n))",
        f"wrdata {IMPEDANCE} real(impedance) imag(impedance)",
        "noise v(xvco.d_p, xvco.d_n) itank lin 1 $carrier_hz $carrier_hz 1",
        f"print all > {NOISE}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- run
def check_log(text):
    if re.search(r"using klu", text, re.IGNORECASE):
        raise PhaseNoiseError("ngspice used KLU, which breaks .noise; the kit's .spiceinit must leave it off")
    for marker in ("Error", "error:", "Fatal", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise PhaseNoiseError(f"ngspice reported '{marker}'")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise PhaseNoiseError(f"{', '.join(missing)} not set")
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise PhaseNoiseError(f"{path}: no such file")
    return header.resolve(), netlist.resolve(), Path(os.environ["SIGNOFF_DIR"]).resolve(), temperature


def kit_file(relative):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / relative).is_file():
        raise PhaseNoiseError(f"PDK_ROOT does not hold {relative}")
    return Path(pdk_root) / relative


def simulate():
    root = Path.cwd().resolve()
    for relative in ("spice/vco.spice", "spice/cml_div2.spice", "benches/core_tank.cir"):
        if not (root / relative).is_file():
            raise PhaseNoiseError(f"{root / relative}: no such file; run from the project's root")
    header, netlist, folder, temperature = environment()
    header_text, netlist_text = header.read_text(), netlist.read_text()
    pair = core_pair(netlist_text)
    stdcell = None
    if not defines(header_text + netlist_text, "sg13g2_buf_1"):
        stdcell = kit_file(STDCELL_SPICE)

    # A command bench's folder holds no .spiceinit, and the kit's loads the OSDI models.
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        shutil.copy(kit_file(SPICEINIT), folder / ".spiceinit")
    (folder / DECK).write_text(deck_text(root, header, netlist, stdcell, pair))
    for name in (MEASURES, IMPEDANCE, NOISE):
        (folder / name).unlink(missing_ok=True)
    # The kit's .spiceinit finds its OSDI models through PDK, which may name another kit.
    environ = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / LOG, "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environ,
                                stdout=log, stderr=subprocess.STDOUT)
    check_log((folder / LOG).read_text(errors="replace"))
    if result.returncode != 0:
        raise PhaseNoiseError(f"ngspice exited {result.returncode}; see {folder / LOG}")
    for name in (MEASURES, IMPEDANCE, NOISE):
        if not (folder / name).is_file():
            raise PhaseNoiseError(f"ngspice wrote no {name}; see {folder / LOG}")
    return dict(
        measures=read_measures((folder / MEASURES).read_text(), [
            "edge_a", "edge_b", "swing_start", "swing_end", "drain_pp", "feed_mean", "supply_mean",
            "step_eff", "feed_op", "gm_p", "gm_n", "gmb_p", "gmb_n", "ids_p", "ids_n"]),
        impedance=read_impedance((folder / IMPEDANCE).read_text()),
        noise=read_noise((folder / NOISE).read_text()),
        core_devices=[CORE_DEVICE.format(instance=instance) for side in ("p", "n") for instance in pair[side]],
        temperature=temperature)


# ---------------------------------------------------------------- figures
def estimate(run):
    measures = run["measures"]
    edge_a, edge_b = measures["edge_a"], measures["edge_b"]
    if not edge_b > edge_a > 0:
        raise PhaseNoiseError("no oscillation edges in the read window")
    try:
        carrier = tank_frequency(11 / (edge_b - edge_a), measures["step_eff"], STEP_LIMIT)
    except MeasureError as error:
        raise PhaseNoiseError(str(error)) from None
    swing_start, swing_end = measures["swing_start"], measures["swing_end"]
    if swing_end < SUSTAINED_VPP or swing_end < (1 - SUSTAINED_FALL) * swing_start:
        raise PhaseNoiseError(f"band {BAND_CODE} does not sustain: {swing_start:.4g} then {swing_end:.4g} Vpp")
    if measures["feed_mean"] <= 0 or measures["drain_pp"] <= 0:
        raise PhaseNoiseError("no core current or no drain swing in the read window")

    rest_current = measures["ids_p"] + measures["ids_n"]
    if abs(rest_current - measures["feed_op"]) > CURRENT_MATCH * measures["feed_op"]:
        raise PhaseNoiseError(f"core pair opvars give {rest_current * 1e3:.4g} mA against "
                              f"{measures['feed_op'] * 1e3:.4g} mA into the drain centre tap")

    tank = tank_resonance(run["impedance"])
    noise = run["noise"]
    split = noise_split(noise, run["core_devices"])
    noise_factor = split["total"] / split["tank"]
    corner = flicker_corner(noise, run["core_devices"], noise["frequency"])

    amplitude = measures["drain_pp"] / 2
    signal_power = amplitude ** 2 / (2 * tank["resistance"])
    core_power = measures["feed_mean"] * measures["supply_mean"]
    phase_noise = leeson_dbc(OFFSET_HZ, carrier, tank["q_bandwidth"], signal_power,
                             noise_factor, corner, run["temperature"])
    thermal_only = leeson_dbc(OFFSET_HZ, carrier, tank["q_bandwidth"], signal_power,
                              noise_factor, 0.0, run["temperature"])
    return [
        ("pn_1mhz_dbc", phase_noise, "Leeson at 1 MHz offset, with the flicker corner below"),
        ("pn_1mhz_thermal_dbc", thermal_only, "Leeson at 1 MHz offset without the flicker term"),
        ("fom_dbc_hz", figure_of_merit(phase_noise, carrier, OFFSET_HZ, core_power), "FoM of pn_1mhz_dbc and the core power"),
        ("tank_q", tank["q_bandwidth"], "peak over -3 dB bandwidth of the drain impedance, core gm removed"),
        ("tank_q_phase", tank["q_phase"], "phase slope of the same impedance"),
        ("tank_peak_ghz", tank["peak_hz"] / 1e9, "peak of the same impedance"),
        ("tank_r_ohm", tank["resistance"], "differential drain resistance at the peak"),
        ("f0_ghz", carrier / 1e9, "kicked transient, 11 cycles from 3 ns, trapezoidal lag removed"),
        ("swing_vpp", swing_end, "buffer input, differential, 4 to 4.5 ns"),
        ("drain_swing_vpp", measures["drain_pp"], "drains, differential, 4 to 4.5 ns"),
        ("signal_power_mw", signal_power * 1e3, "drain swing in the tank resistance"),
        ("core_power_mw", core_power * 1e3, "vdd times the mean drain centre-tap current, 3 to 4.5 ns"),
        ("noise_factor", noise_factor, "assumed F, total drain noise over that of the vco's own losses, at rest"),
        ("flicker_corner_mhz", corner / 1e6, "assumed fc, core pair's 1/f corner at rest"),
    ]


def main():
    try:
        figures = estimate(simulate())
    except PhaseNoiseError as error:
        sys.exit(f"phase_noise: {error}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    for name, value, what in figures:
        print(f"{name:<20s} = {value:<11.5g} estimate: {what}")
    print(f"{'cpu_s':<20s} = {cpu:<11.1f} CPU time of this estimate bench")


if __name__ == "__main__":
    main()
