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
and the result so far. Unless a row names another run, results come from the
CI run of commit 43bcea0 on a clean clone, with the core extracted from its layout and
the other blocks on their schematics.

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
     - ref_start: vbias error 20 ns after en +0.02% (tt), -0.74% (ss_cold, missed, pending), +0.10% (ss_hot), +0.31% (ff_cold). swing: settled vbias offset -0.14 to +0.13% at every corner (row vbias_end_settling, met). chain: wake 7.3 to 25.3 ns at every corner, amplitude drift -0.021% at tt over the last 50 ns.
   * - R2
     - The search ends at the largest c with N(c) >= 250, so comparing with c-1
       can keep the wrong band; code 0 is never counted; no clock still gives
       band 15.
     - serious
     - Count c and c+1 (c alone at 15), keep the count nearer 250, set
       cal_error for a kept count of 0 or more than a step plus two counts away.
     - cocotb directed cases
     - logic_bench: 55 cases, 0 failures, with 10 GHz at 10%, 50%, 70% and 90% of a 1.2% step, above f(0) and below f(15), a stuck count, a dead first trial code, and the model at each corner. The planted c-1 comparison fails the 70% case (faults check). Fixed.
   * - R3
     - The first window counts while vctrl_int moves and before div_clk starts.
     - serious
     - hold asserted on entry to WAKE, first window 10 reference cycles after
       the synchronised en.
     - cocotb with gated div_clk; chain prints the first divided edge
     - Bypass and hold timing of lo_cal run in chain; first steady divided edge 20.1 ns after en at tt. logic_bench: div_clk gated until 150 ns after en gives the expected band; the first window opens 220 to 240 ns after en. Fixed.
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
     - tuning: room above hold 2.68% and below 1.17% (least over codes, below missed), band step 0.941% at tt; 2.78%, 1.38% and 0.860% at ff_cold. Refused at ss_cold and ss_hot, where codes 12 to 15 towards 0.9 V do not sustain (pending).
   * - R6
     - A model with the varactor in parallel with the bank misses codes 0 and
       15 by more than 1.5%.
     - serious
     - 1/w^2 = L_eff (C_d + code C_u + C1 C_s / (C1 + C_s)), fitted at codes 2,
       5, 11 and 13.
     - model unit test and agreement bench
     - Unit test recovers a synthetic network within 0.2% at every code. agreement: 0.40% at tt and 0.34% at ff_cold at codes 0, 8 and 15; refused at ss_cold and ss_hot, where code 15 is dead (0.90% and 0.69% over the points that sustain).
   * - R7
     - With T2's centre tap at VSS nothing sets the core current.
     - serious
     - rdeg of about 50 ohm of rppd from T2's centre tap to VSS.
     - chain prints the core current
     - chain: core current 4.14 mA at tt while oscillating, 2.25 mA ss_cold, 3.02 mA ss_hot, 5.02 mA ff_cold. The spread follows the reference (G1, open).
   * - R8
     - Open band switches with nodes at VSS are pulled below ground by the
       swing and conduct.
     - serious
     - Open-switch nodes lifted through at least 30 kohm of rhigh.
     - tuning prints the open switches' peak Vgs and Vgd
     - tuning: open switches' peak Vgs -0.109 V and Vgd 0.994 V at tt, -0.101 and 1.139 V at ff_cold; the switches stay off.
   * - R9
     - The reference current rises when hot, so the stacks lose headroom at
       ss_hot and ff 1.08 V 85 C.
     - moderate
     - Headroom rule and divider toggle margin at ss_cold, ss_hot and ff
       1.08 V 85 C.
     - operating-point bench and divider sweep at those corners
     - divider: 33.91 at 13.4 GHz at tt, no division at ss_cold and ss_hot, 31.9974 at ff_cold; at 1.15 f_max 31.9994 (tt) and 32.0010 (ff_cold), no division at the slow corners. The latch clock switches keep 11.7, 6.5, -79.5 and 113.5 mV above Vdsat (row headroom_latch). Still open, pending.
   * - R10
     - The drain reaches about 2 V at ff_cold while the gate swings in
       antiphase.
     - serious
     - C1 drawn from drain to source, peaks at most 1.5 V (Vgs, Vgd) and
       1.8 V (Vds) at ff_cold, T2 ratio chosen for it.
     - swing prints the core devices' peaks
     - swing: peak Vgs, Vgd, Vds 1.35, 1.35, 1.30 V at ff_cold, the highest corner; met.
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
     - chain: at most 11.1 CPU-minutes a corner, against 20; .ci/run took 64 minutes on 8 cores against 60, on a machine about 35% slower than that of the CI run of commit c654f10, where it took 51 (section 7, G6). The flow runs in CI (logic_flow).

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
     - Ratio at 13.4 GHz 33.91 (tt), no division (ss_cold, ss_hot), 31.9974 (ff_cold). Still open and listed.
   * - C2
     - With en low the buffer outputs rise to VDD and DC-coupled, tail-less
       clock devices would conduct fully; the converter and TSPC stages have
       no off state.
     - serious
     - Clock inputs AC-coupled and biased from the reference current, which
       is zero with en low; converter and TSPC stages turned off by en.
     - row standby_current (divider bench, en low)
     - standby current 0.266 uA (tt), 0.004 (ss_cold), 0.890 (ss_hot), 0.253 uA (ff_cold) against 10 uA. Fixed.
   * - C3
     - VBE plus an NMOS forcing pair plus a PMOS mirror needs more than 1.08 V
       at -20 C, so the hold reference starves while its ratio row passes.
     - serious
     - A topology that fits 1.08 V at -20 C, with the hold voltage itself held
       to 0.6 V +- 20 mV at every corner.
     - rows hold_voltage, hold_isolation, hold_isolation_high
     - Folded forcing pair; hold voltage 0.592 to 0.609 V at every corner. Fixed. The model benches measure vctrl_int at their hold points (0.600 to 0.642 V with the core oscillating) and fit the model there.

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

The change was then reviewed by one reviewer who had only the specification,
the architecture and the text above. The findings, with the fixes taken, are
listed below. Cases marked sim came from the reviewer's own small decks, the
others from hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Result
   * - P1
     - The rhigh replica lifts the ss_cold core current by only 12% and trims
       ff_cold by 2% (sim, with an ideal 20 uA unit). The spread sits in the
       beta-multiplier current, which the change leaves alone.
     - serious
     - None yet. The reference current itself must hold at slow and cold.
     - Open. Band 15 does not start at ss_cold (swing row, pending).
   * - P2
     - Both 1 um varactors have a Q of about 1 at 10 GHz in the kit's RF model
       (rfmode=1). The quasi-static model shows Q above 100.
     - serious
     - The thick-oxide varactor was dropped. The varactor is 20 units of
       6 um by 0.3 um per side. In the RF model at ss_cold this kept every
       kicked point oscillating, where the 1 um devices stopped at Vctrl
       0.6 V and above (exploration runs).
     - The CI benches keep the quasi-static model, which runs about 2.5
       times faster. At ss_cold the RF model gave 30% less swing at code 15
       and Vctrl 0.9 V than the quasi-static one (exploration). Listed as
       pending.
   * - P3
     - rfeed drops 0.29 V at ss_cold (wcs), more than at ff_cold, once the
       current spread is flattened.
     - moderate
     - Kept, because the spread was not flattened (P1). The drain tap is fed
       from vdd through rfeed with the winding's own capacitance only.
     - Open with P1.
   * - P4
     - With a 0.5 um replica finger the mirror output keeps only 15 mV above
       Vdsat at ss_cold.
     - moderate
     - The replica is one 0.8 um finger of the core device. The tuning bench
       prints the replica's Vds margin at every corner (row
       replica_headroom).
     - CI: replica Vds margin 254.2 (tt), 165.3 (ss_cold), 97.6 (ss_hot), 409.5 mV (ff_cold). Met.
   * - P5
     - rdeg measures 44.7 ohm, not 40 ohm, because of its contact heads.
     - minor
     - Noted. The replica sets the current, so rdeg only sets the source
       level.
     - No change.
   * - P6
     - The 2.3 um band unit is 8.3 fF, not about 9 fF.
     - minor
     - The unit was sized again on the extracted core, 2.7 um (about 11 fF).
     - See band_step.
   * - P7
     - The tuning slope dips at the hold voltage.
     - minor
     - Not taken. The gain at the hold is not a row.
     - Open.
   * - P8
     - The wake leg's 90 uA exceeds the reference's wake budget by 20 uA.
     - minor
     - The budget of bias_ref during wake is 0.19 mA.
     - Power row at tt.

The varactor, band unit and transformer were changed again after the review,
once the extracted core showed 9% more drain capacitance than the schematic.
The T1 windings are 367.4 pH (drain halves) and 61.6 pH (gate halves), about
0.77 times the plan's, with the same Q.

4. Review of the first landing
==============================

The first landing was read again on the real bias path. The table gives each
finding with its failing case, the fix taken and the run that covers it. The
results name their run. Runs marked CI come from the CI run of commit 43bcea0 on a
clean clone, with the core extracted from its layout. Runs marked
exploration used copies of the benches on the schematic view and are not part
of CI.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 25 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Result
   * - F1
     - tuning, swing and divider fed the bias from ideal sources, so band 15
       looked alive at ss_cold.
     - serious
     - Every bench that judges a row takes its bias from bias_ref and
       bias_filter with the bypass released. Ideal sources stand only at the
       macro's pins.
     - tuning, swing, divider, chain
     - Done. Each bench's title line names the blocks it holds.
   * - F2
     - The core current followed the reference from 1.74 mA (ss_cold) to
       4.83 mA (ff_cold).
     - serious
     - rhigh replica at 1.5 units, rdeg 40 ohm, drain tap through rfeed
       (section 3). The reference itself still falls at slow and cold.
     - swing prints the core current per case, tuning prints the replica's
       Vds margin
     - CI, swing: the frozen wake error, not the reference, was most of the slow corners' loss (section 5). Band 0 at ss_cold now runs at 3.45 mA and 978 mVpp (1.54 mA and 355 mVpp before the change of section 5), but band 15 still does not start there (1.88 mA). Open, pending.
   * - F3
     - Wake was judged at band 8 alone.
     - serious
     - The swing bench wakes codes 0 and 15 at both Vctrl ends from en and
       the seeded noise, with no kick. Row wake_all_codes.
     - swing
     - CI, swing and chain: band 8 wakes in 11.9 ns (tt), 25.3 ns (ss_cold), 24.2 ns (ss_hot) and 7.3 ns (ff_cold), so the wake row is met. Band 15 does not start from the noise at ss_cold, so wake_all_codes is missed there. Open, pending.
   * - F4
     - Leaf schematics were typed out from SPICE device lists.
     - serious
     - Every leaf is a wired xschem schematic with size reasons beside the
       devices and instance vectors for repeated units. The writer and the
       device lists are gone, and the reference's planted fault patches its
       schematic.
     - make netlists, LVS of the drawn core
     - Done. vco_core passes LVS against its schematic.
   * - F5
     - A kicked tank that rings down counted as a tuning point.
     - serious
     - A point counts only when its swing over the read window stays above
       100 mVpp and falls by at most 2%. A dead point fails the coverage
       figure.
     - tuning (dead_points)
     - CI, tuning: 7 dead points at ss_cold and 6 at ss_hot (codes 12 to 15 towards Vctrl 0.9 V below 100 mVpp), which refuse the coverage figure. 0 at tt and ff_cold.
   * - F6
     - The stand-in moved the tuning room and hid a 1.44% band step.
     - moderate
     - Rows judged on the real path. Band unit and varactor resized (section
       3).
     - tuning
     - CI, tuning on the extracted core: band step 0.941% (tt) and 0.860% (ff_cold), room above 2.68% and 2.78%, room below 1.17% and 1.38% (missed). ss_cold and ss_hot refused by dead points.
   * - F7
     - vbias drifted off the reference while the core oscillated, and the row
       read a quarter of it.
     - serious
     - The swing bench measures the DC current into the filtered vbias over
       30 tank periods, and the row judges that current times the filter
       resistor.
     - swing (vbias_settled_offset_pct)
     - The filter moved to the replica feed's gate (section 5), and the row now judges the gate current times the output resistance of the gate bias, which the swing bench finds from two operating points. CI, swing: +0.13% at ss_cold; the other corners are in the README's table. Closed where met.
   * - F8
     - Figures did not say which bias fed the bench.
     - minor
     - The README's table names bench, corner, view and bias path.
     - read at review
     - Done.
   * - F9
     - The model is never fitted or checked at the hold voltage.
     - serious
     - Fit at 0.3 V, the measured hold voltage and 0.9 V; agreement checks all three at codes 0, 8 and 15; the unit test checks the hold point.
     - agreement
     - Error at the hold voltage 0.40% (code 0) at tt, 0.31% at ff_cold, 0.90% and 0.69% at ss_cold and ss_hot over the points that sustain. Fixed where the row is measured.
   * - F10
     - CI time grows past 30 minutes with the real-path benches.
     - serious
     - Swing cases end once their envelope is flat or at 160 ns, tuning
       points read 3 to 4.5 ns, every bench prints its CPU time, and the
       README keeps a budget per bench.
     - the CI log
     - The CI run of commit 87ff32b took about 115 minutes on 8 cores, with the chain at 48 to 53 CPU-minutes a corner. In the CI run of commit c654f10 the chain took 6.7 to 7.4 minutes a corner and .ci/run 51 minutes, on a machine that ran the unchanged chain deck about twice as fast as that of the CI run of commit 6e6d469. In the CI run of commit 43bcea0 the chain took 9.7 to 11.1 minutes a corner and .ci/run 64 minutes, on a machine about 35% slower than that of c654f10 (section 7, G6).
   * - F11
     - divider_speed paired the fast corner's frequency with the slow
       corner's devices.
     - moderate
     - Row divider_margin at 1.15 times the corner's own highest tank
       frequency, found in the same bench. divider_speed stays.
     - divider
     - Two more latch sizings met the headroom row but lost the division at tt's margin frequency and were not taken (lo10g design failures, 3.7). CI, chain: no steady divided clock at band 8 at ss_cold (334 mVpp) and ss_hot (436 mVpp). Open, pending.

5. Plan change: filter on the replica mirror gate
=================================================

The first landing placed the RC filter between the reference's gate bias and
the T1 gate centre tap. While the core oscillates, its gate current (29 to
188 nA, gate tunnelling at the peaks of Vgs and Vgd) flows through the
2.4 Mohm filter resistor. The swing bench put the settled drop at 12 to 49% of
the gate bias, so a core held on for some microseconds would lose most of its
current. The reference also reached 90% only 23.7 ns after en at ss_cold, past
the 20 ns bypass, so the filter froze a gate bias 8% low at ss_cold and 4% low
at ss_hot for microseconds, and the core started at a third of its current.
The changes below alter the blocks, ports and budgets of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 16 26 30 28

   * - Item
     - Architecture
     - Change
     - Reason
   * - bias_filter place and ports
     - Between vbias_raw and the T1 gate centre tap (in out bypass en vss).
     - Between the reference's mirror gate vp and the gate vpf of the replica
       feed MR1 alone (in out bypass en vdd vss). The replica diode drives
       the T1 gate centre tap directly, so bias_ref's output is vbias and it
       gains the ports vp and vpf.
     - The gate current now flows into the replica diode, whose output
       resistance is about 7 to 9 kohm, so 190 nA moves vbias by about
       0.2%.
   * - Filter values
     - R at least 1.6 Mohm of rhigh, C at most 0.5 pF, corner below 200 kHz.
     - 4.6 Mohm of rhigh (0.5 um by 1550 um), 0.2 pF of cap_cmim to VDD, so
       the PMOS gate follows the supply. With the gate of MR1 the time
       constant is about 3 us. A 4 um PMOS and a 1 um NMOS short R during the
       bypass and while en is low, with a dummy against charge injection.
       A 0.2 pF cap_cmim holds vbias at RF.
     - A smaller C keeps the load on vp, which the bypass adds to the
       reference's own gate node, light enough to settle within 20 ns.
   * - Noise path
     - The whole reference, replica included, filtered.
     - The beta multiplier and the output mirrors are filtered. MR1, the
       replica diode and its rhigh reach the gate bias unfiltered.
     - The replica is the only way to a low-impedance gate bias without an
       amplifier, whose offset alone would exceed 0.5%.
   * - Reference speed
     - One 20 uA unit in each beta-multiplier branch, mirror units 36 um by
       0.4 um.
     - Three units in each branch (MP1 and MP2 67.5 um by 0.25 um, MN1 6 um,
       MN2 24 um, R1 one third), mirror units 22.5 um by 0.25 um. The unit
       current stays about 23 uA at tt.
     - The gate node vp carried about 1.4 pF, so the reference settled in
       about 24 ns at ss_cold. The wider branches give three times the gm on
       a node about half as heavy.
   * - Wake leg
     - A gate switch connects the leg's mirror gate to vp during the bypass.
     - The leg's gate stays on vp. A 48 um PMOS switch in its drain connects
       it to vbias during the bypass, while the foot switch of its three
       replica diodes closes as before.
     - Switching the gate moved about 0.5 pF from VDD onto vp at the start
       of the bypass, and the reference current dipped to 80%.
   * - bias_ref current
     - 0.10 mA, 0.17 mA during wake.
     - About 0.27 mA at tt (three units in each branch, four output units and
       the 1.5-unit replica), 0.37 mA during wake.
     - The speed of the reference at ss_cold. The macro stays below its
       15 mW at tt.

The change was reviewed by one reviewer who had only the specification, the
architecture and the text above, in the form first written (a 5 Mohm filter,
an en pull-up on vpf and no decoupling on vbias). The reviewer built small
decks of their own on the kit. The findings, with the fixes taken, are listed
below. The ref_start figures of the fixes come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Result
   * - B1
     - The bypass release leaves vbias off by 0.4 to 3.5% for microseconds,
       because vpf reaches vbias with a gain of about 4.5 (sim). The 20 ns
       figure does not see it.
     - serious
     - The dummy of the switch was sized on the ref_start bench, against an
       operating point with en held high, to 1.5 um.
     - Open at ss_cold. The 20 ns error is -0.74% there, where vp lags by
       about 3 mV when the bypass ends (row vbias_wake_settling, pending),
       and +0.31% or less at the other corners. The settled offset while
       the core oscillates is -0.14 to +0.07% at every corner (row
       vbias_end_settling, swing).
   * - B2
     - The en pull-up on vpf leaks 1.4 nA into 5 Mohm at ff, 1.08 V and 85 C,
       so vbias sits 3.6% low (sim).
     - serious
     - The pull-up is gone. A NOR of bypass and enb closes the switch while
       en is low, so vp's own pull-up holds vpf.
     - Closed.
   * - B3
     - Noise at the gate tap at 1 MHz rises from 23.5 to 109 nV/rtHz at tt,
       mostly the filter resistor's noise through the gain of MR1 (sim). The
       pushing estimate puts the phase noise at -89 instead of -102 dBc/Hz
       (hand).
     - moderate
     - None yet. It touches only the stretch row, whose bench comes with the
       model.
     - Open.
   * - B4
     - Read literally, the wake leg had no diodes of its own, so vbias rose
       23 to 48% during the bypass (sim).
     - serious as written
     - The design keeps the switched replica diodes of the wake leg. The text
       above now says so.
     - Closed (text).
   * - B5
     - With the reviewer's core density MR1 keeps 40 mV above Vdsat at
       ss_hot (sim).
     - moderate
     - The tuning bench prints the replica's Vds margin at every corner
       (row replica_headroom).
     - See the results table of the README.
   * - B6
     - Four wake units give 53.6 uA at ss_cold, below 60 uA (sim).
     - minor
     - The leg has 4.5 units, 64 uA at ss_cold.
     - Closed.
   * - B7
     - The filter's time constant is about 3 us, not 1 us (sim).
     - minor
     - The text above and the schematic give 3 us.
     - Closed.

6. Mismatch and crossings
=========================

Fixed-seed mismatch runs at tt in CI cover the coverage of the band
(frequency_mismatch, 5 samples), the reference start-up (10 samples), the hold
voltage (hold_voltage_mismatch, 10 samples) and the divider at its margin
frequency (divider_margin_mismatch, 5 samples, started by seeded latch noise
and no tip). The results
are in the README's table.

The crossings that the specification's ranges allow were run once outside
CI, at commit d994828, with each block's shortest bench: ss with bcs passives
at 1.08 V and -20 C (ss_bcs), ff with wcs passives at 1.32 V and -20 C
(ff_wcs), and ff with bcs passives at 1.08 V and 85 C (ff_hot_lowv). Each run
was ``signoff sim CONFIG BENCH --corner NAME --samples 0 -j 1``, where CONFIG
is a throw-away file outside the repository that includes
``signoff/lo10g.toml`` or ``signoff/vco_core.toml`` and adds the three
corners. The table below gives the figures, with the blocks on the schematic
and the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 15 15

   * - Bench, figure
     - Limit
     - ss_bcs
     - ff_wcs
     - ff_hot_lowv
   * - core_band, code 0 and code 15, core off (GHz)
     -
     - 10.684, 9.615
     - 10.110, 8.953
     - 10.665, 9.597
   * - core_band, band_span (%)
     - >= 8.33
     - 11.12
     - 12.92
     - 11.13
   * - ref_start, reference_startup ramp ratio
     - 0.95 to 1.05
     - 1.0001
     - 1.0001
     - 1.0001
   * - ref_start, hold_voltage (V)
     - 0.58 to 0.62
     - 0.6020
     - 0.6069
     - 0.6173
   * - ref_start, vbias_wake_settling (%)
     - -0.5 to 0.5
     - -0.76 (missed)
     - +0.24
     - +0.50
   * - hold, hold_isolation at 0.3 and 0.9 V (V)
     - 0.58 to 0.62
     - 0.6020
     - 0.6069
     - 0.6173
   * - divider, ratio at 13.4 GHz
     - 31.84 to 32.16
     - no division
     - 36.20 (missed)
     - 30.82 (missed)
   * - divider, ratio at 1.15 f_max (GHz)
     - 31.84 to 32.16
     - no division at 12.67
     - 31.995 at 12.07
     - 29.09 at 12.61 (missed)
   * - divider, headroom buffer / latch / ref (mV)
     - >= 50
     - 546.7 / -25.1 / 153.3
     - 425.3 / 158.1 / 256.5
     - 381.9 / -82.5 / 152.1
   * - divider, standby_current (uA)
     - <= 10
     - 0.004
     - 0.253
     - 10.84 (missed)

The crossings add two findings to the pending rows of the locked corners.
At ff_hot_lowv the divider's standby current is 10.84 uA against 10 uA, the
leakage of the buffer and divider at 85 C, and the divider loses its lock at
its margin frequency, as the latch headroom predicts. At ff_wcs the core-off
band sits at 8.95 to 10.11 GHz, so the top of the 9.6 to 10.4 GHz range is at
risk there; the tuning bench was not run at the crossings. Neither has a row
of its own yet. Both, and the lost margin division at ff_hot_lowv, stand in
``signoff/pending`` under keys of the project's own.

7. Review of the second landing
===============================

The second landing was read again as netlists, benches, model, logic and
documents, and its CI was repeated on a clean clone. Findings G1, G2, G5, G8
to G11, G14 and G15 change the bias, the buffer, the phase-noise estimate and
the tuning plan, and are still open. The table gives the findings taken up
with the CI and model changes, the test or run that covers each, and its
result. Runs marked CI come from
the CI run of commit 43bcea0 on a clean clone, with the core extracted from its
layout.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 25 17 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - G3
     - The cocotb oscillator gave div_clk edges at every code, while the
       model at ss_cold and ss_hot is below 400 mVpp from code 7 up and does
       not grow from code 14 up, so calibration passed at ss on edges the
       macro would not make.
     - serious
     - The model oscillator gives no edge at a code whose growth rate is not
       positive or whose swing at the buffer input is below 400 mVpp. The
       expected outcomes of the logic bench walk the search, in which a dead
       code counts 0.
     - logic_bench directed cases dead_from_8_swing and dead_from_8_growth
       (first trial code dead); calibration rows at every corner
     - CI: logic_bench 55 cases, 0 failures, and both dead-first-trial cases settle on band 7. calibration reads 0 counts at code 8 at ss_cold and ss_hot and settles on band 1 (contain margin 119.9 and 123.8 MHz), band 5 at tt and band 10 at ff_cold. Closed.
   * - G4
     - agreement_sustained repeated the locked agreement row at tt and
       ff_cold only, so that the model fault would be caught.
     - moderate
     - The row is deleted. The fault aims at the locked agreement row and is
       listed in the pending list until that row passes at every corner.
     - faults check; pending key lo10g:faults:vco_core_band_bits_swapped
     - CI: the row is gone. The fault item is listed as lo10g:faults:vco_core_band_bits_swapped, because agreement is refused at ss_cold and ss_hot with the fault or without it. At tt the fault gives 2.98% against 1.5% (signoff sim of the agreement bench on a patched copy of the working tree that became commit c654f10). Open until agreement passes at every corner.
   * - G6
     - CI took 84 to 101 minutes at the last landings and about 115 on a
       clean clone, against a landing limit of 120.
     - serious
     - The chain run ends 35 ns after its divided clock is steady, the
       divider bench runs its chain as a circuit apart from its oscillator,
       and a dead swing case ends at 50 ns. The tuning windows, solver and
       time step were measured and kept (README, section 2).
     - the CI log's wall time and each bench's printed CPU time
     - .ci/run took 64 minutes on a clean clone, against 51 in the CI run of commit c654f10, 86 in that of commit 6e6d469 and about 115 before. The tuning bench took 12.3 to 13.8 CPU-minutes a run against 8.9 to 9.9 with the same deck in the run of c654f10, so this run's machine was about 35% slower. The power_top bench adds 13.7 CPU-minutes at tt and ended the spec stage 1.6 minutes after the swing run at ss_hot. Missed in this run by 4 minutes, open.
   * - G7
     - Figures without a real run, and documents that disagreed.
     - minor
     - Every figure of the README, the datasheet and this review names its
       run. The model and logic rows now run in CI. Failure note 1.11 says
       that every CI bench uses the varactor's quasi-static model.
     - read at review
     - The README, the datasheet, this review and the pending list quote the CI run of commit 43bcea0. Failure note 1.11 is rewritten. Closed at review.
   * - G12
     - Cutting the chain alone could not bring CI within 60 minutes.
     - serious
     - A core-minute budget per bench (chain 80, tuning 100, divider 100,
       swing 80, model benches 40, the rest 40), shown against the CI run in
       the README.
     - the CI log
     - CI: chain 42 core-minutes (budget 80), divider 59 (100), tuning 117 (100), swing 83 (80), agreement, calibration and phase_noise 33 (40), power_top, ref_start and hold 19 (40). Tuning and swing are over their budgets on this run's slower machine (G6), with the decks that took 85 and 62 in the CI run of commit c654f10. Open.
   * - G13
     - The dead-band gate compared the model's swing at the buffer input with
       a need measured per side at the latch clock, and code 15's swing was
       extrapolated and checked by nothing.
     - moderate
     - The threshold is 400 mVpp at the buffer input, the divider's design
       input. The agreement bench prints the model's swing error at every
       held-out point that sustains, and the model's swing at those that do
       not.
     - unit tests of the model (swing either side of the threshold in both
       orders, a tank that does not grow, a missing threshold) and of the
       logic bench's expected band (a dead code at c and at c+1, a dead code
       0); agreement at every corner
     - CI: the unit tests pass. The model's swing error at the held-out points that sustain is at most 6.9% at tt and 5.5% at ff_cold, and 9.3% at ss_cold and 10.0% at ss_hot (code 8 at Vctrl 0.9 V). At ss_cold and ss_hot code 15 stays at 45 to 93 mVpp, where the model gives 0 to 57 mVpp, so both call it dead. Closed.
   * - H1
     - Tank frequencies read 0.5% low on gear at 2 ps hid a 22 MHz gap below
       9.6 GHz at ff_cold.
     - serious
     - Trapezoidal read, lag removed; wider bank and switches, smaller C2,
       longer T1.
     - frequency, frequency_step, crossings
     - CI: 43.7 MHz at ff_cold.
   * - H2
     - Power read only at band 8; the tail-less buffer pairs drew 15.26 mW
       at code 4, 10.38 GHz, tt.
     - serious
     - power_top row; mixer pair on a 100 ohm source resistor.
     - power_top at tt
     - CI: power_top 14.63 mW at tt (code 4, 10.382 GHz); band 8 13.64 mW.
