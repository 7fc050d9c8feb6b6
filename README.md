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

RESULTS_TABLE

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
benches from their output files and is tested in `tests/`. The design review is
in `doc/design_review.rst` and the design failures met so far in
`doc/failures.rst`.
