# lo10g: 10 GHz wake-on-demand LO macro for IHP SG13G2

lo10g is the local oscillator of a duty-cycled receiver on IHP SG13G2. It covers
9.6 to 10.4 GHz in 16 bands, runs from 1.08 to 1.32 V over -20 to 85 C, and is
switched off between packets, so it must reach full swing within 150 ns of `en`.

The core is a dual-transformer differential Colpitts oscillator with no tail
transistor and no cross-coupled pair. Two sg13_lv NMOS half-Colpitts devices
share a floating C2 node. Transformer T1 feeds the drains, returns part of each
drain swing to the gate of the same side, and carries the gate bias on its
centre tap. Transformer T2 carries the sources to a small degeneration resistor
and hands the source swing to the buffer. The MOS varactors sit at the sources
and a 4-bit cap_cmim bank at the drains. The wake comes from the bias path: a
self-biased beta-multiplier reference drives the gate bias from a replica of
the core device. A 4.6 Mohm, 0.2 pF noise filter sits on the gate of the
replica's feed, so the core's gate current meets the low resistance of the
replica diode and not the filter. The filter resistor is shorted during the
first reference cycle, while a wake leg at the replica's current density
charges the gate node to its final value. A CML buffer drives the mixer and a divide-by-32 chain (two
CML divide-by-two stages and three TSPC stages) that hands about 312 MHz to the
calibration logic.

## 1. Block diagram

The diagram shows the signal path. The logic `lo_cal` is SystemVerilog; every
other block is transistors.

```
 en ──┬──────────────────────────────────────────────────┐
      v                                                  v
 ┌─────────────┐  vp   ┌──────────┐  vbias  ┌────────────────────────────┐
 │ bias_filter │<──────│ bias_ref │────────>│ T1 gate CT    T1 drain CT  │<── vdd_vco
 │ 4.6 MΩ, byp │──────>│ β-mult., │         │ vco_core: M1/M2, C1, C2,   │<── vctrl_int <─ vctrl_hold
 └──────▲──────┘  vpf  │ replica  │         │ varactors, 4-bit bank      │<── band[3:0]
        │ bypass       └────┬─────┘         │ T2 source CT, rdeg to vss  │
        │                   │ ibias         └─────────────┬──────────────┘
  ┌─────┴─────┐             │                             │ T2 secondary
  │ lo_cal    │<── ref_clk  │                             v
  │ (SV)      │<──────────┐ │                      ┌────────────┐ lo_p/lo_n
  └───────────┘  div_clk  │ │                      │ cml_buffer │─────────>
                          │ │                      └─────┬──────┘
                          │ └──────────────────┐         v
                          │    ┌───────────────┴─────────┴─────────────────┐
                          └────┤ div32: cml_div2, cml_div2_half,           │
                               │ cml_to_cmos, tspc_div2 x3 (f / 32)        │
                               └───────────────────────────────────────────┘
```

## 2. Results

Every bench that judges a row takes its bias from `bias_ref` and `bias_filter`
as the macro does, with the filter bypass released or driven as `lo_cal`
drives it. Ideal sources stand only at the macro's pins: supplies, `en`, the
band bits and clocks through sg13g2 buffers, `vctrl` through 10 kohm and 20 pF,
and the divider bench's tank signal through its 100 ohm source. Device noise,
silent in a transient, is a seeded white current: across the tank in the
swing, chain and divider benches, and across the master latch of each CML
stage in the divider bench, which would otherwise start exactly balanced
without mismatch. The divider bench's oscillator part carries the whole
divide-by-32, so the reference outputs see the macro's loads. `vco_core` is
drawn, so every bench that holds it runs on its extracted netlist; the other
blocks run on their schematics with the kit's devices. The specification's
limits are in `signoff/lo10g.limits.toml`, and rows not yet met stand in
`signoff/pending` with their reasons and best figures.

The table lists every row with the figure that the CI run of commit 43bcea0
printed at each corner, on a clean clone. The commit after it changes only
documents, plots, two comments of the power_top deck and the text of
`signoff/pending`. The bench column names the run, and
the view is the extracted core with schematic blocks around it. The model rows
(M) come from the same run: the model is fitted to the extracted core's
transients at that corner, and agreement compares it with the extracted core
at codes it was not fitted to.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench | State |
|---|---|---|---|---|---|---|---|
| frequency, coverage margin (MHz) | >= 0 | 337.9 | refused, 7 dead points (71.1 over the live codes) | refused, 6 dead points (36.5 over the live codes) | 43.7 | tuning | missed at ss_cold and ss_hot |
| frequency_mismatch, 5 samples at tt (MHz) | >= 0 | 337.1 to 339.0 | | | | tuning | met |
| frequency_step, move of a band end at half the step (MHz) | <= 1 | 0.018 | 0.006 | 0.017 | 0.040 | tuning | met |
| wake, band 8 (ns) | <= 150 | 11.9 | 25.3 | 24.2 | 7.3 | chain | met |
| swing at the buffer input, least of 4 cases (mVpp) | >= 400 at ss_cold | 551.6 | band 15 dead (code 0: 978 and 680) | band 15 at 0.9 V dead (92.8 mVpp at 0.3 V, still rising at 150 ns) | 808.9 | swing | missed |
| wake_all_codes (ns) | <= 150 | 9.8 | band 15 dead | band 15 dead at 0.9 V, not settled at 0.3 V | 4.3 | swing | missed at ss_cold and ss_hot |
| power, band 8 at Vctrl 0.6 V (mW) | < 15 at tt | 13.64 | 6.70 | 9.03 | 19.09 | chain | met |
| power_top, code 4 at Vctrl 0.3 V, 10.382 GHz (mW) | < 15 at tt | 14.63 | | | | power_top | met |
| chain_typical, divide ratio | 31.84 to 32.16 at tt | 32.0000 | | | | chain | met |
| chain, divide ratio | 31.84 to 32.16 | 32.0000 | no steady divided clock (334 mVpp) | no steady divided clock (436 mVpp) | 32.0000 | chain | missed at ss_cold and ss_hot |
| reference_startup, ramp ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | ref_start | met |
| reference_startup_mismatch, 10 samples | 0.95 to 1.05 | 1.000 in all | | | | ref_start | met |
| hold_reference_startup, ramp ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | ref_start | met |
| hold_voltage (V) | 0.58 to 0.62 | 0.6029 | 0.6003 | 0.5921 | 0.6091 | ref_start | met |
| hold_voltage_mismatch, 10 samples at tt (V) | 0.58 to 0.62 | 0.5883 to 0.6064 | | | | ref_start | met |
| hold_isolation and hold_isolation_high, pin at 0.3 V and 0.9 V (V) | 0.58 to 0.62 | 0.6029 | 0.6003 | 0.5920 | 0.6091 | hold | met |
| divider_speed, ratio at 13.4 GHz | 31.84 to 32.16 | 33.91 | no division | no division | 31.9974 | divider | missed at tt, ss_cold, ss_hot |
| divider_margin, ratio at 1.15 f_max | 31.84 to 32.16 | 31.9994 at 12.33 GHz | no division at 12.02 GHz | no division at 11.97 GHz | 32.0010 at 12.69 GHz | divider | missed at ss_cold, ss_hot |
| divider_margin_mismatch, 5 samples at tt | 31.84 to 32.16 | 31.9843 to 32.2843 (sample 4) | | | | divider | missed |
| standby_current, buffer and divider (uA) | <= 10 | 0.266 | 0.004 | 0.890 | 0.253 | divider | met |
| headroom_buffer (mV) | >= 50 | 466.4 | 535.4 | 489.4 | 437.4 | divider | met |
| headroom_latch (mV) | >= 50 | 11.7 | 6.5 | -79.5 | 113.5 | divider | missed at tt, ss_cold, ss_hot |
| headroom_ref (mV) | >= 50 | 254.1 | 165.3 | 97.5 | 266.1 | divider | met |
| replica_headroom (mV) | >= 50 | 254.2 | 165.3 | 97.6 | 409.5 | tuning | met |
| band_step (%) | <= 1.2 | 0.941 | refused | refused | 0.860 | tuning | refused at ss_cold and ss_hot |
| room_above_hold (%) | >= 2 | 2.68 | refused | refused | 2.78 | tuning | refused at ss_cold and ss_hot |
| room_below_hold (%) | >= 2 | 1.17 | refused | refused | 1.38 | tuning | missed |
| core_stress_vgs / core_stress_vgd / core_stress_vds (V) | <= 1.5 / 1.5 / 1.8 | 1.22 / 1.22 / 1.09 | 1.08 / 1.08 / 0.96 | 1.08 / 1.08 / 0.90 | 1.35 / 1.35 / 1.30 | swing | met |
| vbias_wake_settling, 20 ns after en (%) | -0.5 to 0.5 | +0.02 | -0.74 | +0.10 | +0.31 | ref_start (schematic) | missed at ss_cold |
| vbias_end_settling, settled offset (%) | -0.5 to 0.5 | -0.14 | +0.13 | +0.07 | -0.12 | swing | met |
| calibration_time (us) | <= 10 | 5.707 | 5.707 | 5.707 | 5.707 | calibration (M) | met |
| calibration_band, contain margin (MHz) | >= 0 | 143.6 (band 5) | 119.9 (band 1) | 123.8 (band 1) | 147.9 (band 10) | calibration (M) | met |
| agreement, worst of codes 0, 8, 15 (%) | <= 1.5 | 0.40 | refused, code 15 dead (0.90 over the rest) | refused, code 15 dead (0.69 over the rest) | 0.34 | agreement (M) | refused at ss_cold and ss_hot |
| logic_bench, failures of 55 cases | 0 | 0 | | | | logic_bench (M) | met |
| logic_reset, unknown outputs | 0 | 0 | | | | logic_reset (M) | met |
| logic_setup / logic_hold, slow and fast, 5% derate (ns) | >= 0 | +0.507 / +0.122 | | | | logic_flow | met |
| logic_route, violations | 0 | 0 | | | | logic_flow | met |
| phase_noise (stretch), Leeson estimate at 1 MHz (dBc/Hz) | <= -105 | -98.4 | -93.4 | -92.3 | -100.6 | phase_noise (M) | missed, gates nothing |
| band_span, core off (%) | >= 8.33 | 12.12 | 12.90 | 12.82 | 11.32 | core_band (vco_core.toml) | met |

The model oscillator of the calibration and logic benches gives no divided
edge at a code whose model growth rate is not positive or whose model swing at
the buffer input is below 400 mVpp. At ss_cold and ss_hot that leaves codes 0
to 7 at the hold voltage, so the first trial, code 8, counts 0 and the search
settles on band 1. The agreement bench also prints the model's swing error at
each held-out point that sustains: at most 6.9% at tt and 5.5% at ff_cold, and
up to 9.3% at ss_cold and 10.0% at ss_hot (code 8, Vctrl 0.9 V).

With mismatch the reference's 20 ns figure spreads over the ten samples at tt,
because the filtered gate reaches vbias with a gain of about 4.5. Only the
corner runs are judged by that row.

The CI run of commit 43bcea0 ended in `SIGNOFF OPEN`, with exit code 0: every
failed item is in `signoff/pending` with its reason. The divider bench's chain
runs as a circuit of its own (below), so in each mismatch sample its devices
take other draws of the same seed than in the CI run of commit 87ff32b, where
the five samples gave 31.9877 to 32.0021. Sample 4 at tt gives 32.2843 at its
margin frequency, outside the row's 32.16. The latch's clock headroom, already
pending, is the cause, so the miss is listed and the draws are kept.

The power row reads the chain run at band 8 and Vctrl 0.6 V (9.84 GHz). The
tank swing, and with it the current of the core, the buffer pairs and the
divider, is largest at the top of the range, so the power_top bench runs the
whole macro as the chain bench wires it, with Vctrl at 0.3 V, and
binary-searches band_manual in the same run for the lowest code that runs at
or below 10.4 GHz. It reads the power over eight div_clk periods once they
agree within 0.1% with the eight before. In the CI run that is code 4 at
10.382 GHz, 1.087 Vpp at the buffer input and 4.43 mA of core current, read
from 114 ns after en, on the trapezoidal method at a 2 ps step limit.

The tuning, agreement, calibration and phase-noise benches read each kicked
point over 11 cycles from 3 ns on the trapezoidal method, at a 2 ps step
limit. That method adds no damping of its own, and its phase lag is the
bilinear warping, so `lo10g/measure.py` takes the read frequency back through
tan(w h / 2), with h the effective step of the read window. The tuning bench
reads the two band ends again at 1 ps, and the larger move is the
frequency_step row, at most 0.040 MHz (ff_cold) in the CI run. On the gear
method at the same step every frequency read 0.48 to 0.57% low (design
failures, 1.19). Other settings of a kicked point were measured on commit
3f4140f, on the gear method: KLU gave the same frequency in the same time,
reltol 1e-3 moved it by 0.74 MHz, and a read window from 2.5 ns instead of
3.0 ns moved the frequencies by up to 7.5 MHz at ss_cold, where the hold
points still settle, so these settings stay. A swing run with reltol 1e-3 lost
the gate current that the settled-offset row reads (design failures, 4.16),
and swing checks from 30 ns read it before it settled (4.15).

The tuning bench also ran at the crossings of fast transistors with fast
passives at 85 C (`make crossings`, `crossings/crossings.toml`, outside CI),
on the working tree that became commit 43bcea0. It gave a coverage margin of 62.3 MHz at
1.08 V and 42.6 MHz at 1.32 V, no point without a sustained swing, and
0.077 and 0.125 MHz of move at half the step (SIGNOFF PASS). The room below
hold is 0.58% and 1.04% there, under the room_below_hold row's 2%, which is
pending at the locked corners too.

### Simulation time

The CPU time of each bench, one ngspice thread, as printed by the bench
itself in the CI run of commit 43bcea0 on a clean clone, is listed below with
the plan's budget in core-minutes for each CI run. `.ci/run` took 64 minutes
of wall time on 8 cores, against the 60 minutes aimed at, the sign-off's spec
stage 52 of them and its planted faults 11.

| Bench | Blocks held | CPU per run (min) | Runs in CI | Core-minutes | Budget |
|---|---|---|---|---|---|
| tuning | whole analog path at rest, 48 kicked points and 2 at half the step | 12.3 to 13.8 | 4 corners and 5 samples | 117 | 100 |
| divider | VCO with div32 for f_max, then buffer and divide-by-32 as a circuit apart | 5.8 to 7.1 | 4 corners and 5 samples | 59 | 100 |
| chain | whole macro with lo_cal co-simulated, until read | 9.7 to 11.1 | 4 corners | 42 | 80, at most 20 a corner |
| swing | whole analog path woken from en, 4 cases | 17.4 to 27.1 | 4 corners | 83 | 80 |
| agreement | whole analog path at rest, 21 kicked points | 4.4 to 5.0 | 4 corners | 18 | 40 for these three |
| calibration | 12 kicked points, 4 AC runs, a wake run, lo_cal in cocotb | 3.4 to 3.7 | 4 corners | 14 |  |
| phase_noise | band 8 kicked, drain impedance, `.noise` | 0.2 to 0.3 | 4 corners | 1 |  |
| power_top | whole macro with lo_cal co-simulated, band search and settled read | 13.7 | tt | 14 | 40 for these and the rest |
| ref_start, hold | bias_ref, bias_filter, vctrl_hold | 0.0 to 0.4 | 4 corners, 10 samples of ref_start | 5 |  |
| logic_bench | lo_cal in cocotb and Icarus | 0.6 | once | 0.6 |  |
| logic_reset, logic_flow, core_band | Icarus; stock OpenROAD flow; drawn core, AC | not printed | once; once; 4 corners |  |  |
| planted faults | agreement at 4 corners, logic_bench, ref_start at 4 corners | not printed | stage of 11 minutes |  |  |

The benches that print their CPU time add up to 353 core-minutes, and the
whole run used 380 core-minutes of user time.

The tuning and swing benches are over their budgets in this run, and the run
over the 60 minutes. Their decks and settings are those of the CI run of
commit c654f10, where they took 85 and 62 core-minutes and the whole run 51
minutes, and the tuning bench took 12.3 to 13.8 CPU-minutes a run here
against 8.9 to 9.9 there, so this run's machine was about 35% slower. The
buffer change of commit 43bcea0 touches neither bench beyond the buffer's
load on the tank. power_top ran from 38 to 52 minutes into the spec stage and
ended it, 1.6 minutes after the swing run at ss_hot (27.1 minutes). The CPU
time of a run moves by 10 to 20% with the load of the machine too: in the CI
run of commit f9220a2, which shared the machine with other runs for part of
its time, the chain's tt run took 20.4 minutes and the divider 106
core-minutes in all.

Three benches were made cheaper, and each was shown old against new at tt.
The old figures come from `signoff sim` runs of the unchanged benches of
commit 3f4140f, the new ones from `signoff sim` runs of the changed benches,
on the same circuit.

| Bench, figure at tt | Old | New | Moved |
|---|---|---|---|
| chain, CPU (min) | 51.5 | 19.3 | |
| chain, wake (ns) | 12.0705 | 12.0705 | no |
| chain, divide ratio | 31.99999 | 31.99996 | under its 1e-4 resolution |
| chain, power (mW) | 14.067 | 14.039 | -0.20% |
| chain, core current (mA) | 4.0768 | 4.0793 | +0.06% |
| chain, first steady divided edge (ns) | 23.576 | 23.576 | no |
| divider, CPU (min) | 21.2 | 11.0 | |
| divider, 12 of its 13 figures | | | no |
| divider, tank swing at f_max (mVpp) | 1168.09 | 1167.84 | -0.02% |
| swing, every figure | | | no, since no case is dead at tt |

The chain run used to last 300 ns. It now stops every 10 ns from 80 ns and,
once the tank's swing is flat within 1% over 5 ns and two blocks of four
div_clk periods agree within 0.1%, runs 35 ns more without a stop, over which
the ratio and the currents are read. The ratio moved by less than its 1e-4
resolution. The power moved by 0.2%, more than the 0.01 mW to which it is
printed: the buffer and divider currents still rise with the bias filter's
3 us settling, by 0.35% between 125 ns and 300 ns, so neither end of the run
reads a power settled to that resolution. The divider bench's chain runs now
form a circuit of their own, loaded with `source` from a copy of the deck
that `benches/divider_chain.sh` writes, so the oscillator run no longer
carries the chain's devices and the chain runs no longer carry the
oscillator's. The oscillator's time steps changed slightly, which moved the
tank swing read at f_max by 0.02%, inside the 0.2% sampling error of a peak
read at 2 ps steps. A swing case that is still below 10 mVpp and grows by less
than 1% a nanosecond 45 ns after en now ends as dead at 50 ns instead of
60 ns, which touches only dead cases.

## 3. Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice with
XSPICE and d_cosim, Icarus Verilog, Magic, Yosys, OpenROAD-flow-scripts under
`FLOW_HOME` (default `/opt/orfs/flow`), the Python packages of
`requirements.txt` (NumPy, SciPy, cocotb, KLayout, pytest), and the project's
sign-off command `signoff`, which judges every row of the specification over the locked corners.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF
OPEN` means every failure is on the pending list and the design is not yet
signed off.

| Command | What it does |
|---|---|
| `make` | netlists every leaf schematic with xschem, compiles `lo_cal`, and runs the whole-circuit bench at tt, printing its figures |
| `make layout` | draws `vco_core` with `layout/vco_core.tcl` in Magic into `build/layout/vco_core.gds` |
| `make layout-rules` | checks LU.b and the wide-metal spacing rules on that GDS with `lo10g/layout_rules.py` |
| `make logic-bench`, `make logic-reset` | the cocotb bench of `lo_cal` around the model, and its reset test in Icarus |
| `make flow` | `lo_cal` through the kit's stock OpenROAD flow, printing routed slack and violations |
| `make crossings` | the tuning bench at ff with bcs passives and 85 C at 1.08 V and 1.32 V, with its own rows (`crossings/crossings.toml`); run by hand, outside CI |
| `make plots RUN=...` | the datasheet plots from the spec folder of a `signoff run` (needs matplotlib) |
| `make test` | the CI test: unit tests, the layout rules, the pending list, then `signoff run` of `signoff/vco_core.toml` and of `signoff/lo10g.toml` |
| `bash .ci/run` | CI entry: installs the system and Python packages into `.venv`, then `make test` |

A missing `PDK_ROOT`, tool or netlist stops `make` with an error.

## 4. Sources

Leaf cells are wired xschem schematics in `xschem/`, with the reason for each
size as a text beside its device and repeated units as instance vectors. The
levels above the leaves are hand-written SPICE in `spice/` (`cml_div2`,
`div32`, `vco`, `lo10g`, and the transformer models `xfmr`). `vco_core` is also
drawn by `layout/vco_core.tcl`, and `signoff/vco_core.toml` signs its DRC, LVS
and one row on the core alone. Benches are plain ngspice decks in `benches/`.
`lo10g/measure.py` takes the figures of the tuning, swing and whole-circuit
benches from their output files. The behavioural model is `lo10g/model.py`;
the command benches `agreement`, `calibration` and `phase_noise` write their
decks on `benches/core_tank.cir`, the circuit of the tuning bench, and fit the
model for themselves. The logic is `rtl/lo_cal.sv`, with its cocotb bench
(`lo10g/logic_bench.py`), reset test (`benches/lo_cal_reset_tb.sv`) and flow
script (`benches/logic_flow.sh` with `flow/lo_cal/`). The Python parts are
tested in `tests/`, together with the layout rule script. Planted faults are
patches in `tests/faults/`. `crossings/crossings.toml` holds the tuning rows at
the fast-hot crossings, which `make crossings` runs outside CI. The datasheet
is `doc/datasheet.rst`, the design review is in `doc/design_review.rst` and the
design failures met so far in `doc/failures.rst`.

![Drawn core](doc/plots/vco_core_layout.png)
