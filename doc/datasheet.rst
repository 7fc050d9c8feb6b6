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
the core reaches full swing within a few tens of nanoseconds of ``en``. A CML
buffer drives the mixer, and a divide-by-32 chain hands about 312 MHz to the
calibration logic ``lo_cal`` and to ``div_out``. After each wake, ``lo_cal``
counts the divided clock against a 50 MHz reference and picks the band whose
tuning range holds 10.0 GHz, with ``vctrl_int`` held at 0.6 V meanwhile.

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

The locked corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, wcs
passives), ss_hot (1.08 V, 85 C, wcs) and ff_cold (1.32 V, -20 C, bcs).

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
en                  in         wake; low turns the reference, buffer and divider
                               off and pulls vbias to vss. The band bank's lift
                               dividers still conduct from vdd_vco while en is
                               low.
ref_clk             in         50 MHz reference (to lo_cal)
rst_n               in         logic reset, asynchronous assert
cal_en              in         1: calibrate after wake; 0: use band_manual
band_manual[3:0]    in         band code when cal_en is 0
vctrl               analog in  tuning voltage from the PLL loop filter
lo_p, lo_n          out        10 GHz CML drive to the mixer
div_out             out        f / 32, about 312 MHz
band[3:0]           out        band code in use
cal_done            out        calibration finished, held until en falls
cal_error           out        no band holds 10.0 GHz, held until en falls
==================  =========  ====================================================

``cal_en`` and ``band_manual`` are settings of the host. They enter ``lo_cal``
without a synchroniser and must be stable while ``en`` rises.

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
                  band bank of 2.76 um units
bias_ref          beta multiplier, start-up, core replica, wake leg    0.27 mA
bias_filter       4.6 Mohm rhigh, 0.2 pF on the replica feed's gate,   0
                  bypass, en pull-up
vctrl_hold        0.6 V pnpMPA reference, two transmission gates       0.10 mA
cml_buffer        AC-coupled pairs to divider and mixer, mixer pair    2.5 mA
                  on a 100 ohm source resistor
cml_latch         10 GHz CML latch, AC-coupled clock                   1.25 mA
cml_latch_half    5 GHz CML latch                                      0.6 mA
cml_to_cmos       CML to rail-to-rail converter with enable            0.4 mA
tspc_div2         TSPC divide-by-two with enable preset                0.1 mA
lo_cal            wake sequencer, band search, 9-bit div_clk counter   442 cells
================  ===================================================  ==========

5. Wake and calibration
=======================

``en`` enters ``lo_cal`` through a two-stage synchroniser on ``ref_clk``. The
filter bypass is asserted by ``en`` itself and released on the second rising
edge of ``ref_clk`` after it, so it lasts 20 to 40 ns. ``hold`` is asserted
with the bypass, so ``vctrl_int`` is held at 0.6 V while the core wakes. With
``cal_en`` low, ``band`` follows ``band_manual`` and ``hold`` is released
together with the bypass.

With ``cal_en`` high the core wakes at code 8 and ``lo_cal`` searches the band
from bit 3 down. Each measurement settles for 2 reference cycles, counts the
rising edges of ``div_clk`` over a window of 40 cycles (800 ns, so 10.0 GHz
gives 250 counts) and reads the count 4 cycles after the window closes. The
window enters the ``div_clk`` domain through two flip-flops. A trial bit is
kept when its count reaches 250, so with every code alive the search ends at
the largest code c with N(c) >= 250. A code whose tank gives no divided edge
counts 0 and clears its bit. Codes c and c+1 are then counted again (c alone
at code 15) and the count nearer 250 is kept. ``cal_error`` is set when the kept count is 0 or
more than 5 counts from 250 (a band step of 3 counts plus two). ``hold`` falls
and ``cal_done`` rises when the search ends; ``band``, ``cal_done`` and
``cal_error`` hold until ``en`` falls, and a drop of ``en`` or ``rst_n``
restarts the sequence.

The timing of the sequence is given in the next table, for a reference edge
that follows ``en`` closely.

===================================  ===============================
Event                                Time after en
===================================  ===============================
bypass released                      20 to 40 ns
first window opens                   10 reference cycles after the
                                     synchronised en (220 to 240 ns)
six measurements of 46 cycles        0.92 us each
cal_done (search ends below 15)      5.70 to 5.72 us
cal_done (search ends at 15)         4.79 us (five measurements)
===================================  ===============================

6. Electrical characteristics
=============================

The table gives each row of the specification with its figure at each corner,
from the CI run of commit 43bcea0 on a clean clone: the extracted vco_core with every
other block on its schematic, on the real bias path, and the model fitted to
that circuit at each corner. Figures that miss their limit are pending
(section 9).

===========================================  ================  ========  ========  ========  ========  ==========================
Row                                          Limit             tt        ss_cold   ss_hot    ff_cold   Bench, view
===========================================  ================  ========  ========  ========  ========  ==========================
frequency, margin (MHz)                      >= 0              337.9     refused   refused   43.7      tuning, extracted core
frequency_step (MHz)                         <= 1              0.018     0.006     0.017     0.040     tuning, extracted core
band_step (%)                                <= 1.2            0.941     refused   refused   0.860     tuning, extracted core
room_above_hold (%)                          >= 2              2.68      refused   refused   2.78      tuning, extracted core
room_below_hold (%)                          >= 2              1.17      refused   refused   1.38      tuning, extracted core
swing, least case (mVpp)                     >= 400            551.6     dead      dead      808.9     swing, extracted core
wake, band 8 (ns)                            <= 150            11.9      25.3      24.2      7.3       chain, extracted core
wake_all_codes (ns)                          <= 150            9.8       dead      dead      4.3       swing, extracted core
power, band 8, 0.6 V (mW)                    < 15 at tt        13.64     6.70      9.03      19.09     chain, extracted core
power_top, code 4, 0.3 V, 10.38 GHz (mW)     < 15 at tt        14.63                                   power_top, extracted core
chain, divide ratio                          31.84 to 32.16    32.0000   none      none      32.0000   chain, extracted core
divider_speed, 13.4 GHz                      31.84 to 32.16    33.91     none      none      31.9974   divider, schematic
divider_margin                               31.84 to 32.16    31.9994   none      none      32.0010   divider, schematic
standby_current, buffer and divider (uA)     <= 10             0.266     0.004     0.890     0.253     divider, schematic
headroom_latch (mV)                          >= 50             11.7      6.5       -79.5     113.5     divider, schematic
hold_voltage (V)                             0.58 to 0.62      0.6029    0.6003    0.5921    0.6091    ref_start, schematic
vbias_wake_settling (%)                      -0.5 to 0.5       +0.02     -0.74     +0.10     +0.31     ref_start, schematic
calibration_time (us)                        <= 10             5.707     5.707     5.707     5.707     calibration, model
calibration_band (MHz)                       >= 0              143.6     119.9     123.8     147.9     calibration, model
chosen band                                                    5         1         1         10        calibration, model
agreement (%)                                <= 1.5            0.40      refused   refused   0.34      agreement, model against
                                                                                                         extracted core
phase_noise, Leeson (dBc/Hz)                 <= -105, stretch  -98.4     -93.4     -92.3     -100.6    phase_noise, extracted core
===========================================  ================  ========  ========  ========  ========  ==========================

"Refused" marks a tuning or agreement figure withheld because some points do
not sustain their swing (7 and 6 points of codes 12 to 15 towards 0.9 V at
ss_cold and ss_hot). "Dead" marks band 15, which does not start from noise at
ss_cold, and at ss_hot at 0.9 V. Every frequency of a kicked point is read on
the trapezoidal method at a 2 ps step limit, with the method's phase lag taken
out, and frequency_step is the move of a band end at half the step. The logic rows are met: ``logic_bench`` reports 0 failures over 55
cases, ``logic_reset`` 0 unknown outputs, and the routed block has +0.507 ns of
setup slack, +0.122 ns of hold slack and no route violation at the slow and
fast corners with a 5% derate.

The phase-noise figure is a Leeson estimate, not a periodic noise analysis. It
takes the loaded tank Q (8.0 to 8.8) from the drain impedance with the core
pair's gm removed, the noise factor (2.0 to 2.8) from ``.noise`` at rest, the
signal power from the kicked swing, and the flicker corner as the core pair's
own 1/f corner (22 to 26 MHz). Without the flicker term it gives -112.6 dBc/Hz
at tt. The figure of merit is -171.4 dBc/Hz at tt with 4.82 mW of core power.

7. Behavioural model
====================

The model in ``lo10g/model.py`` follows the network. The half circuit holds
the T1 drain winding with half its coupling to its twin (L_eff = 551.1 pH),
the drain capacitance, the band bank and C1 (387 fF) in series with the
source capacitance:

.. code-block:: text

   1/w^2 = L_eff (C_d + code C_u + C1 C_s / (C1 + C_s))
   C_s   = C_s0 + C_var tanh((vctrl - v_mid) / 0.25 V)

Each model bench fits C_d, C_u, C_s0, C_var and v_mid with
``scipy.optimize.least_squares`` to kicked core transients at codes 2, 5, 11
and 13, each at Vctrl 0.3 V, the hold voltage and 0.9 V. The hold points run
with ``vctrl_hold`` driving ``vctrl_int``, and their x coordinate is the
measured mean of ``vctrl_int``. Only points that sustain their swing enter the
fit. The amplitude is a plane in code and Vctrl through the same points. The
wake time is the bias settling time (``vbias`` within 1% after an ``en`` step
with the shortest bypass) plus the growth from the tank's kT/C level to 90% of
the amplitude at the small-signal rate -G/2C, read from the admittance across
the drains at rest for each fitted code.

A code gives divided edges in the model only where its growth rate is
positive and its swing at the buffer input reaches 400 mVpp, the input for
which the divider is designed. The model oscillator of the calibration and
logic benches gives no ``div_clk`` edge at any other code, as the transistor
chain gives none at band 8 at ss_cold.

The fitted parameters of the calibration runs of the CI run of commit 43bcea0 are given
below. They are also
``lo10g/model_corners.json``, from which the logic bench draws its corners.

=========  =====  =====  =====  =====  =====  =======  ===========  ==========
Corner     C_d    C_u    C_s0   C_var  v_mid  hold     fit points   bias
           (fF)   (fF)   (fF)   (fF)   (V)    (V)      (error %)    settle (ns)
=========  =====  =====  =====  =====  =====  =======  ===========  ==========
tt         246.9  6.95   312.4  78.5   0.589  0.6277   12 (0.22)    2.48
ss_cold    265.4  8.03   322.5  90.8   0.548  0.6103   10 (0.48)    30.77
ss_hot     265.4  7.85   323.2  90.0   0.512  0.5998   11 (0.39)    8.26
ff_cold    233.4  5.94   283.1  68.0   0.610  0.6420   12 (0.16)    1.38
=========  =====  =====  =====  =====  =====  =======  ===========  ==========

The model's frequency error against the transistors at the held-out codes is
given below, worst over Vctrl 0.3 V, the hold voltage and 0.9 V, from the
agreement runs of the same CI run. At the slow corners code 15 does not
sustain at any of the three points, so its error is not taken.

=========  ========  ========  =========
Corner     code 0    code 8    code 15
=========  ========  ========  =========
tt         -0.40%    -0.17%    -0.32%
ss_cold    -0.90%    -0.16%    dead
ss_hot     -0.69%    -0.16%    dead
ff_cold    -0.34%    -0.16%    -0.23%
=========  ========  ========  =========

The model's swing error at the same points, worst over the three Vctrl points,
is given below. The amplitude plane is least exact at the Vctrl ends, and at
ss_hot code 8 at 0.9 V the model gives 10.0% less swing than the transistors.

=========  ========  ========  =========
Corner     code 0    code 8    code 15
=========  ========  ========  =========
tt         -4.7%     -2.9%     -6.9%
ss_cold    -8.9%     -9.3%     dead
ss_hot     +6.9%     -10.0%    dead
ff_cold    -4.0%     +1.7%     -5.5%
=========  ========  ========  =========

The model's wake time at code 8 is 7.7, 44.6, 21.2 and 4.6 ns at tt, ss_cold,
ss_hot and ff_cold, against 11.9, 25.3, 24.2 and 7.3 ns from the chain bench.
The chain starts from a seeded noise current larger than the kT/C level, and
at ss_cold its tank grows well before ``vbias`` comes within 1% of its rest
value (30.8 ns), so the model is not a close wake estimate. The calibration bench uses it
only to hold back ``div_clk`` until the oscillator runs.

8. Plots
========

The tuning curves at each corner, from the tuning runs of the CI run of
commit 43bcea0 on the extracted core (hollow points do not sustain their swing):

.. image:: plots/tuning.png
   :width: 80%

The buffer-input swing of the same kicked points, over codes:

.. image:: plots/swing_codes.png
   :width: 80%

The wake of the whole circuit at tt, band 8, from the chain run of the same CI
run (extracted core, ``lo_cal`` co-simulated), which ends 35 ns after its
divided clock is steady:

.. image:: plots/wake_tt.png
   :width: 70%

The band search of ``lo_cal`` around the model at each corner, from the
calibration runs of the same CI run (count of each measurement, and the model's
frequency at the hold voltage with the chosen band):

.. image:: plots/calibration.png
   :width: 90%

9. Pending rows
===============

The rows below miss their limit at some corner. Each stays listed in
``signoff/pending`` with its reason and the attempts made, and is printed as
unmet by every CI run.

======================  ===========================================================
Row                     Best figure and cause
======================  ===========================================================
frequency               43.7 MHz at ff_cold and 337.9 MHz at tt; refused at
                        ss_cold and ss_hot, where 7 and 6 points of codes 12 to
                        15 do not sustain
swing, wake_all_codes   band 15 does not start from noise at ss_cold (1.88 mA of
                        core current), and at ss_hot at 0.9 V
band_step               0.941% at tt; refused at the slow corners
room_above_hold         2.68% at tt; refused at the slow corners
room_below_hold         1.17% at tt, 1.38% at ff_cold, against 2%
chain                   no division at ss_cold and ss_hot
divider_speed           33.91 at tt, no division at the slow corners
divider_margin          no division at the slow corners; 32.2843 in mismatch
                        sample 4 at tt (divider_margin_mismatch)
headroom_latch          11.7, 6.5 and -79.5 mV at tt, ss_cold and ss_hot
vbias_wake_settling     -0.74% at ss_cold
agreement               refused at the slow corners (dead code 15); 0.90% over the
                        points that sustain
phase_noise (stretch)   -98.4 dBc/Hz at tt, estimate
======================  ===========================================================

10. Core layout
===============

The core is drawn by one Magic script with the kit's device generators. M1 and
M2 are interdigitated in one row between dummies, the varactors are folded
into four rows per side, and the band bank and C2 are mirrored about the axis,
where the C2 node and its 120 kohm tie run. It measures 8452 um² and passes
the kit's DRC and LVS (``signoff run signoff/vco_core.toml``). The transformers
stay lumped models outside the drawn core.

.. image:: plots/vco_core_layout.png
   :width: 60%
