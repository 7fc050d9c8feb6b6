.. ----------------------------------------------------------------------------
.. design_review.rst  Faults found in the plan and what covers each
.. ----------------------------------------------------------------------------

===================
lo10g design review
===================

1. Plan review
==============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The table below lists each fault they showed with
its failing case, the fix taken into the plan, the test or run that covers it,
and the result so far. Results come from the schematic view at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 17 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - R1
     - A 20 ns bypass charges the filter capacitor and gate load to about 60% of
       vbias, and the rest settles with 0.8 us or more once the resistor is back.
     - serious
     - Reference at 90% within 8 ns, filter C at most 0.5 pF with at least
       1.6 Mohm, a wake leg of at least 60 uA at the output diode's density,
       vbias pulled to VSS when en falls.
     - ref_start (vbias error 20 ns after en), chain (vbias error and
       amplitude drift at the end)
     - ref_start: vbias error 20 ns after en -0.11% (tt), -0.96% (ss_cold, missed), -0.27% (ss_hot), +0.15% (ff_cold). chain: vbias against the reference at 299 ns +1.32% at tt and +1.71% at ff_cold (missed, pending), amplitude drift 0.005% at tt over the last 50 ns, wake 14 to 27 ns at every corner.
   * - R2
     - The search ends at the largest c with N(c) >= 250, so comparing with c-1
       can keep the wrong band; code 0 is never counted; no clock still gives
       band 15.
     - serious
     - Count c and c+1 (c alone at 15), keep the count nearer 250, set
       cal_error for a kept count of 0 or more than a step plus two counts away.
     - cocotb directed cases
     - Not run: the search and its cocotb bench are not built yet.
   * - R3
     - The first window counts while vctrl_int moves and before div_clk starts.
     - serious
     - hold asserted on entry to WAKE, first window 10 reference cycles after
       the synchronised en.
     - cocotb with gated div_clk; chain prints the first divided edge
     - Bypass and hold timing of lo_cal run in chain; first steady divided edge 23.0 ns after en at tt. The count window and its cocotb cases are not built yet.
   * - R4
     - A VDD/2 hold gives 0.54 V at 1.08 V and fights the loop filter.
     - serious
     - Self-biased 0.6 V +- 20 mV reference with its own start-up; one
       transmission gate isolates the pin and another drives vctrl_int.
     - hold bench with the pin at 0.3 and 0.9 V through 10 kohm and 20 pF;
       ref_start prints the hold voltage and its ramp ratio
     - hold bench: vctrl_int 0.6029 V held with the pin at 0.3 and 0.9 V, 0.300 and 0.900 V after release (tt); held 0.592 to 0.609 V at every corner.
   * - R5
     - With 4% per band the 1.4% calibration residual leaves under 1% of room.
     - serious
     - At least 6% per band, step at most 1.2%, at least 2% above and below
       the hold frequency in every band at every corner.
     - tuning prints room per code and band step
     - tuning: room above hold 2.38% and below 5.05% (least over codes), band step 1.07%, least band tuning 7.6% at tt. Room above is 0.51% at ss_cold (missed, pending).
   * - R6
     - A model with the varactor in parallel with the bank misses codes 0 and
       15 by more than 1.5%.
     - serious
     - 1/w^2 = L_eff (C_d + code C_u + C1 C_s / (C1 + C_s)), fitted at codes 2,
       5, 11 and 13.
     - model unit test and agreement bench
     - Not run: the model is not built yet.
   * - R7
     - With T2's centre tap at VSS nothing sets the core current.
     - serious
     - rdeg of about 50 ohm of rppd from T2's centre tap to VSS.
     - chain prints the core current
     - chain: core current 3.48 mA at tt while oscillating (budget 3.0 mA), 1.74 mA ss_cold, 2.29 mA ss_hot, 4.83 mA ff_cold.
   * - R8
     - Open band switches with nodes at VSS are pulled below ground by the
       swing and conduct.
     - serious
     - Open-switch nodes lifted through at least 30 kohm of rhigh.
     - tuning prints the open switches' peak Vgs and Vgd
     - tuning: open switches' peak Vgs 0.002 V and Vgd 1.16 V at tt, 0.084 and 1.37 V at ff_cold; the switches stay off.
   * - R9
     - The reference current rises when hot, so the stacks lose headroom at
       ss_hot and ff 1.08 V 85 C.
     - moderate
     - Headroom rule and divider toggle margin at ss_cold, ss_hot and ff
       1.08 V 85 C.
     - operating-point bench and divider sweep at those corners
     - divider bench divides by 32 at 8.5 GHz at every corner and at 11.5 GHz at tt and ff_cold only. A hand operating-point check found the latch clock switches 63 to 132 mV short of the headroom rule at ss_cold and ss_hot. Still open.
   * - R10
     - The drain reaches about 2 V at ff_cold while the gate swings in
       antiphase.
     - serious
     - C1 drawn from drain to source, peaks at most 1.5 V (Vgs, Vgd) and
       1.8 V (Vds) at ff_cold, T2 ratio chosen for it.
     - swing prints the core devices' peaks
     - swing: peak Vgs, Vgd, Vds 1.37, 1.62, 1.45 V at ff_cold; Vgd missed (row core_stress_vgd, pending).
   * - R11
     - The C2 node touches only capacitors.
     - moderate
     - Tied to VSS through at least 100 kohm of rhigh.
     - tuning operating point converges with no rshunt option
     - tuning: the operating point converges with no rshunt option at every corner.
   * - R12
     - div_clk is timed at 3.0 ns but runs at up to 2.8 ns; the power table
       and the chain CPU time need checking.
     - minor
     - Flow times div_clk at 2.5 ns; analog power summed again to 12.1 mW;
       chain CPU time measured at tt.
     - chain CPU time at tt; the flow script
     - chain CPU time at tt about 13 minutes (the 12-minute budget is missed); the whole signoff run took 14 minutes on 8 cores; the flow is not built yet.

2. Second review
================

A second reading of the plan found three further cases. Each is kept as a row
of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 17 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - C1
     - Only the chain run judges division, at band 8, about 9.5 GHz at
       ss_hot, so a first latch pair that fails at 9.8 GHz passes every row.
     - serious
     - Divider bench of buffer and whole divide-by-32 at 13.4 GHz (1.15 times
       the highest tank frequency) with 400 mVpp input, at every corner.
     - row divider_speed
     - Ratio at 13.4 GHz 35.66 (tt), no division (ss_cold, ss_hot), 31.99 (ff_cold). Still open and listed.
   * - C2
     - With en low the buffer outputs rise to VDD and DC-coupled, tail-less
       clock devices would conduct fully; the converter and TSPC stages have
       no off state.
     - serious
     - Clock inputs AC-coupled and biased from the reference current, which
       is zero with en low; converter and TSPC stages turned off by en.
     - row standby_current (divider bench, en low)
     - standby current 0.19 uA (tt), 0.004 (ss_cold), 0.06 (ss_hot), 0.39 uA (ff_cold) against 10 uA. Fixed.
   * - C3
     - VBE plus an NMOS forcing pair plus a PMOS mirror needs more than 1.08 V
       at -20 C, so the hold reference starves while its ratio row passes.
     - serious
     - A topology that fits 1.08 V at -20 C, with the hold voltage itself held
       to 0.6 V +- 20 mV at every corner.
     - rows hold_voltage, hold_isolation, hold_isolation_high
     - Folded forcing pair; hold voltage 0.592 to 0.609 V at every corner. Fixed. Passing the measured hold voltage to the model waits for the model.

3. Plan change: core bias, varactor and band unit
=================================================

On the real bias path the first landing's core current followed the
reference from 1.74 mA at ss_cold to 4.83 mA at ff_cold. Band 15 did not start
at ss_cold, the gate-drain peak reached 1.62 V at ff_cold, and the hold
voltage sat on the flat part of the varactor curve at the slow corner. The
changes below alter the blocks and budgets of the architecture. Each was
written here before it was taken into the design.

.. list-table::
   :header-rows: 1
   :widths: 16 26 30 28

   * - Item
     - Architecture
     - Change
     - Reason
   * - T1 drain centre tap
     - To VDD.
     - To VDD through rfeed, 90 ohm of rppd (w 20 um, l 7 um).
     - Its drop grows with the core current, so the drain swing and the
       gate-drain peak stop growing at ff_cold while ss_cold keeps its
       headroom.
   * - rdeg
     - About 50 ohm of rppd.
     - 40 ohm of rppd (w 10 um, l 1.45 um). The sources sit near 0.13 V.
     - A smaller source lift lets the gate bias stay below 0.85 V at the slow
       corners, where the replica's output device has little Vds.
   * - Core replica in bias_ref
     - Core device over 50 on an rppd copy of rdeg, fed by one mirror unit.
     - Core device over 50 on 3.8 kohm of rhigh, fed by 1.5 mirror units
       (30 uA). The mirror units are 36 um by 0.4 um for a low Vdsat. The
       wake leg is 4.5 units (90 uA).
     - rhigh has a larger negative temperature coefficient and spread than the
       rppd rdeg, so the core current is lifted at slow and cold and held back
       at fast and cold.
   * - Source varactor
     - One thin-oxide inversion varactor per side.
     - A thin-oxide sg13_lv_nmos (24 um by 1 um, 8 fingers) and a
       thick-oxide sg13_hv_nmos (48 um by 1 um, 16 fingers) in parallel per
       side, gates on vctrl_int, channels on the source.
     - The thin device steps near Vctrl 0.45 V and the thick one near 0.8 V,
       so the pair puts the 0.6 V hold in the middle of the curve at every
       corner. With the thin device alone the room below the hold was under
       2% at ss_cold and ff_cold.
   * - Band unit
     - cap_cmim units, about 1% step.
     - 2.3 um units (about 9 fF), bits of 1, 2, 4 and 8 units as before.
     - The step at code 0 was 1.25% at tt and 1.38% at ss_cold against
       1.2%.
   * - Core current budget
     - 3.0 mA average while oscillating at tt.
     - Unchanged. The swing bench prints the core current of every case.
     -
