# ------------------------------------------------------------------------------
# test_phase_noise.py  Known-answer tests of the Leeson estimate
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from lo10g import phase_noise
from lo10g.phase_noise import PhaseNoiseError


def parallel_rlc(resistance, quality, centre, start, stop, count):
    inductance = resistance / (2 * math.pi * centre * quality)
    capacitance = 1 / ((2 * math.pi * centre) ** 2 * inductance)
    points = []
    for index in range(count):
        frequency = start + index * (stop - start) / (count - 1)
        omega = 2 * math.pi * frequency
        admittance = 1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance))
        points.append((frequency, 1 / admittance))
    return points


# ---------------------------------------------------------------- Leeson and FoM
def test_leeson_hand_worked():
    # F = 2, T = 300 K, Psig = 1 mW: 2FkT/Psig = 1.65678e-17, -167.807 dB.
    # f0 = 10 GHz, Q = 10, fm = 1 MHz: 1 + 500^2 = 250001, +53.979 dB.
    value = phase_noise.leeson_dbc(1e6, 10e9, 10, 1e-3, 2, 0.0, 300)
    assert value == pytest.approx(-113.828, abs=0.002)


def test_leeson_flicker_corner_at_the_offset_adds_3_db():
    without = phase_noise.leeson_dbc(1e6, 10e9, 10, 1e-3, 2, 0.0, 300)
    at_corner = phase_noise.leeson_dbc(1e6, 10e9, 10, 1e-3, 2, 1e6, 300)
    assert at_corner - without == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_leeson_falls_20_db_a_decade_inside_the_tank_bandwidth():
    near = phase_noise.leeson_dbc(1e5, 10e9, 10, 1e-3, 2, 0.0, 300)
    far = phase_noise.leeson_dbc(1e6, 10e9, 10, 1e-3, 2, 0.0, 300)
    assert near - far == pytest.approx(20, abs=0.01)


def test_figure_of_merit_hand_worked():
    # -110 - 20 log10(1e4) + 10 log10(2) = -186.990
    assert phase_noise.figure_of_merit(-110, 10e9, 1e6, 2e-3) == pytest.approx(-186.990, abs=0.001)


# ---------------------------------------------------------------- tank
def test_tank_resonance_of_a_parallel_rlc():
    points = parallel_rlc(500, 10, 10e9, 7e9, 13e9, 601)
    tank = phase_noise.tank_resonance(points)
    assert tank["peak_hz"] == pytest.approx(10e9, abs=10e6)
    assert tank["resistance"] == pytest.approx(500, rel=1e-3)
    assert tank["q_bandwidth"] == pytest.approx(10, rel=0.01)
    assert tank["q_phase"] == pytest.approx(10, rel=0.01)


def test_tank_resonance_refuses_a_band_wider_than_the_sweep():
    with pytest.raises(PhaseNoiseError, match="-3 dB"):
        phase_noise.tank_resonance(parallel_rlc(500, 2, 10e9, 9e9, 11e9, 201))


def test_tank_resonance_refuses_a_peak_at_the_sweep_end():
    with pytest.raises(PhaseNoiseError, match="end of the sweep"):
        phase_noise.tank_resonance(parallel_rlc(500, 10, 14e9, 7e9, 13e9, 601))


# ---------------------------------------------------------------- noise
NOISE_TEXT = """\
frequency = 1.000000e+10
inoise_spectrum = 1.000000e-11
onoise_spectrum = 5.000000e-09
onoise_n.xvco.xcore.x4.nsg13_lv_nmos = 3.000000e-09
onoise_n.xvco.xcore.x4.nsg13_lv_nmos_idid = 3.000000e-09
onoise_n.xvco.xcore.x4.nsg13_lv_nmos_flicker = 0.000000e+00
onoise_n.xvco.xcore.x4.nsg13_lv_nmos_flicker = 3.000000e-11
onoise_r.xvco.xt1.rd1 = 4.000000e-09
onoise_r.xvco.xt1.rd1_thermal = 4.000000e-09
onoise_n.xbuf.xr1.nr1_body 1/f noise = 0.000000e+00
"""
CORE = ["n.xvco.xcore.x4.nsg13_lv_nmos"]


def test_noise_split_and_factor():
    noise = phase_noise.read_noise(NOISE_TEXT)
    split = phase_noise.noise_split(noise, CORE)
    assert split["core"] == pytest.approx(9e-18)
    assert split["tank"] == pytest.approx(16e-18)
    assert split["total"] / split["tank"] == pytest.approx(25 / 16)


def test_flicker_corner_from_one_frequency():
    noise = phase_noise.read_noise(NOISE_TEXT)
    # (3e-11 / 3e-9)^2 of 10 GHz
    assert phase_noise.flicker_corner(noise, CORE, noise["frequency"]) == pytest.approx(1e6)


def test_noise_split_catches_a_misread_generator():
    text = NOISE_TEXT.replace("onoise_spectrum = 5.000000e-09", "onoise_spectrum = 6.000000e-09")
    with pytest.raises(PhaseNoiseError, match="add up"):
        phase_noise.noise_split(phase_noise.read_noise(text), CORE)


def test_noise_split_needs_every_core_device():
    with pytest.raises(PhaseNoiseError, match="x5"):
        phase_noise.noise_split(phase_noise.read_noise(NOISE_TEXT), CORE + ["n.xvco.xcore.x5.nsg13_lv_nmos"])


@pytest.mark.parametrize("line", [
    "onoise_r.xvco.xt1.rd1 = nan",
    "onoise_r.xvco.xt1.rd1 = -1e-9",
    "onoise_r.xvco.xt1.rd1 = 4e-09 V",
    "onoise_r.xvco.xt1.rd1 4e-09",
])
def test_read_noise_refuses_garbled_lines(line):
    with pytest.raises(PhaseNoiseError, match=phase_noise.NOISE):
        phase_noise.read_noise(NOISE_TEXT + line + "\n")


def test_read_noise_needs_the_total():
    text = "\n".join(line for line in NOISE_TEXT.splitlines() if not line.startswith("onoise_spectrum"))
    with pytest.raises(PhaseNoiseError, match="no onoise_spectrum"):
        phase_noise.read_noise(text)


# ---------------------------------------------------------------- measures and impedance
def test_read_measures():
    values = phase_noise.read_measures("edge_a 3.02677E-09\nswing_end 0.762\n", ["edge_a", "swing_end"])
    assert values == {"edge_a": pytest.approx(3.02677e-9), "swing_end": pytest.approx(0.762)}


@pytest.mark.parametrize("text, reason", [
    ("edge_a 3e-9\n", "no value of swing_end"),
    ("", "no value of edge_a"),
    ("edge_a 3e-9\nswing_end\n", "unparsed"),
    ("edge_a 3e-9\nswing_end 0.7 V\n", "unparsed"),
    ("edge_a 3e-9\nswing_end nan\n", "not finite"),
    ("edge_a 3e-9\nswing_end $&swing_end\n", "unparsed"),
])
def test_read_measures_refuses_missing_or_garbled(text, reason):
    with pytest.raises(PhaseNoiseError, match=reason):
        phase_noise.read_measures(text, ["edge_a", "swing_end"])


def test_read_impedance():
    points = phase_noise.read_impedance(" 7e9 29.1 91.7\n 7.01e9 29.3 91.9\n")
    assert points == [(7e9, complex(29.1, 91.7)), (7.01e9, complex(29.3, 91.9))]


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("7e9 29.1\n", "unparsed"),
    ("7e9 29.1 x\n", "unparsed"),
    ("7e9 29.1 inf\n", "not finite"),
    ("7e9 29.1 91.7\n7e9 29.3 91.9\n", "does not increase"),
])
def test_read_impedance_refuses_garbled(text, reason):
    with pytest.raises(PhaseNoiseError, match=reason):
        phase_noise.read_impedance(text)


# ---------------------------------------------------------------- netlist and log
CORE_NETLIST = """\
* extracted
.subckt vco_core d_p d_n g_p g_n s_p s_n vctrl_int b0 b1 b2 b3 vdd vss
X4 s_p g_p d_p vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
X5 d_p g_p s_p vss sg13_lv_nmos w=2u
+ l=0.13u
X6 s_n g_n d_n vss sg13_lv_nmos w=2u l=0.13u
X22 d_n g_n s_n vss sg13_lv_nmos w=2u l=0.13u
X0 s_p vctrl_int s_p vss sg13_lv_nmos w=3u l=0.3u
X1 d_p x3_p cap_cmim l=2.7u w=2.7u
.ends
.subckt other a g_p b vss
X9 a g_p b vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_core_pair_from_the_netlist():
    assert phase_noise.core_pair(CORE_NETLIST) == {"p": ["x4", "x5"], "n": ["x6", "x22"]}


def test_core_pair_refuses_a_missing_subcircuit():
    with pytest.raises(PhaseNoiseError, match="no subcircuit vco_core"):
        phase_noise.core_pair(CORE_NETLIST.replace("vco_core", "vco_other"))


def test_core_pair_refuses_a_channel_on_other_nets():
    with pytest.raises(PhaseNoiseError, match="X6"):
        phase_noise.core_pair(CORE_NETLIST.replace("X6 s_n g_n d_n", "X6 s_n g_n d_n__1"))


def test_defines_finds_the_buffer_cell():
    assert phase_noise.defines(".SUBCKT sg13g2_buf_1 X A VDD VSS\n", "sg13g2_buf_1")
    assert not phase_noise.defines("xdrv0 b0 band0_in vdd 0 sg13g2_buf_1\n", "sg13g2_buf_1")


@pytest.mark.parametrize("text", [
    "Using KLU as Direct Linear Solver\n",
    "Error: measure  edge_a  when(WHEN) : out of interval\n",
    "Error on line 12 or its substitute:\n",
    "doAnalyses: TRAN:  Timestep too small\n",
])
def test_check_log_refuses_failed_runs(text):
    with pytest.raises(PhaseNoiseError):
        phase_noise.check_log("Circuit: lo10g\n" + text)


def test_check_log_passes_a_clean_run():
    phase_noise.check_log("Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 601\n")


# ---------------------------------------------------------------- command
def test_command_without_environment_fails_without_figures(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    with pytest.raises(SystemExit) as stop:
        phase_noise.main()
    assert "not set" in str(stop.value.code)
    assert capsys.readouterr().out == ""


def test_estimate_refuses_a_dying_tank():
    run = dict(measures=dict(edge_a=3e-9, edge_b=4.1e-9, swing_start=0.5, swing_end=0.3, drain_pp=1.0,
                             feed_mean=3e-3, supply_mean=1.2, feed_op=2.9e-3, ids_p=1.45e-3, ids_n=1.45e-3,
                             step_eff=2e-12),
               impedance=[], noise={}, core_devices=CORE, temperature=300.15)
    with pytest.raises(PhaseNoiseError, match="does not sustain"):
        phase_noise.estimate(run)


def test_hand_worked_run_from_synthetic_files():
    # 11 cycles of a 10 GHz tank as the trapezoidal method shows them at 2 ps
    read = math.atan(math.pi * 10e9 * 2e-12) / (math.pi * 2e-12)
    measures = dict(edge_a=3e-9, edge_b=3e-9 + 11 / read, swing_start=0.76, swing_end=0.76, drain_pp=2.0,
                    feed_mean=2.5e-3, supply_mean=1.2, feed_op=2.9e-3, ids_p=1.45e-3, ids_n=1.45e-3,
                    step_eff=2e-12)
    noise = phase_noise.read_noise(NOISE_TEXT)
    run = dict(measures=measures, impedance=parallel_rlc(500, 10, 10e9, 7e9, 13e9, 601),
               noise=noise, core_devices=CORE, temperature=300.0)
    figures = {name: value for name, value, _ in phase_noise.estimate(run)}
    # Psig = 1^2 / (2 * 500) = 1 mW, F = 25/16, fc = 1 MHz at 1 MHz offset
    expected = (10 * math.log10(2 * (25 / 16) * 1.380649e-23 * 300 / 1e-3)
                + 10 * math.log10(1 + 500 ** 2) + 10 * math.log10(2))
    assert figures["signal_power_mw"] == pytest.approx(1.0, rel=2e-3)
    assert figures["tank_q"] == pytest.approx(10, rel=0.01)
    assert figures["pn_1mhz_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["core_power_mw"] == pytest.approx(3.0)
    assert figures["f0_ghz"] == pytest.approx(10.0)
    assert figures["noise_factor"] == pytest.approx(25 / 16)
