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
self-biased beta-multiplier reference drives the gate bias through a 2.2 Mohm,
0.45 pF noise filter whose resistor is shorted during the first reference
cycle, while a wake leg at the replica's current density charges the gate node
to its final value. A CML buffer drives the mixer and a divide-by-32 chain (two
CML divide-by-two stages and three TSPC stages) that hands about 312 MHz to the
calibration logic.

## 1. Block diagram

The diagram shows the signal path. The logic `lo_cal` is SystemVerilog; every
other block is transistors.

```
 en ──┬───────────────────────────────────────────────────────┐
      v                                                       v
 ┌──────────┐ vbias_raw ┌─────────────┐ vbias ┌────────────────────────────┐
 │ bias_ref │──────────>│ bias_filter │──────>│ T1 gate CT    T1 drain CT  │<── vdd_vco
 │ β-mult.  │── ibias ─┐│ 2.2 MΩ, byp │       │ vco_core: M1/M2, C1, C2,   │<── vctrl_int <─ vctrl_hold
 └──────────┘          │└──────▲──────┘       │ varactors, 4-bit bank      │<── band[3:0]
                       │       │ bypass       │ T2 source CT, rdeg to vss  │
                       │       │              └─────────────┬──────────────┘
                       │ ┌─────┴─────┐                      │ T2 secondary
                       │ │ lo_cal    │<── ref_clk           v
                       │ │ (SV)      │<──────────┐   ┌────────────┐ lo_p/lo_n
                       │ └───────────┘  div_clk  │   │ cml_buffer │─────────>
                       │                         │   └─────┬──────┘
                       └──────────────────────┐  │         v
                                      ┌───────┴──┴─────────────────────────────┐
                                      │ div32: cml_div2, cml_div2_half,        │
                                      │ cml_to_cmos, tspc_div2 x3 (f / 32)     │
                                      └────────────────────────────────────────┘
```

## 2. Results

Every figure below comes from `signoff` at the corner named, on the schematic
view (kit devices with estimated wire loads; no block is drawn yet). The
specification's limits are in `signoff/lo10g.limits.toml`; rows not yet met
stand in `signoff/pending` with their reasons.

The table lists every row of the specification and of the project's own
configuration, with the figure printed at each corner by the whole
`signoff run` of CI (`make test`), schematic view. "open" marks a part not built
yet. A missed row stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| frequency, coverage margin (MHz) | >= 0 | 725.5 | 374.6 | 373.5 | 414.1 | met on the schematic; the drawn core is open |
| frequency_mismatch, 5 samples at tt (MHz) | >= 0 | 713.2 to 736.3 | | | | met on the schematic |
| wake (ns) | <= 150 | 16.5 | 27.4 | 23.7 | 14.0 | met |
| swing at the buffer input (mVpp) | >= 400 at ss_cold | | 432.3 | | | met on the schematic; the drawn core is open |
| power (mW) | < 15 at tt | 12.95 | | | | met |
| chain_typical, divide ratio | 31.84 to 32.16 at tt | 32.0000 | | | | met |
| chain, divide ratio | 31.84 to 32.16 | 32.0000 | no division | no division | 32.0000 | missed at ss_cold and ss_hot |
| reference_startup, ramp ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| reference_startup_mismatch, 10 samples | 0.95 to 1.05 | 1.000 in all | | | | met |
| hold_reference_startup, ramp ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| calibration_time, calibration_band, agreement | | | | | | open (model, search and benches) |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | | | | | | open (cocotb bench, reset test, flow) |
| phase_noise (stretch) | <= -105 dBc/Hz | | | | | open |
| hold_voltage (V) | 0.58 to 0.62 | 0.6029 | 0.6003 | 0.5921 | 0.6091 | met |
| hold_isolation, pin at 0.3 V / 0.9 V (V) | 0.58 to 0.62 | 0.6029 | 0.6003 | 0.5920 | 0.6091 | met |
| divider_speed, divide ratio at 13.4 GHz | 31.84 to 32.16 | 35.66 | no division | no division | 31.99 | missed at tt, ss_cold, ss_hot |
| standby_current (uA) | <= 10 | 0.194 | 0.004 | 0.060 | 0.392 | met |
| band_step (%) | <= 1.2 | 1.074 | 1.181 | 1.167 | 0.946 | met |
| room_above_hold (%) | >= 2 | 2.38 | 0.51 | 2.30 | 2.66 | missed at ss_cold |
| room_below_hold (%) | >= 2 | 5.05 | 6.36 | 4.95 | 5.39 | met |
| core_stress_vgs / vgd / vds (V) | <= 1.5 / 1.5 / 1.8 | 1.23 / 1.23 / 1.17 | 1.10 / 1.10 / 0.97 | 1.09 / 1.09 / 0.93 | 1.37 / 1.62 / 1.45 | Vgd missed at ff_cold |
| vbias_wake_settling, 20 ns after en (%) | -0.5 to 0.5 | -0.11 | -0.96 | -0.27 | +0.15 | missed at ss_cold |
| vbias_end_settling, end of the chain run (%) | -0.5 to 0.5 | +1.32 | -0.52 | -0.06 | +1.71 | missed at tt, ss_cold, ff_cold |

The whole-circuit run at tt also printed a core current of 3.48 mA, a tank
frequency of 10.10 GHz at band 8 and Vctrl 0.6 V, a final swing of 1076 mVpp at
the buffer input, an amplitude drift of 0.005% over the last 50 ns, and the first
steady divided edge 23.0 ns after `en`. Its CPU time at tt is about 13 minutes (one
ngspice thread, reltol 1e-3); it is the longest bench, and the whole `signoff
run` took about 14 minutes on 8 cores. The other benches take under
3 minutes a corner.

The plots below come from the same CI run at tt, schematic view, drawn by
`tools/plot_chain.py` and `tools/plot_tuning.py` from the run folders.

![Wake at tt](doc/plots/chain_wake_tt.png)

![Tuning at tt](doc/plots/tuning_tt.png)


## 3. Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice with
XSPICE and d_cosim, Icarus Verilog, and the project's sign-off command
`signoff`, which judges every row of the specification over the locked corners.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF
OPEN` means every failure is on the pending list and the design is not yet
signed off.

| Command | What it does |
|---|---|
| `make` | types out every leaf schematic, netlists it with xschem, compiles `lo_cal`, and runs the whole-circuit bench at tt, printing its figures |
| `make test` | the CI test: unit tests of the measurement code, the pending list, then `signoff run signoff/lo10g.toml` whole |
| `bash .ci/run` | CI entry: installs the system and Python packages into `.venv`, then `make test` |

A missing `PDK_ROOT`, tool or netlist stops `make` with an error.

## 4. Sources

Leaf cells are xschem schematics in `xschem/`. Each is typed out by
`tools/typeset_schematic.py` from the hand-written device list of the same name
in `leaf/`, where every device carries the reason for its size. The levels above
the leaves are hand-written SPICE in `spice/` (`cml_div2`, `div32`, `vco`,
`lo10g`, and the transformer models `xfmr`). Benches are plain ngspice decks in
`benches/`. `lo10g/measure.py` takes the figures of the tuning and whole-circuit
benches from their output files and is tested in `tests/`. The datasheet is `doc/datasheet.rst`, the design review
is in `doc/design_review.rst` and the design failures met so far in
`doc/failures.rst`.
