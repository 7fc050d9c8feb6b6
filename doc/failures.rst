.. ----------------------------------------------------------------------------
.. failures.rst  Design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

=====================
lo10g design failures
=====================

Each entry gives what failed, why, and what was changed. Figures name the run
and view that showed them.

1. VCO core
===========

1.1 Coupling matrix not physical
   The first transformer models coupled only the two halves of each winding
   and each half to its partner winding, which leaves a negative eigenvalue.
   Coupling between opposite halves (k times the half-to-half coupling) was
   added, so the matrix is positive definite with k = 0.7 in both modes.

1.2 Winding Q of 15 instead of 10
   The series resistance was set from each half's own inductance, so a whole
   winding driven end to end showed Q = 15. It is now set from L (1 + kh),
   which gives Q = 10.0 at 10 GHz (tuning bench, winding_q, tt).

1.3 Second transient started from the last state
   A second tran in one ngspice session began from the previous run's final
   state and gave a different frequency for the same point. Every point of the
   tuning bench now resets before its alters.

1.4 Current ran away with a 50 ohm rdeg
   With no tail source the core drew up to 6 mA at 2 V differential. rdeg was
   raised to 130 ohm, which holds the current near its rest value.

1.5 Varactor step above the hold voltage
   The raised source voltage moved the varactor's C-V step to about 0.8 V and
   left 0.5% of tuning above the 0.6 V hold. A 1 um varactor length (lower
   threshold than at short length) and the smaller rdeg brought the room back
   above 2% at tt. At ss_cold the gate bias rises to 1.07 V and the room above
   hold is 0.47% (tuning bench, schematic). This is still open.

1.6 No start at code 15 and Vctrl 0.3 V
   The depleted varactor left too little source capacitance, the capacitive
   divider ratio approached 1, and the loop gain fell. A larger C2 and
   varactor flattened the loop gain over code and Vctrl (swing spread from 4.0
   to 3.1 times at tt).

1.7 Oversized band step
   Each bit carried about 2 fF of fixed parasitic from its four 60 kohm lift
   resistors, whatever its weight, so the low bits switched too little. A 2 fF
   trim capacitor per bit and side makes the bits binary again (band step 1.07%
   at tt, was 1.55%).

1.8 Peak Vgd above 1.5 V at ff_cold
   The larger C2 needs more drain swing for the same buffer swing. Halving the
   gate winding brought the peak to 1.537 V, which still misses. A 70 pH gate
   winding reached 1.511 V but cost the ss_cold swing row. This is still open.

1.9 Core current followed the reference over corners
   On the real bias path the core drew 1.74 mA at ss_cold and 4.83 mA at
   ff_cold (band 8), because the replica resistor was rppd like rdeg and the
   beta-multiplier current falls at slow and cold. The replica now uses rhigh,
   whose larger spread and negative temperature coefficient lift the slow
   cold current, rdeg went from 130 to 40 ohm, and the drain centre tap is fed
   through 90 ohm (rfeed), whose drop holds the drain swing at ff_cold.

1.10 Hold on the flat part of the varactor curve
   With 40 ohm of rdeg the thin-oxide varactor stepped near Vctrl 0.45 V, so
   the room below the hold fell to 1.98% at ss_cold and 1.33% at ff_cold (code
   15, kicked tuning runs, schematic). A thick-oxide varactor in parallel
   centred the curve, but see 1.11.

1.11 Varactor Q of about 1 at 10 GHz
   The 1 um varactors looked lossless in the kit's quasi-static model. In
   exploration runs with the kit's RF model (rfmode=1, channel delay and gate
   resistance) their Q was about 1, and the core stopped oscillating at Vctrl
   0.6 V and above at ss_cold. The varactor is now 20 units of 6 um by 0.3 um
   per side, because small units keep the RF model's 40 ohm of gate
   resistance per instance off the tank, and the short channel also moved the
   step towards the hold, so the thick-oxide varactor was dropped. The
   netlists and every CI bench use the quasi-static model. The RF model ran
   only in those exploration runs, about 2.5 times slower, and it gave 30%
   less swing at ss_cold, code 15, Vctrl 0.9 V on the schematic, so the
   quasi-static figures are optimistic at the slow corners. The item is
   listed in the pending list.

1.12 Band step above 1.2%
   With 2.6 um bank units the step from code 0 to 1 was 1.25% at tt and 1.38%
   at ss_cold. 2.3 um units bring it to 1.07% at ss_cold and 0.89% at ff_cold
   (tuning bench, schematic, before 1.11).

1.13 Core-off band span below its row
   The smaller bank unit drops the span of the core between T1 and T2 with the
   core off to 7.75% at ff_cold against the project's 8.33%. While oscillating
   the codes span about 14% at the hold voltage, and the unit that restores
   8.33% breaks the band step. The row is listed as missed.

1.14 Band alters silently ignored
   The tuning and swing benches set the band drivers from a supply value read
   after op. With vdd missing from the save list that value was empty, every
   alter failed without an error, and every case ran at code 0. vdd is saved.

1.15 Random current with a delay gave no noise
   ngspice's trrandom with a delay gave no noise, and a step that was not a
   whole multiple of the time step stopped the noise after a few nanoseconds.
   Applied straight across the tank it forced tiny time steps at the en edge.
   The noise source now starts at 0, runs through a 1 kohm and 5 fF RC, and is
   gated on after en by a behavioural source.

1.16 Band low on the extracted core
   The drawn core put about 9% more capacitance on the drains and sources
   than the schematic, and code 0 fell from 10.50 to 9.32 GHz at ss_cold
   (tuning bench, extracted core against schematic, 2.3 um units). The bank
   unit went back up to 2.7 um, because the extra fixed capacitance also
   shrank the band step, and the T1 windings went down to 0.77 of the plan.

1.17 Slow corner weaker with the shorter windings
   The shorter T1 windings lowered the tank impedance. At ss_hot codes 14
   and 15 now ring down after the kick, and at ss_cold band 15 does not start
   from the seeded noise. This is still open.

1.18 Gate current into the filtered bias
   While the core oscillates, its gates draw 29 nA (ss_cold) to 188 nA
   (ff_cold) of DC current through the T1 gate centre tap, which the swing
   bench measures over 30 tank periods. Through the 2.4 Mohm filter resistor
   this would settle vbias 12 to 49% low, and a core held on for some
   microseconds would lose most of its current. The filter now sits on the
   gate of the replica's feed (design review, section 5), so the gate current
   flows into the replica diode, whose output resistance the swing bench
   finds from two operating points (9.4 kohm at ss_cold, 7.8 kohm at ss_hot).
   The settled offsets of the swing runs at ss_cold and ss_hot are below
   0.1%.

1.19 Tank frequencies read 0.5% low
   The tuning, agreement, calibration and phase-noise benches read the tank
   over 11 cycles on the gear method at a 2 ps step limit, about 50 points a
   cycle, whose phase lag of about (w h)^2 / 3 put every frequency 0.48 to
   0.57% low. The band was planned on those figures, and at ff_cold band 15 at
   Vctrl 0.9 V read 9.5759 GHz against 9.6218 GHz extrapolated from
   trapezoidal runs at 1 and 0.5 ps. The step had been tried only larger. On
   the gear method the read window's steps were also cut at large swing (a
   mean of 1.93 ps at ff_cold, code 0, Vctrl 0.3 V), so no fixed correction
   held. The kicked points now run on the trapezoidal method, whose steps
   stayed at the limit and whose lag is the bilinear warping, taken out from
   the window's effective step. Band 15 at ff_cold then reads 9.6217 GHz at
   2 ps and 9.6218 GHz at 1 ps, and the tuning bench shows the move of both
   band ends at half the step (frequency_step).

1.20 Band bottom above 9.6 GHz at the fast corners
   With the converged reading band 15 at Vctrl 0.9 V ran at 9.6217 GHz at
   ff_cold, 9.6230 GHz at ff, 1.32 V, 85 C and 9.6051 GHz at 1.08 V, 85 C,
   while band 0 at 0.3 V held the top by only 34 MHz at ss_hot, so the range
   had to widen. Candidates were compared in exploration runs of the kicked
   band ends and of codes 9 to 15 at the slow corners, on extracted copies of
   the drawn core. A reset in those decks put them back on the gear method, so
   their frequencies sit about 0.4% below the tuning bench's, and they rank the
   candidates only.

   - Bank unit 2.8 um alone: band 15 fell 1.5% at ff_cold, but band 0 fell
     0.7% with it, and 14 points at ss_cold did not sustain 100 mVpp.
   - Bank unit 2.735 um with C2 at 14 um: C2 alone raised band 0 by 0.5% and
     left band 15 in place, and with the unit band 15 fell 0.4%, but 10
     points at each slow corner did not sustain.
   - Bank unit 2.78 um, switches 15% wider and C2 at 13.5 um: 8 points at
     each slow corner did not sustain. Drawn with C2 in the room of the old
     plate (1.21), and with the T1 drain halves at 365.3 pH to move the range
     down 0.3%, the tuning bench in the CI run of commit 991644e gave 39.8 MHz
     at ff_cold and 8 and 7 points without a sustained swing at ss_cold and
     ss_hot, and make crossings gave 38.5 and 57.9 MHz at ff, 85 C, 1.32 and
     1.08 V. In the swing bench of that CI run, however, band 15 at Vctrl
     0.3 V no longer started from noise at ss_hot (8.7 mVpp at 50 ns, where
     the earlier design reached 77 mVpp).

   The built design has 2.76 um units, the same switches and C2, and T1 drain
   halves of 367.4 pH, with Q 10 kept, which moves the range down by 0.6%. The
   tuning bench gives 44.4 MHz at ff_cold and 43.4 and 63.0 MHz at ff, 85 C,
   1.32 and 1.08 V, band 0 at 10.4345 GHz at ss_hot (10.4337 GHz before), and
   7 and 6 points without a sustained swing at ss_cold and ss_hot, against 8
   and 8 before. The swing bench gives 95.8 mVpp for band 15 at 0.3 V at
   ss_hot (signoff sim of the tuning and swing benches and make crossings,
   extracted core). The wider switches lower the bank's loss at the high
   codes, the longer drain winding raises the tank's impedance, and the
   smaller C2 gives the varactor more of the source node, which widens each
   band.

1.21 TopMetal1 too near the bank's MIM
   With C2 at 13.5 um the script placed the drain spines from the C2 plate,
   so they moved 1.5 um towards the axis and came 0.44 um from the MIM of the
   bank's second units, against TopMetal1's 0.6 um (MIM.e, 16 errors). C2 now
   sits centred in the room of a 15 um plate, which keeps the spines where
   they were, and the bridge of its bottom plates follows the smaller plate.

2. Bias reference and filter
============================

2.1 Spurious state of the hold reference
   Resistors from the forcing nodes to ground allowed a second operating point
   with both pnpMPA devices off (0.16 to 0.26 V at ss). The CTAT part was moved
   to an output divider fed from a third emitter.

2.2 Hold start-up released too early, or latched wrong
   Sensing the emitter node released the kick while the current was still tiny.
   Pulling the mirror gate down latched the loop with the forcing PMOS cut off.
   The kick now injects a small current into the forcing diode and is cleared
   by a copy of the top current against a weak pull-down.

2.3 Forcing offset in the hold reference
   A forcing PMOS near triode gave 5 mV of offset and a 0.56 to 0.62 V spread.
   The forcing devices are wide (24/2 um, weak inversion), the NMOS mirror long
   (16/8 um), and the top current three times the forcing current.

2.4 Start-up kick not released at ss_cold and ff_cold
   The 0.13 um sense device has a higher threshold than the 0.5 um diode that it
   watches, so at ss_cold it never turned on and the kick kept 2.7 uA flowing.
   The sense device is now a copy of the diode.

2.5 Reference started 4 to 5 ns after en
   The weak pull-up took nanoseconds to lift the kick node. A 25 fF capacitor
   now couples the kick up on the en edge (90% in 0.5 ns at tt).

2.6 Wake leg short of current or off its replica
   A series switch in the wake feed lowered its current by 7%, a 1 um gate
   switch settled slowly at mid-rail, and one w = 1.5 um rppd was not exactly a
   third of three w = 0.5 um ones. The feed is switched at its gate with 4 um
   halves, and the wake resistor is three copies of the replica resistor.

2.7 Planted start-up fault not caught at first
   With the kick open the zero-current state is unstable and the reference
   restarts from leakage within about 4.6 us, so a late sample read a ratio of
   1. The ref_start bench samples 0.9 to 1.0 us after the en step and 1.4 us
   after the ramp.

2.8 Wake leg sagged in the whole-circuit run
   The first whole-circuit run at tt showed vbias_raw 4% low while the wake leg
   was on, so vbias left the 20 ns bypass 3 to 7% low. The PMOS feed had too
   little headroom for a gate bias of 0.96 V. The wake leg is now an exact 3x
   replica with a stronger gate switch. At ss_hot and 1.08 V the feed is still
   in triode (Vsd 0.14 V against Vdsat 0.20 V); this is still open.

2.9 Reference slow to start at ss_cold
   The wider mirror units of the replica feed (36 um by 0.4 um) load the
   beta multiplier, so at ss_cold its current reaches 90% 23.7 ns after en
   (1.6 ns at tt), and vbias is 8.1% low when the 20 ns bypass ends
   (ref_start, schematic). The filter then holds that error for microseconds,
   so the swing bench started the core at ss_cold with a gate bias 65 mV low.
   Three changes followed, each measured with the ref_start bench on the
   schematic:

   * Mirror units of 22.5 um by 0.25 um and a 0.2 pF kick capacitor: -1.9% at
     ss_cold.
   * A source switch in the wake leg, tried on the way, degenerated its PMOS:
     a drop of about 15 mV at an overdrive near 50 mV cut the leg's current,
     and vbias sat 2% low during the bypass. The switch went to the drain.
   * The wake leg's gate switch moved 0.5 pF of gate charge from VDD onto vp
     at the start of the bypass, and the reference current dipped to 80%. Its
     gate now stays on vp and a PMOS switch in its drain turns it on, with the
     kick back at 25 fF: +0.02% at ss_cold, -0.23 to -0.32% elsewhere.
   * With the filter moved to the replica feed's gate (1.18), its 0.2 pF joins
     vp during the bypass. Three units in each beta-multiplier branch, a
     55 fF kick, a 1.5 um dummy on the filter switch and 0.2 pF on vbias
     give -0.74% at ss_cold, +0.02% at tt, +0.10% at ss_hot and +0.31% at
     ff_cold. ss_cold still misses the 0.5% row, and 300 ns after en it is
     still 1.2% low, because vp lags by about 3 mV when the bypass ends.

2.10 Reference current dips when the bypass ends
   When the wake leg's drain switch opens, its drain rises to VDD and couples
   into vp through the gate-drain capacitance, so the output currents dip by
   about 15% for 10 ns. The filtered replica gate does not see the dip, but
   the buffer and divider currents do, and ref_start's time to 90% now reads
   the recovery from this dip (22 to 23 ns after en) instead of the first
   rise (under 1 ns). This is still open.

2.11 Pull-up on the filtered gate leaked into the filter
   The first cut of the moved filter pulled vpf to VDD with a small PMOS
   while en was low. At 85 C its off-state leakage of about 1.4 nA through
   the 5 Mohm resistor held the replica gate 7 mV high and vbias 3.6% low
   (the reviewer's deck, ff at 1.08 V). The pull-up is gone, and a NOR of
   bypass and enb closes the filter switch while en is low instead.

2.12 Release of the filter switch moved the replica gate
   With a half-size dummy the release left vpf 1.7 to 2.0 mV low, and the
   gain of about 4.5 from vpf to vbias put vbias 0.8 to 1.0% high for
   microseconds at tt, ss_hot and ff_cold. Without a dummy it was 4 to 6 mV
   high. A 1.5 um dummy leaves it within 0.3 mV.

3. Buffer and divider
=====================

3.1 Latches did not regenerate
   A tail-less latch with a weak clock splits its current between the track
   and hold pairs, and the hold loop gain was 0.94. Loads were raised to
   680 ohm and the pairs widened to 10 um.

3.2 Buffer gain near 1 at 13.4 GHz
   The tail-less pair drove about 120 fF, mostly latch clock gates. Widening
   the pair and lowering its loads was only a partial fix and doubled its
   current. This is still open.

3.3 Second divide-by-two free-ran
   The first stage's swing (0.09 V) could not lock an identical latch. The
   10 GHz latch got a hold pair narrower than its tracking pair, and the 5 GHz
   stage a leaf of its own (cml_latch_half) that keeps the full hold pair, so
   the chain divides from 8.5 to 11.5 GHz at tt. At ss_hot the second stage
   still does not lock; this is still open.

3.4 Standby current of 141 uA
   The converter's enable clamp pulled its amplifier output to vss while the
   tail-less pair had both gates at vdd. The clamp now holds that node at vdd
   (standby 0.3 uA at tt).

3.5 Latches started balanced
   Without mismatch every latch of the divider bench starts exactly balanced
   and never moves, so the bench tips one master of each stage with .ic.

3.6 First latch short of headroom on the real bias
   Fed from bias_ref instead of an ideal 80 uA mirror, the 10 GHz latch's
   clock switches kept -32 mV above Vdsat at tt and the latch stopped
   dividing above about 11 GHz. Lower loads (700 ohm), a 0.4 um bias diode,
   12 um clock switches and a 9 um tracking pair bring tt to 18.6 mV and
   divide at 12.33 GHz, but ss_cold and ss_hot still do not divide, because
   the reference gives the latches a third less current there (divider bench,
   CI). The printed worst case sat in the 5 GHz latch, whose clock switches
   had the least room. The 10 GHz latch itself kept 43.6, 14.6 and -70.8 mV
   at tt, ss_cold and ss_hot, limited by its narrower hold pair.

3.7 Latch headroom regained, lock range lost
   Two more sizings of both latches were run on the divider bench (schematic
   blocks, extracted core), on the reference of the previous commit:

   * A 0.8 um bias diode, 24 and 18 um clock switches and an 8 um hold pair in
     the 10 GHz latch, and 1 kohm loads with 8 um pairs in the 5 GHz latch,
     gave latch headroom of 190.2 mV (tt) and 62.5 mV (ss_hot), but no
     division at 12.33 GHz at tt or at 11.97 GHz at ss_hot.
   * The same with a third more current in the 10 GHz latch (32 and 24 um
     switches, 520 ohm loads, 110 fF coupling) kept 179.1, 133.0, 62.5 and
     291.5 mV at tt, ss_cold, ss_hot and ff_cold and divided at ff_cold
     (31.9997 at 13.4 GHz), but not at tt, ss_cold or ss_hot, and it would
     add about 0.45 mW at tt.

   Neither was taken, because both lose the division at tt's margin
   frequency that the present latch has. The buffer hands only 0.12 to
   0.17 Vpp per side to the clock gates, so the tail-less latch locks weakly
   and over a narrow range that moves with corner. A larger clock swing from
   cml_buffer, or another latch topology, is the next step. This is still
   open.

3.8 Margin lost in a mismatch sample with new draws
   Once the divider bench ran its chain as a circuit of its own, the chain's
   devices took other draws of the same seed in each mismatch sample. In the
   CI run of commit f9220a2, sample 4 at tt gave a ratio of 34.49 at its
   margin frequency of 12.33 GHz, where the five earlier draws gave 31.9877
   to 32.0021. Its latch clock switches keep 18.9 mV above Vdsat, and the
   samples span -64 to +21 mV, so the weak lock of 3.7 shows with mismatch
   too. The new draws are kept and the row is listed as pending with the
   latch headroom.

3.9 Power above 15 mW at the top of the band
   The power row was read only at band 8 and Vctrl 0.6 V (9.84 GHz). At tt
   the whole macro drew 15.263 mW at code 4 and Vctrl 0.3 V (10.380 GHz,
   1.09 Vpp at the buffer input), against 14.30 mW at band 8 (0.83 Vpp), in
   signoff sim of the power_top bench on commit cf9c0de. The buffer's
   tail-less pairs take the tank swing on AC-coupled gates with a fixed DC
   bias, so their mean current rises with the swing: 4.53 mA at band 8 and
   4.93 mA at code 4 in a whole-macro run with the blocks on separate
   supplies, against 3.53 mA at rest in a run of the buffer alone. The core
   and the divider rise with the swing too, and the widened band put more
   swing at the top of the range.

   The first attempt put both pairs on a shared 50 ohm source resistor, with
   21 um of rppd (about 10.8 kohm) under the bias diode so that the rest
   current held. The buffer alone, driven by a sine with 20.7 um under the
   diode, drew 0.32 mA less at 1.09 Vpp and gave 0.3% less divider drive at
   400 mVpp, but the bias diode's node rose by about 0.2 V
   and took it from the bias_ref output mirror: headroom_ref fell from 254.1
   to 122.1 mV at tt (divider bench, schematic). The slow corners, where the
   row reads 165.3 and 97.5 mV, were not run, and the attempt was not taken.

   The mixer pair, which drives only the 30 fF mixer load, now sits on a
   100 ohm common source resistor (RSM) with its gates on the same bias as
   the divider pair, and its loads are raised from 345 to 553 ohm. Driven by
   a sine, it draws 0.56 mA at rest and 0.76 mA at 1.09 Vpp. Before, the
   buffer's total less the unchanged divider pair's share left 0.92 and
   1.23 mA for it. It gives 17% less LO swing at 0.83 Vpp. The divider
   pair is unchanged (divider bench at tt: 33.913 at 13.4 GHz, 31.9994 at
   the margin frequency). power_top at tt reads 14.628 mW at code 4
   (10.382 GHz).

4. Whole circuit
================

4.1 Time step too small before en
   A seeded random current across the idle, unbiased tank stopped the first
   whole-circuit run at 20 ns with a time step of 2.5e-24 s. The source now
   starts 1 ns after en.

4.2 VCO dead at ss_cold and ss_hot
   In the first whole-circuit run at every corner the tank stayed below 1 mVpp
   at ss_cold and ss_hot. The T2 buffer winding's centre tap shared vbias, so
   the filter also had to charge the buffer's two 380 fF coupling capacitors
   through 2.2 Mohm and vbias sat 4 to 12% low for microseconds. The core needs
   about 0.85 V at ss_cold and 0.90 V at ss_hot, and the reference gave 0.88 V
   and 0.94 V. The centre tap now goes to vss (the buffer is AC coupled), and
   the replica resistor was raised from 8.6 to 10.4 kohm, which adds about
   30 mV of gate bias at the slow corners.

4.3 Wake time read off noise
   With the tank dead, the wake measurement still returned 266 ns, taken from
   the seeded noise. The measurement now refuses a tank below 50 mVpp.

4.4 Final measures at the last time point
   Measures taken at exactly 300 ns fell outside the interval and failed. They
   are taken at 299 ns.

4.5 Repeated points after a stop
   A swing case that is stopped and resumed writes the point at each stop
   twice, and the measurement refused the file as not increasing in time. The
   reader now keeps the last of equal time points and still refuses a time
   that goes back.

4.6 Dead swing cases ran to the end
   A case whose tank never left the noise ran to 160 ns, over ten minutes of
   CPU at ss_cold. A case still below 10 mVpp and not growing after 60 ns now
   ends as dead.

4.7 Divider latches held balanced without a tip
   The latch .ic of the divider bench would also act in mismatch runs. It was
   replaced by a small current kick on each master latch, which the bench
   zeroed when the kit's mismatch section gave the devices an offset. Seeded
   latch noise later replaced the kick (4.12).

4.8 Swing run timed out at ss_cold
   In the CI run the swing bench at ss_cold passed its 60-minute limit,
   because one case grew too slowly to be called dead and ran to 160 ns, so
   the stress rows got no figure at that corner. The bench now has 120
   minutes.

4.9 Dead tank stopped the whole-circuit measurement
   At ss_cold the chain's tank never oscillated, and the measurement exited
   with an error instead of a result, so the wake row was an error rather than
   a miss. A dead tank now leaves the wake and ratio figures out and the run's
   other figures stand. A missing en edge is still an error.

4.10 Chain runs timed out under extra load
   A CI run started while two helper benches and the crossing runs shared the
   8 cores, and the four chain runs passed their 60-minute time-out. The
   chain bench takes 48 to 53 CPU-minutes a corner on its own, so its
   time-out is now 120 minutes and the divider's 90.

4.11 Divider bench lost its operating point at ff_cold
   In the CI run of commit 87ff32b the divider bench at ff_cold divided at
   13.4 GHz (31.9987), but the margin and standby transients that follow in
   the same session failed their operating point (timestep too small at the
   pnp of the idle hold reference), so neither figure was printed. The margin
   run of mismatch sample 4 at tt failed the same way. The same bench
   converged at ff_cold before the bias change and at the crossings. Each
   chain run after the 13.4 GHz run now starts from the circuit read afresh
   (ngspice's reset, then that run's settings again). In the divider run of
   the commit that made this change, on the working tree, ff_cold printed
   32.0014 at 12.71 GHz and 0.253 uA of standby, and sample 4 printed 31.988.

4.12 Ideal start pulses and stand-in loads in the divider bench
   The divider bench started the balanced latches of its runs without
   mismatch with an ideal 20 uA, 60 ps current pulse on each master (4.7),
   and its oscillator part loaded two reference outputs with diodes in place
   of the divider stages. Neither is a block of the macro. Each master now
   gets a seeded white noise current of 10 pA/rtHz, an estimate of the
   stage's load and pair noise, in every chain run (the oscillator and
   standby runs hold it back), and the oscillator part holds the whole div32.
   With both changes together the figures moved little: 33.92 at 13.4 GHz
   and 32.0000 at the margin at tt, against 33.91 and 31.9986 before. The div32 in the oscillator part raised the bench's CPU time
   from about 17 to 21 to 24 minutes a run.

4.13 Pending key ran into its reason
   The CI run of commit 9a38398 ended in SIGNOFF FAIL although every failed
   row was meant to be pending. The key lo10g:spec:divider_margin_mismatch is
   one character longer than the list's key column, so no space separated it
   from its reason and the row was read under another key. The row now has
   its space, and the CI run of commit 3c59919 ended in SIGNOFF OPEN.


4.14 Stops shifted the divided edges
   The chain run first ended once its last 60 ns held 17 divided edges, with a
   stop every 10 ns from 80 ns. At tt it ended at 100 ns with a ratio of
   31.9889 against 32.0000 from the 300 ns run, because the window took in
   periods from 52 ns, while the divider's period was still settling. With a
   test that two blocks of four periods agree and stops every 5 ns, the ratio
   read 31.9993. Each stop and resume shifts the next divided edge by about a
   picosecond, and the period after it takes the shift back, so a short
   window that holds a stop is off by up to 3e-4. The steady test now allows
   0.1% between the two blocks, the stops come every 10 ns, and the ratio and
   the currents are read over 35 ns run without a stop.

4.15 Swing cases ended before the gate current settled
   Checking the swing cases for a flat envelope from 30 ns instead of 40 ns
   ended the code 0 cases at 30 ns at tt, with the swing within 0.2% of the
   old figure, but the core's gate current read 1.68 uA instead of 53 nA, so
   the settled vbias offset read -1.39% instead of -0.05%. The gate bias is
   still recovering from the end of the bypass there. The checks stay at 40 ns
   and 10 ns steps, and only a dead case now ends at 50 ns instead of 60 ns.

4.16 Looser tolerance lost the swing bench's gate current
   The swing bench run with reltol 1e-3, as the chain runs, read the code 0
   swing at Vctrl 0.3 V 0.67% lower at tt, and the core's gate current as
   14 nA instead of 53 nA, and -0.4 nA at Vctrl 0.9 V. The gate current is a
   DC average of nanoamps under milliamps of carrier current, which the
   looser tolerance does not resolve. The swing bench keeps reltol 1e-4.

4.17 First power_top run stopped on its own measures
   The first run of the power_top deck at tt read no figure. The deck took
   half the supply from v(vdd), which it did not save, and read 20 tank
   cycles in a 2 ns window, where 20 cycles at 10 GHz end on the window's
   edge, so the last rise fell outside it. The deck now saves v(vdd) and
   reads 16 cycles in 2.2 ns windows.

5. Model and logic
==================

5.1 Wake run with the bypass released
   With en stepped but the filter bypass left released, vbias was still at
   -3 mV 39 ns after en, because the 4.6 Mohm filter alone charges the replica
   feed in about a microsecond. The wake run now drives a 20 ns bypass, the
   shortest that lo_cal gives, and vbias reaches 1% of its rest value 2.5 ns
   after en at tt.

5.2 Halved bit 3 hidden by the refit
   A bank slip that halves bit 3 was the first choice of planted model fault.
   Refitting a synthetic network with weights 1, 2, 4 and 4 at codes 2, 5, 11
   and 13 left 1.47% at the held-out codes, under the 1.5% of the agreement
   row, so the real core could pass with it. The fault now swaps the control
   labels of bits 2 and 3 (3.0% on the synthetic network, 2.92% at tt on the
   extracted core).

5.3 Synchroniser with two asynchronous clears
   The en synchroniser was cleared by rst_n and by en on separate edges of one
   always_ff. Icarus took it, but Yosys and read_slang stopped the flow at
   synthesis. The two clears are now one signal, rst_n and en.

5.4 Phase-noise estimate above the stretch row
   The Leeson estimate at 1 MHz is -98.3 dBc/Hz at tt against -105. The loaded
   tank Q is only 8.4, set by the windings' Q of 10, and the flicker term with
   the core pair's own 1/f corner of 25 MHz costs about 14 dB. The row is a
   stretch row and gates nothing. It is listed, not mended.

5.5 Model fault aimed at a row that already fails
   The CI run of commit bf96ee0 ended in SIGNOFF FAIL on one fault item. The
   swapped-bits fault of vco_core was aimed at the agreement row, which is
   refused at ss_cold and ss_hot because held-out code 15 is dead there, so
   the fault could change nothing. A project row that copied the agreement
   row at tt and ff_cold only was added so that the fault would be caught,
   which made a row for a fault. That row is deleted. The fault aims at the
   locked agreement row again and is listed in the pending list until the
   row passes at every corner.

5.6 Model oscillator that could not die
   The cocotb oscillator gave div_clk edges at every code, while at ss_cold
   and ss_hot the model's own swing at the hold voltage is below 400 mVpp
   from code 7 up and its growth rate is negative from code 14 up. The
   transistor chain gives no divided edge there, so the calibration rows
   passed on the model where the circuit fails. The model oscillator now
   gives no edge at a code whose growth rate is not positive or whose swing
   at the buffer input is below 400 mVpp, and the expected outcomes of the
   logic bench walk the real search, in which a dead code counts 0.
