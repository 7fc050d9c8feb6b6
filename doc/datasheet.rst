.. ----------------------------------------------------------------------------
.. datasheet.rst  lo10g macro datasheet
.. ----------------------------------------------------------------------------

=========================================
lo10g 10 GHz wake-on-demand LO, datasheet
=========================================

1. Description
==============

lo10g is a 10 GHz local oscillator for a duty-cycled receiver on IHP SG13G2.
A dual-transformer differential Colpitts core with no tail transistor and no
cross-coupled pair is tuned by a 4-bit band bank at the drains and MOS
varactors at the sources. A self-biased reference sets the gate bias from a
replica of the core device, whose feed is filtered by a bypassed RC filter, so
the core reaches full swing within a few tens of nanoseconds of ``en``. A CML buffer drives the mixer, and a divide-by-32 chain
hands about 312 MHz to the calibration logic and to ``div_out``. Measured
figures are in the README's results table, each with its run, corner and view.

2. Operating conditions
=======================

The macro is specified over the following conditions.

============================  ==================
Supply                        1.08 to 1.32 V
Temperature                   -20 to 85 C
Reference clock               50 MHz
Tuning voltage (vctrl)        0.3 to 0.9 V
Mixer load (lo_p, lo_n)       30 fF each
============================  ==================

3. Ports
========

The macro's ports are listed below. In the transistor netlist
``spice/lo10g.spice`` the logic sits outside the analog top, and its outputs
enter on the ``*_l`` ports through standard-cell drivers; ``vdd_vco`` feeds only
the T1 drain centre tap.

==================  =========  ====================================================
Port                Direction  Function
==================  =========  ====================================================
vdd, vss            supply     1.08 to 1.32 V
vdd_vco             supply     T1 drain centre tap, same rail as vdd
en                  in         wake; low turns every bias off and pulls vbias to vss
ref_clk             in         50 MHz reference (to lo_cal)
rst_n               in         logic reset, asynchronous assert
cal_en              in         1: calibrate after wake (not built yet); 0: band_manual
band_manual[3:0]    in         band code when cal_en is 0
vctrl               analog in  tuning voltage from the PLL loop filter
lo_p, lo_n          out        10 GHz CML drive to the mixer
div_out             out        f / 32, about 312 MHz
band[3:0]           out        band code in use
cal_done            out        calibration finished (driven low, not built yet)
cal_error           out        no valid band found (driven low, not built yet)
==================  =========  ====================================================

4. Blocks
=========

Each leaf below is a wired xschem schematic in ``xschem/``, with the reason for
each size beside its device. vco_core is also drawn in Magic
(``layout/vco_core.tcl``), and its rows run on the extracted netlist. Currents
are the typical-corner budget of the plan, with the bias_ref current of the
plan change in the design review (section 5).

================  ===================================================  ==========
Block             Function                                             Budget
================  ===================================================  ==========
vco_core          Colpitts pair, C1, C2, 0.3 um source varactors,      3.0 mA
                  band bank of 2.7 um units
bias_ref          beta multiplier, start-up, core replica, wake leg    0.27 mA
bias_filter       4.6 Mohm rhigh, 0.2 pF on the replica feed's gate,   0
                  bypass, en pull-up
vctrl_hold        0.6 V pnpMPA reference, two transmission gates       0.10 mA
cml_buffer        AC-coupled tail-less pairs to divider and mixer      2.5 mA
cml_latch         10 GHz CML latch, AC-coupled clock                   1.25 mA
cml_latch_half    5 GHz CML latch                                      0.6 mA
cml_to_cmos       CML to rail-to-rail converter with enable            0.4 mA
tspc_div2         TSPC divide-by-two with enable preset                0.1 mA
================  ===================================================  ==========

5. Wake sequence
================

``en`` enters ``lo_cal`` through a two-stage synchroniser on ``ref_clk``. The
filter bypass is asserted by ``en`` itself and released on the second rising
edge of ``ref_clk`` after it, so it lasts 20 to 40 ns. ``hold`` is asserted
with the bypass, so ``vctrl_int`` is held at 0.6 V while the core wakes; with
``cal_en`` low it is released together with the bypass, and the ``vctrl`` pin
tunes the core from then on.

6. Core layout
==============

The core is drawn by one Magic script with the kit's device generators. M1 and
M2 are interdigitated in one row between dummies, the varactors are folded
into four rows per side, and the band bank and C2 are mirrored about the axis,
where the C2 node and its 120 kohm tie run. It measures 8430 um² and passes
the kit's DRC and LVS (``signoff run signoff/vco_core.toml``). The transformers
stay lumped models outside the drawn core.

.. image:: plots/vco_core_layout.png
   :width: 60%
