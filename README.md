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

Every bench that judges a row takes its bias from `bias_ref` and `bias_filter`
as the macro does, with the filter bypass released or driven as `lo_cal`
drives it. Ideal sources stand only at the macro's pins: supplies, `en`, the
band bits and clocks through sg13g2 buffers, `vctrl` through 10 kohm and 20 pF,
and the divider bench's tank signal through its 100 ohm source. `vco_core` is
drawn, so every bench that holds it runs on its extracted netlist; the other
blocks run on their schematics with the kit's devices. The specification's
limits are in `signoff/lo10g.limits.toml`, and rows not yet met stand in
`signoff/pending` with their reasons and best figures.

The table lists every row with the figure that the CI run printed at each
corner. The bench column names the run, and the view is the extracted core with
schematic blocks around it unless noted.

RESULTS_TABLE

The CPU time of each bench, one ngspice thread, as printed by the bench itself
in the CI run, is listed below with the budget that CI plans for it.

CPU_TABLE

## 3. Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice with
XSPICE and d_cosim, Icarus Verilog, Magic, and the project's sign-off command
`signoff`, which judges every row of the specification over the locked corners.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF
OPEN` means every failure is on the pending list and the design is not yet
signed off.

| Command | What it does |
|---|---|
| `make` | netlists every leaf schematic with xschem, compiles `lo_cal`, and runs the whole-circuit bench at tt, printing its figures |
| `make layout` | draws `vco_core` with `layout/vco_core.tcl` in Magic into `build/layout/vco_core.gds` |
| `make layout-rules` | checks LU.b and the wide-metal spacing rules on that GDS with `lo10g/layout_rules.py` |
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
benches from their output files and is tested in `tests/`, together with the
layout rule script. Planted faults are patches in `tests/faults/`. The
datasheet is `doc/datasheet.rst`, the design review is in
`doc/design_review.rst` and the design failures met so far in
`doc/failures.rst`.

![Drawn core](doc/plots/vco_core_layout.png)
