Design failures
===============

Each note gives what failed in a simulation, why, and what we changed. Notes under Corners
come from closing the five corners and drawing the core, those under Model and Counter from
the model bench and the cocotb counter bench, and the rest from the first cut. All were seen
on the schematic at tt unless a corner or view is named.

Corners
-------

Fold nodes that did not track the p pair (ff, 125 C)
   At ff and 125 C the rising decision at VCM = 0.1 V took 103 ns against 4.2 ns for the
   falling one, and the function bench counted 10 errors. ncas came from a plain diode,
   which rises with temperature while the p pair's VT falls. The bottom fold nodes sat at
   0.58 to 0.62 V, the pair ran in triode and 25 mV of systematic offset swallowed the
   20 mV overdrive. ncas now comes from a 92/0.5 um replica of the p pair with its gate at
   VSS and its own well, a diode at the bottom cascodes' current density, and a 57 mV rppd
   drop fed by a 5 uA sink. The p pair keeps 125 mV or more past VDSsat at VCM = 0.1 V at
   every corner (delay bench, schematic), and the delay there is 5.1 ns at ff_hot.

Bottom cascode in triode under mg
   The drain of xmncl sits at the sinks' VGS, which falls when the sink current drops to
   36 uA at VCM = VDD - 0.1 V, and the 5 um device needed about 0.37 V. It is now 25 um
   wide, and both bottom cascodes keep 30 mV or more at every corner.

Wide fold sinks slowed the mirror pole
   120/2 um sinks gave the headroom but took the ss_hot delay to 9.1 ns, and the gate
   capacitance on mg, not the drain junctions, set it (shrinking xmncr's drain junction
   alone moved it by 0.3 ns). 60/1 um sinks gave 5.9 ns at ss_hot but an offset sigma of
   4.74 mV at tt, too close to the specification's 5 mV. We chose 80/1.5 um: 6.95 ns and
   3.52 mV on the schematic. The stretch delay stays missed at ss_hot, and the attempts
   are in the README.

Stretch delay at ss_hot
   The stretch row asks for 6 ns. Each attempt below is a delay run at ss_hot on the
   schematic, with the offset sigma it cost where the 40-sample tt run was made. The
   supply current stayed near 333 uA at tt throughout, so current was not the limit.

   ======  ==========  ========  =========  ==========  ================
   Try     Sinks (um)  Cascodes  ncas drop  ss_hot      Offset sigma tt
   ======  ==========  ========  =========  ==========  ================
   first   40/2        5 um      diode      6.76 ns     2.63 mV
   1       120/2       40 um     95 mV      9.10 ns     not run
   2       80/1.5      40 um     95 mV      7.30 ns     not run
   3       60/1        40 um     95 mV      6.27 ns     not run
   4       60/1        30 um     80 mV      6.03 ns     not run
   5       60/1        25 um     57 mV      5.92 ns     4.74 mV
   6       80/1.5      25 um     57 mV      6.95 ns     3.52 mV
   7       120/2       25 um     57 mV      8.76 ns     3.24 mV
   ======  ==========  ========  =========  ==========  ================

   Try 6 is the design. Try 5 meets the stretch delay but leaves the locked offset row
   within 0.26 mV of its limit. A faster mirror or more fold current was not tried.

gm bench with ideal fold nodes
   The gm bench held the fold nodes at an ideal 0.4 V, while the fold put them at 0.58 to
   0.62 V at ff 125 C, so the gm row could not see the failure above. The gm and loop
   benches now load the pairs with hr_fcgain and hr_bias, and zero-volt sources read the
   pair currents.

Square-root loop that overshot in the handover
   The pairs' gm goes roughly as I^0.65 here, not as the square root, and In rose about
   8 uA early, which gave a 12 to 21 % bump in the summed gm. The M3 offset current was set
   to about 0.7 uA (xmoff 7 um long, lowered later for the crossings), M4 to 2 um wide and
   the n tail clamp to 65 uA. The largest spread was then 1.134 at ff_cold on the schematic.

Margin probes lost on the extracted core
   The delay bench read the p pair's VDS and VDSsat from its devices, which are renumbered
   once the core is extracted, so every delay run on the drawn core failed. The bench now
   copies one finger of each side, held at the pair's own terminal voltages by buffers that
   draw nothing from the macro, and reads the margin from the copy. On the schematic the
   copy and the pair's own device gave the same 188.3 mV at tt.

Monitor probe lost below the macro
   Once the core became the assembly hr_core, the delay bench's first transient stopped with
   "no data saved" at tt on the extracted core, and the monitor-reference VCM went missing.
   signoff rewrites a probe path for the extracted netlist only below an instance placed in
   the deck, and the core now sits two levels down, under xcomp. The bench now saves the
   extracted net name, ``xcomp.xcore.xgmeq_vmon``. The gm and loop benches place the core
   themselves, so their ``xcore.xgmeq.vmon`` works in both views.

Coupled loop nets on packed tracks
   Packing hr_gmeq's tracks by span put lb_a beside lb_b and dn beside g6, and the loop's
   phase margin on the extracted assembly fell to 50.1 degrees at VDD - 0.1 V at tt (61.4 on
   the schematic, 59.8 on the extracted b0ab4ad core). lb_a to lb_b alone was 4.5 fF, across
   the Tian probe. The packer now keeps the loop's nets off neighbouring tracks, which gave
   64.5 degrees at VCM = 0.1 V and 53.0 at VDD - 0.1 V at tt. The rest of the loss comes from
   the lighter lb_b and va, which raise the crossing from 14.6 to 20.4 MHz there.

Loop margin lost to bias-line coupling on va
   After the catches were added, the loop's phase margin on the extracted assembly was 60.5
   degrees at tt. Redrawing the n tail mirror in two rows moved the tracks, and the margin at
   VDD - 0.1 V fell to 53.3 degrees (loop bench, tt), though every loop node got lighter.
   Dropping couplings from the extracted netlist one net at a time showed va as the cause
   (59.0 degrees without va's couplings): the packer had put va beside pbias (10.6 fF) and
   later beside nbias (7.8 fF), and both bias lines feed sources that return into the loop.
   Keeping va off every neighbouring track gave 55.8 degrees for 0.6 um more height. We kept
   the smaller cell, since every corner stays above 53 degrees against the limit of 45.

Cell gap of 1 um in hr_gmeq
   Cutting the space between generator cells from 1.3 to 1.0 um to save area left the 0.4 um
   pads of neighbouring pMOS via stacks closer than 0.21 um, and KLayout's DRC failed M2.b,
   M3.b and M4.b at the pMOS contacts. At 0.8 um Metal1 and Metal2 also failed. The gap stays
   1.3 um.

gm spread at the skewed cold crossings
   ``make crossings`` put the gm spread at 1.152 at fs_cold (fs, 3.6 V, -40 C) against our
   1.15, with sf_cold at 1.145 (extracted core). At fs_cold the smallest gm is a dip where
   Ip has fallen by 7 uA before In starts, and the largest is the bump that follows. At
   sf_cold the n-pair end is 6 % below the p-pair end, and that end against the same bump
   sets the spread. The loop sets In through the Kn/Kp of its own devices, which moves the
   wrong way for the pairs' gm at the skewed processes, so a change of the loop trades
   fs_cold against sf_cold. Two changes of one size each were tried:

   ===  =========================================  ============  =======  =============  ========================
   Try  Change                                     fs_cold       sf_cold  Worst lock     Run, view
   ===  =========================================  ============  =======  =============  ========================
   1    lower n tail clamp                         not recorded  1.160    not recorded   scratch run, schematic
   2    xmoff 7.3 um long instead of 7 um, offset  1.146         1.147    1.139 ss_cold  gm at 15 corners,
        about 0.67 uA instead of 0.7                                                     extracted core
   ===  =========================================  ============  =======  =============  ========================

   A smaller offset lets In start earlier, which lifts the fs_cold dip from 359.5 to
   363.2 uS, and it raises the bump by 2 uS and the n end at sf_cold by 1.4 uS. The length
   came from a square-law fit of In against Ip to the baseline gm curves of the fifteen
   corners on the schematic, which put the best single change of the offset near 0.67 uA.
   Try 2 is the design. The gm spread now meets 1.15 at the lock's five corners and at every corner of
   ``bench/crossings.toml``, but by less than 0.004 at fs_cold and sf_cold.
   ``signoff run signoff/core.toml`` passed (DRC, LVS, extraction, gm at five corners), the
   phase margin of the loop is 59.8 deg at tt and 59.4 deg at ss_cold, and the delay bench
   gave a worst delay of 5.23 ns and a ratio of 1.191 at ss_cold, and 5.26 ns and 1.181 at tt
   (each ``signoff sim``, extracted core). A third change was not needed and was not made.

Input stage and equalizer
-------------------------

Monitor current with the wrong sign
   An NMOS mirror of the monitor current sank current from the loop input instead of
   sourcing it, so In fell as VCM rose. The monitor switch is now split 5:1 and the
   drain of the small part feeds the loop input directly.

Follower without headroom
   With a PMOS shunt, the shunt's VSG plus the saturation voltage of M5 plus VSG5 and VGS6
   was more than VDD. M5 sat in triode and the local loop was open. The shunt is now an
   NMOS fed by a 20 uA PMOS source into va, and M4 and M5 sit in their own well at va.

Clamp that capped In at 45 uA
   A series NMOS clamp above M3 had its source riding on M3's drain, so its limit dropped
   and M3 went into triode. The clamp is now a scaled copy through a PMOS mirror with
   matched half-unit series sources in both branches.

Misshapen In(Ip)
   M3 entered weak inversion near In = 0, which gave a -10 % gm dip followed by a +13 %
   hump over VCM. A 2.5 uA offset current is now taken out of M3's drain, M4 carries a
   3 uA floor, and the loop devices are long (L of 2 and 4 um).

Narrow sinks that drifted at ss_cold
   Sinks and a tail-mirror diode 0.5 to 1 um wide shifted their ratios at ss_cold, and In
   at VDD - 0.1 V fell to 49 uA. They are now unit-geometry devices in series, and the
   diode has the unit geometry.

Low margin of the follower loop
   With 0.1 pF at the shunt gate the phase margin was 32 to 38 degrees. A 0.4 pF MOS
   capacitor brings the worst case to 52 degrees (ss_cold, VDD - 0.1 V).

Unequal ends of the gm curve
   The n-pair end of the summed gm was 13 % above the p-pair end. The p pair was widened
   from 32 to 46 um.

Sign of Tian's loop gain
   The common form of the two-run formula returns -T, and the first run printed a margin
   of 212 degrees. The bench now takes T as the negated formula, which gives a positive
   DC loop gain (144 at 0.1 V, 530 at VDD - 0.1 V).

Start-up of the loop at VDD - 0.1 V
   An early cut of the equalizer, run in the enable bench, left OUT high with -20 mV
   applied when EN rose at VDD - 0.1 V. The later cut, with the changes above, passes the
   same case (171 ns at tt) and starts from zero current in a block run (111 ns to 95 %
   of In at tt). Which change cured the early cut was not isolated.

Split loop devices moved the gm spread
   Drawing M4 and M5 as ABBA halves (2 um and 0.75 um) lowered In at VDD - 0.1 V from 56.4
   to 52.8 uA at ss_cold, and the gm spread rose from 1.145 to 1.173 at ss_hot and from
   1.203 to 1.211 at ss_cold (gm bench, schematic as drawn, extracted within 0.001). The
   narrow halves of M5 no longer keep the loop constant that was tuned on whole 4 um and
   1.5 um devices. The schematic now lists the halves, so the loop is retuned on what is
   drawn.

Narrow fingers in the current sources
   A first drawing split the pbias sources into 1.75 um fingers and the n tail into 2.875 um
   fingers. Ip at VCM = 0.1 V rose to 62.1 uA at ss_hot against the 7 um pbias diode in
   hr_bias. The sources are now whole 7 um units like the diode, and xmnt is two wide
   halves, which brings Ip back to 60.5 uA.

Monitor and n tail slow after overload and common-mode jumps
   The recovery bench (extracted core, tt) gave 16.4 ns for a 20 mV decision after 200 ns
   with INP at 0 V and INN at VDD - 0.1 V, and 23.5 ns 30 ns after a jump of VCM from
   0.1 V to VDD - 0.1 V. When tailp climbs by up to 2.5 V, the monitor's gate and well
   capacitance lifts vmon above VDD, and only the 5 uA sink pulls it back (about 20 ns).
   With In at its floor, dn rested at VDD, 1.5 V from where xmpd conducts, and rn then
   climbed on the 5 uA of the clamp source for another 15 ns. The tries, each a scratch run
   of the worst overload at tt on the schematic unless noted:

   ===  ===========================================================  ============================
   Try  Change                                                       Result
   ===  ===========================================================  ============================
   1    vmon driven by a flipped follower with a 10 uA pull-up       vmon and tailp rang at about
                                                                     8 ns, OUT toggled
   2    catch on vmon from an unloaded copy of its diode, and a      11.9 ns, gm spread 1.151 at
        catch holding dn 0.1 V above conduction                      tt (In floor too high)
   3    try 2 with a 30 fF MIM capacitor from tailp to rn            8.3 ns
   4    dn held 0.2 V above conduction (xmqc 1/3 um)                 9.0 ns, gm spread 1.138 at
                                                                     ss_cold, 1.136 at ss_hot
   5    kick capacitor of 0, 13, 21, 30, 37, 45, 54 and 96 fF        19.1, 10.0, 9.3, 9.0, 8.8,
        at tt, and 30, 37 and 45 fF at ss_hot (the 37 and 45 fF      9.0, 9.4, 10.8 ns; 9.9, 9.7
        runs came after the input dummies and the bias-valid flag)   and 9.6 ns at ss_hot
   6    kick taken from a diode under the monitor's dump devices     12.5 ns
        instead of tailp, so it moves only at high VCM
   ===  ===========================================================  ============================

   A catch on dn 0.1 V above conduction (try 2) or with xmqc 2 um long left In's floor high
   enough to lift the gm spread to 1.155 at ss_cold and 1.157 at ss_hot. The design is try 4
   with the 37 fF kick. Note that the kick also pulls rn down when tailp falls at mid-rail,
   and rn then creeps back on the floor current for hundreds of ns. An overload at VDD/2
   that follows a mid-rail state is the second-worst case for that reason (9.25 ns at
   ss_hot, schematic).

   On the merged core (extracted, kick drawn) the recovery bench then gave 12.73 ns at ff_hot
   for the first overload, INP from 0 V to VDD - 0.08 V with INN at VDD - 0.1 V. With INP at
   0 V tailp rests near 0.65 V; after the jump the p pair is off and the 60 uA tail alone
   charges about 0.3 pF of tailp (pair well, monitor well, kick capacitor) towards the
   monitor's turn-on near 3.0 V, which took 10 ns at 3.6 V. In that time neither the p pair
   nor the monitor carries current and In stays at its floor. Try 7 added hr_tailslew: two
   nMOS stacks from VDD to tailp, each gated by both inputs, which conduct only while both
   inputs sit an n threshold above tailp. tailp then reached 3.0 V 4 ns sooner, and the same
   bench gave 8.49 ns at ff_hot (4 um stacks; 8 um gave 8.05 ns), with cm_jump_recovery
   6.17 ns (scratch runs of the recovery bench at ff_hot, extracted core). The design keeps
   the 4 um stacks for the next run. At ss_hot the row still missed: 10.53 ns for the
   overload near the top rail (11.83 ns without hr_tailslew) and 10.76 ns for the mid-rail
   overload, INN from 0 V to VDD/2 + 20 mV with INP at VDD/2 (10.72 ns without). At
   mid-rail the monitor is off, In sits at its floor and only the p pair carries gm, so the
   decision waits for tailp to climb 1.65 V on the 60 uA tail; the inputs then sit only
   0.85 V above tailp, too little for a two-device stack. Try 8 added to hr_tailslew a
   follower of the lower input: two small pMOS replicas of the pair put a node m one replica
   VSG above the lower input, and an nMOS follower from VDD lifts tailp towards m less a
   threshold. Scratch runs of the recovery bench at ss_hot (extracted core), worst overload,
   top rail and mid-rail:

   ========================================================  =====================
   hr_tailslew                                               ns
   ========================================================  =====================
   4 um stacks only                                          10.53, 10.76
   replicas 1/2 um, 4 um follower                            9.87, 8.56; the plain
                                                             steps at 0.1 V moved,
                                                             so it conducts there
   replicas 1/1 um, 20 uA, 8 um follower                     9.84, 8.44; conducts
   replicas 1/1.5 um, 4 um follower                          10.21, 9.07
   replicas 1/1 um, 4 um follower, 4 um stacks               10.20, 9.67
   replicas 1/1 um, 4 um follower, 8 um stacks               10.04, 9.70
   replicas 1/1 um, 4 um follower, 12 um stacks              9.92, 9.72
   ========================================================  =====================

   The design is the last line. A DC sweep of VCM with the whole comparator found the
   follower passing 1.8 uA at VCM = 0 at ff_hot (0.6 uA at 0.3 V, 3 % of the tail at most),
   48 nA at ss_hot and about 1 nA at tt. The replica source adds 10 uA of supply current.

Offset sigma moved with the device list
   The CI run of commit e1bc720 read offset sigmas of 3.55, 3.42 and 2.87 mV at tt against
   3.07, 3.05 and 2.92 mV in that of 5c792b7, with the same fold sinks and pairs. Two scratch
   runs of the offset bench at tt (40 samples, extracted core) removed one new block each.
   Without hr_tailslew, which conducts nothing at DC, the sigmas were 3.99, 3.84 and 3.57 mV.
   Without the INP dummies, whose terminals all sit on INP or a rail, they were 3.16, 3.03
   and 2.70 mV. Neither block can move the offset, so the change is the fixed-seed draw
   taking other values once devices are added. Nothing was changed for it. The locked 5 mV
   rows hold in all three draws, and the 3 mV stretch rows stay in pending.

gm spread past 1.15 off the corners of the lock
   The crossings at commit 3cf43d5 gave a gm spread of 1.171 at sf_hot, where the record at
   1060a13, before the catches of the overload recovery, met 1.15 everywhere. With IBIAS at
   12 uA the spread reached 1.202 at sf_hot and 1.17 at ss_hot, each with its least gm at
   VCM = 3 V and VDD = 3.0 V. The mirror catch keeps In's floor higher, which raised the
   spread where it was tried, and is the likely cause. It was not isolated at sf_hot, and
   no fix was tried. The misses stand in pending, and the datasheet rates IBIAS at 10 uA.

False OUT edges under a fast common-mode ramp
   With +-20 mV held and VCM ramped between 0.1 V and VDD - 0.1 V at 1 V/ns, OUT fell for
   4 ns at the end of the rising ramp with +20 mV and rose for 1.3 to 2.6 ns on the
   falling ramp with -20 mV (cmslew bench, tt, schematic). INN carried 39 fF more than INP
   (156.6 against 195.8 fF, the string TGs), which the dummies on INP now match to 0.4 fF.
   The edges stayed, so the imbalance was not their main cause. During the ramp vo is
   pushed by 0.3 V towards the far clamp, past the next inverter's threshold, while the
   pairs hand the tail current over and the tail nodes are charged. The tries, each a
   scratch run of the cmslew bench at tt on the schematic:

   ===  ==========================================================  ======================
   Try  Change                                                      False edges
   ===  ==========================================================  ======================
   1    dummy TGs on INP                                            4
   2    fold sinks 40/2 um instead of 80/1.5 um                     4
   3    fold sinks 40/0.75 um (a quarter of the gate area)          0, offset not run
   4    25, 50 and 100 fF from each input gate to each tail, so     4, with longer pulses
        the sources rather than the pairs charge the tails
   ===  ==========================================================  ======================

   Try 3 shortens the mirror pole at mg, but 60/1 um sinks already gave 4.74 mV of offset
   sigma (see above), so a quarter of today's area would break the 5 mV row. The cause is
   in the fold: each branch carries 80 uA - In/2 + Ip/2 through its sink, so the hand-over
   from Ip to In during the ramp is a common-mode step of about 60 uA a branch, which vo
   takes at once and mg, the gate of two 80/1.5 um sinks, follows only after its own pole.
   A fifth try, hr_tailslew (added for the overload recovery), left the count at 4 (tt,
   extracted core). The design keeps try 1, and cm_slew_edges stays missed; a fold whose
   sink current does not follow the hand-over is the fix, and it belongs with the fold
   rework that the stretch rows need.

Gain stage and output path
--------------------------

Slow first inverter
   A first inverter with L = 3 um left vo only 90 mV past threshold for a 20 mV overdrive,
   and the inverter then took about 7 ns to move. It is now a narrow device with L = 1 um
   and a lighter load, and the clamp diodes are four times wider so vo travels further.

Replica and inverter current
   At the first shortened size, the inverter and its replica drew 18 uA each. Their
   widths were halved, which cost 0.2 to 0.3 ns.

Fold nodes far from the rails
   The cascode gates put the top fold nodes at VDD - 0.68 V and the bottom ones at 0.71 to
   0.75 V. The diodes in hr_bias were widened, which brings them to VDD - 0.55 V and
   0.52 V.

Slow fall of OUT at ss_cold
   A weak 0.5 um lv latch PMOS in the level-down made OUT fall in 0.48 ns at ss_cold, more
   than a tenth of the delay there. A 1.5 um PMOS and 4 um hv pull-downs bring the
   level-down to 0.26 ns.

OUT high during power-up
   The function bench at ss_cold saw OUT high for 19 ns at 0.5 us, while VDD was still
   ramping through 1.5 V and EN was low. en_hv was not yet defined, so the enable gate
   did not hold outb_hv high, and the level-down latch settled with OUT high. A NAND on
   the EN pin itself now gates the OUT driver in the VDDL domain, and the same run then
   counts no decision error.

OUT high while VDD comes up after VDDL
   With EN tied high, VDDL up first and VDD ramped over 1 us, the level-down latch woke
   with OUT high, and the NAND on EN passed it. A flag in the VDD domain (hr_valid) now
   says the bias is valid, and hr_outbuf reads it into VDDL through an hv inverter, which
   gives low while VDD is absent. The first flag, a latch set once ncas passed about half
   its value, tripped at VDD = 1 V because the bias had not started and nothing held the
   flag clear, and the powerup bench still counted 12 edges at tt. The flag now also waits
   for VDD to clear ncas by about a pMOS threshold, which is when the ncas replica
   regulates, and a 37 fF MIM capacitor to VDD keeps it clear during fast ramps.

Extra OUT edges at every enable
   The enable bench counted 12 extra OUT edges over its six cases at tt (schematic). ncas
   stays near 0 V for about 130 ns after EN, the bottom cascodes are off, and vo rises and
   falls back. The fold's vo switch and the output path's enable now take the bias-valid
   flag instead of EN, so vo is held low until ncas has come up and the first edge is the
   decision. The bench now counts none, and t_valid moved from 198.6 to 212.7 ns at tt.

Level-ups that woke at random while VDDL ramps
   With VDD up and VDDL ramping over 100 us, en_hv sat at 2.4 V with VDDL at 0.36 V, vo
   oscillated with a period of about 40 ns for tens of microseconds, and the powerup case
   ran for more than 10 minutes. Below an hv threshold on VDDL neither pull-down of a
   level-up conducts, so its latch wakes at random. Which level-up closed the loop was not
   isolated. A small nMOS from latb to VSS, gated by lat, now tips both level-ups to out
   low, and the case takes 22 s (scratch run, tt, schematic).

Timestep failure in the powerup bench
   One case (VDD first, 1 us ramps, -20 mV) stopped at 1.68 us with "timestep too small"
   on the ibias node, and the bench still printed figures from the other files. The step is
   now at most a two-hundredth of the ramp, and the measure fails a case whose waveform does
   not run past the enable time after the last supply.

Model
-----

A linear RC at the fold output
   vo's resistance at the threshold is 33 kOhm, set by the two idling clamps, and its
   capacitance is 39 fF. Taken as a linear RC, a hand calculation from the model bench's fold
   run gave a rising delay about 17% short at tt (3.46 ns against 4.18 ns on the
   transistors). This was a calculation, not a bench run. In the model, R now only limits how
   far the underdrive pushes vo, and vo slews at C dV / I.

The mirror's time constant alone missed the VCM dependence
   The fold mirror gate's time constant was 0.54 ns at mid-rail and 0.94 ns near VDD. With
   half of it as the fold's delay, the model bench read -3.2% at mid-rail but -12% near VDD at
   tt on the extracted core (model ratio 1.065 against 1.181). The model now takes the fold current's own measured
   delay at vo (0.61 ns and 0.96 ns), which gave +4.3% at mid-rail and -3.0% near VDD.

A first model fault that the bench could not judge
   The first slip planted for the model, xmcp2 in hr_bias drawn 0.5 um wide, left the n pair
   without drain headroom (gm 24 uS at 3.2 V in the gm run). The transistors never switched
   near VDD and the model bench stopped without a figure, which is no catch. Widths of 0.7 and
   1 um left gm at 178 and 317 uS, too little to move the model past 1.4. The slip planted
   now is a wide n-tail diode (xmnd) in hr_gmeq, in the schematic and the layout script.

Delay taken from the first input sample past the offset
   The design review found that the model worked out each edge's delay once, from the
   first input sample past the offset, so a 1 mV/ns ramp gave anything from 28 ns to
   9.7 us depending on the simulator's input step, where the transistors give 6.73 ns, and
   later edges were pushed behind it. Its error against overdrive ran from +118 % at 2 mV to
   +33 % at 200 mV, with agreement only near 20 mV. We rebuilt the model on states that are
   integrated at its own 10 ps step: the gate voltage, the fold current, vo against the
   first inverter's threshold, and that inverter's output. A reversal before the decision
   now takes vo back, and a ramp trips where the charge on vo says.

vo relaxes through the clamps before the overdrive moves it
   In a transistor run at tt with the core extracted (steps of 2 to 200 mV after 100 mV the
   other way, mid-rail), vo reached the threshold 2.66 ns after a 2 mV step, where C dV / I
   gives 11 ns. Once the underdrive ends, vo returns towards the threshold through the
   idling clamps (33 kOhm and 39 fF, 1.3 ns) before the small fold current takes it across.
   The model now takes the whole load on vo, clamps included, from a DC sweep of a probe
   current into vo, and integrates C dvo/dt = I_fold - I_load(vo).

A fixed output path
   The same run gave 3.7 ns from vo crossing the threshold to the first inverter's output
   crossing VDD/2 at 2 mV, and 0.83 ns at 200 mV. The weak first inverter is a single pole
   that vo drives, so the path cannot be one delay. It is now a clamped single pole for
   each edge, whose time constant, swing and following delay to out_hv are fitted to the
   model bench's own steps of 3, 10, 50 and 200 mV on the whole comparator. A fit of the
   same form to the scratch run's vo placed out_hv within 0.07 ns (rise) and 0.1 ns (fall)
   for every step from 2 to 200 mV and for both ramps.

Ideal steps at the pins
   The transistor benches drive the pins through 1 kOhm, so the pins move for a few
   hundred picoseconds before they cross, while a model driven with an ideal step sees the
   whole underdrive at the crossing. The model bench now replays the transistor run's pins,
   supplies and EN into the model, and both delays are measured from the same crossing.

Offset sweep that fell back to a transient operating point (ss_cold)
   At ss_cold the fold run's DC sweep of the input in 10 uV steps lost convergence at one
   point near the threshold, and ngspice finished it with a transient operating point,
   which the bench rejects. An operating point at -5 mV alone converged. Steps of 100 uV
   converge at every corner, and the offset is interpolated between them on a slope that
   is smooth there.

Counter
-------

DONE before the last count of a slow loop
   In the cocotb counter bench, loops of 15, 7, 3 and 1.1 MHz at 40 MHz CLK changed COUNT
   after DONE rose, and DONE also rose over a loop that stopped inside the window. The
   four-cycle timeout fired whatever the returned window flag did, while the OUT side
   needs two OUT edges to close its window, which take longer than four CLK cycles below
   about CLK/2. DONE now waits for the returned flag to fall whenever it has come back.
   Only a flag that never came back times out, and a new flip-flop (hold) then clears the
   OUT side's window flag until the next window, so a late edge cannot count. A dead loop
   still reads 0 with DONE. A loop that stops after returning the flag leaves DONE low
   until MEAS or RST_N.

Benches
-------

Test-mode transient that stopped
   The loop run of the testmode bench, with the counter in kit cells, stopped with
   "timestep too small" between 0.36 and 1.05 us, at OUT, INN, CLK or a counter net.
   Most stops fell 0.15 to 0.9 ns into a rising CLK edge. Gear and trapezoidal
   integration at reltol 1e-4 to 1e-3, itl4 = 100, gmin = 1e-10 and rshunt did not cure
   it. The counter alone, clocked by a pulse source at 185 MHz, ran to the end and read
   the expected 148. Which run stopped hung on small numerical differences (KLU against
   Sparse, 1 or 2 ns CLK edges), so the cause is not found. We added an estimated 1 fF
   wire load to every counter net, fed CLK, MEAS, RST_N, EN and TM through 50 Ohm, gave
   CLK 2 ns edges, and held the loop run's steps under 50 ps. Every scratch run with
   that step limit has reached the end, at all four corners.

Window length missing in the testmode bench
   The first finished loop run printed COUNT but no inferred delay, because a ``.param``
   is not visible in a control block. The window length now reaches it through
   ``.csparam``.

Measure lost across analyses
   A ``meas`` result of one transient is not visible after the next ``tran`` in the same
   control block. The delay bench copies the monitor reference into a variable with
   ``set`` before the second run.

A function named max
   ``max()`` in a control block resolved to a two-argument function defined by the kit's
   model files, and the supply bench printed nothing. The bench uses ``vecmax()``.

Test-mode run too long for CI
   With the counter in kit cells, the testmode bench took 32 minutes at ff_cold and 33 at tt
   (signoff sim, schematic), too long for five corners in CI. The loop run needs about
   40,000 time points at 45 to 49 ms each over the counter's 1,450 PSP devices, so no step
   setting could bring it near 8 minutes. The counter's RTL now runs in Icarus through
   d_cosim, behind a wrapper with one port a bit, and a 43 fF capacitor keeps the load of
   the counter's 15 clock pins on OUT. The direct run leaves the counter out, because a
   second d_cosim instance after reset finds no ports. A corner now takes 2 to 3.5 minutes.
   At tt the co-simulated counter read 135 against 136 from the kit cells on the first cut,
   both within one count of 800 ns over the loop period of the same run. The kit-cell bench
   is kept as ``make testmode-cells`` and is run at tt only. On the closed circuit with the
   extracted core it read 129 in 28.7 minutes (error -7.72 %), and the co-simulated counter
   read the same 129 in a signoff run.

Crossings record without the enable figures
   The first ``make crossings`` marked every enable run as failed, because the record read
   figures only from the deck's log and the enable bench prints its figure from its post
   script. The record now reads the post script's log too, with a test for each case.

Run time and records
--------------------

Testmode bench past its time-out in CI
   A clean-clone CI run of commit 231e6ae on eight cores ended SIGNOFF FAIL, because the
   testmode bench did not finish within its 8 minutes at any corner while eight benches ran
   at once. Beside one other run it took 5.1 minutes at tt and 8.0 at ff_cold. Its loop
   run was 1.275 us long with steps held under 50 ps, a limit carried over from the
   kit-cell bench, and the co-simulated counter made ngspice drop trtol from 7 to 1. The
   bench now sets ``xtrtol=7``, drops the step limit, runs CLK at 50 MHz (a 640 ns window)
   and ramps the supplies in 20 ns, which brings the loop run to 1.04 us. A first cut with
   MEAS 150 ns after EN read two counts low at ss_hot, because the loop had not settled when
   the window opened, so MEAS now rises 190 ns after EN. See the tool notes for the time
   table.

gm spread off the lock's corners traced to the mirror catch
   Removing the mirror catch from hr_gmeq in a scratch copy brought the gm spread at sf_hot
   from 1.171 to 1.123, and with IBIAS at 12 uA from 1.202 to 1.160 at sf_hot, 1.170 to 1.135
   at ss_hot and 1.168 to 1.146 at ff_hot_lowv (gm bench, schematic, commit 231e6ae). The
   least gm did not move. The catch raises the greatest gm, between VCM = 0.5 and 1.5 V,
   by lifting In's floor. No fix was tried, because the catch serves the common-mode jump
   recovery and lies wholly inside the drawn hr_gmeq. The crossings notes give the figures.

Fold branch currents
--------------------

None of the fold changes below is in the design. Two of them (the vo clamp drawing from ndp
and xmncl on its own lower gate ncasl) were merged with the recovery and flag work, and the
CI run of that merge (commit 85168d5) failed. The test-mode error read -31.5 % at ss_hot,
because vo rested at 0.42 V before the direct run's step, far below its low clamp, so the
rising decision took 6.74 ns against 4.66 ns falling. The clamp that draws from ndp is the
likely cause, not isolated. The recovery benches' operating points also failed to converge
at tt in that run. They are kept
here as the record of the attempts, and the rows they would serve (fold_current_spread,
fold_headroom, delay_flatness) wait for the next rework of the fold.

Branch currents that follow the hand-over
   Each top cascode of hr_fcgain carries 80 uA - In/2 and each sink 80 uA - In/2 + Ip/2, so
   the fold's currents follow the hand-over between the pairs. The fold bench (a DC sweep of
   VCM from 0.1 V to VDD - 0.1 V on hr_comparator's blocks, hr_core extracted) reads the top
   cascodes from 80.5 down to 50.7 uA and the sinks from 111.2 down to 50.7 uA at tt, and a
   spread of 2.11 to 2.29 over the five corners against the 1.22 of the fold_current_spread
   row. Holding them needs In/2 sourced into each top node and the monitor's 5/6 share
   returned to the bottom nodes. Neither current exists outside hr_gmeq. The n tail's gate
   and the monitor's drains are internal nets of the drawn cell, and a copy of the pairs'
   current taken from tailn or tailp steals from the tails. The row stays open until
   hr_gmeq brings both currents out, which changes its layout.

Clamp current taken from VDD in overload
   With INP at 0 V and INN at VDD/2 the p pair puts all of Ip into pdp, the mirror copies
   the whole left branch to the right, and xmcln sourced the 61.5 uA difference into vo from
   VDD (400.0 uA in all at tt). In a trial xmcln drew from ndp. The current it gives vo leaves the
   mirror's input branch as well, so the sinks follow it down and it settles at half the
   imbalance, all of it from the top source. A scratch copy of the supply bench with six
   overload states (each input at 0 V, VDD/2 or VDD against the other) read 339.8 uA at
   worst at tt with this change, and 344.9 uA once ncasl (below) was added (366.1 uA at
   ff_hot, against 431.9 uA before). The supply bench itself reads 347.5 uA at tt. The change also
   shortened the delay a little (7.003 ns in the CI run of e1bc720, 6.95 ns at commit
   aceff99, ss_hot, VCM = VDD - 0.1 V) and left the overload recovery at 9.74 ns (ss_hot).

Bottom cascode near triode where a fast nMOS meets a slow pMOS
   The fold bench reads the least VDS - VDSsat of xmncl at 5.0 mV at fs_cold (VCM above
   2.6 V, where the sinks carry 49 uA and mg is lowest), and of the sinks at 44.1 mV at
   ff_hot (VCM = 0.1 V, 112 uA), both on the design of 231e6ae. ncas follows the p pair
   and mg follows the nMOS, so a skew of the two squeezes one device or the other. The
   tries, each a fold bench run on the schematic fold with hr_core extracted:

   =====  ==========================================  =============  ============  ==============
   Try    Change                                      xmncl fs_cold  Sinks ff_hot  Other
   =====  ==========================================  =============  ============  ==============
   1      both bottom cascodes 50 um                  -9.5 mV        102 mV
   2      50 um, ncas drop 0.11 V instead of 57 mV    35.1 mV        62.8 mV       fs_hot 51.8 mV
   3      75 um, ncas drop 0.12 V                     37.6 mV        not run
   4      50 um, ncas drop 0.13 V                     51.1 mV        48.7 mV       ff_hot_wcs 27.6 mV
   5      xmncl alone 50 um on a gate 0.13 V below    48.2 mV        53.9 mV
          ntop (ncasl), xmncr and ncas as before
   =====  ==========================================  =============  ============  ==============

   Try 4 put more junction on vo and the bottom nodes. The delay at ss_hot went from 6.95 to
   7.50 ns, ff_hot from 5.87 to 6.32 ns, and the overload recovery at ss_hot to 10.10 ns
   against its 10 ns row, so we dropped it. Try 5 was the choice of that round. ncasl has its own branch,
   fed by a half unit (xmcn6), so ncas and the bias-valid flag that reads it do not move.
   The width stays off vo, and the delay at ss_hot reads 6.96 ns. Every lock corner now
   keeps 53.9 mV or more (ff_hot, the sinks). Two crossings miss: xmncl keeps 48.2 mV at
   fs_cold (51.7 mV in a first scratch run that fed ncasl in series with ncas), and the
   sinks keep 32.8 mV at ff_hot_wcs, where they carry 112 uA at VCM = 0.1 V. The delay
   bench at fs_cold reads the bottom cascodes' margin in transient at 14.2 mV, lower than
   the DC sweep, which holds only +-20 mV. The input state that sets it was not isolated.

   The offset sigma at VCM = VDD - 0.1 V read 3.47 mV at tt after this change, against
   2.93 mV before it (offset bench, 40 samples). The four added bias devices draw their own
   mismatch, and a new draw moves a 40-sample sigma by about 11 %, so the two were not
   separated.

False OUT edges under a fast common-mode ramp, second round
   A run of the cmslew bench with the fold's currents saved (tt, hr_core extracted) shows
   both events. At the end of the rising ramp the n tail charges through the n pair, the top
   cascodes fall from 81 to 37 uA within 5 ns, and the sinks lag behind mg, so vo takes
   about 20 uA against the 7 uA of the held 20 mV and OUT falls for 5 ns. On the falling
   ramp tailp discharges through the p pair, the sinks reach 143 uA, the bottom cascodes
   cut off and vo is pulled to the high clamp with 67 uA. The tries, each at tt:

   ===  ==========================================================  ============
   Try  Change                                                      False edges
   ===  ==========================================================  ============
   6    60 fF from each input to the other side's top and bottom    8
        fold nodes, to cancel the tails' charge (bench capacitors)
   7    the same with 120 fF                                        8
   8    vo clamp drawing from ndp                                   4 at each corner
   9    bottom cascodes 50 um with a 0.13 V ncas drop               4 at each corner
   10   xmncl on ncasl (try 5 above)                                4 at each corner
   ===  ==========================================================  ============

   The tails do not follow the ramp linearly (tailn waits for the n pair's threshold and
   tailp lags on the way up but not on the way down), so a fixed capacitance overcorrects
   one edge and undercorrects the other. The mirror's speed and its offset trade at a fixed
   ratio for a given sink headroom, and the sinks have no headroom to spare. The
   quarter-area sinks of the first round met the count, at a gate area that the 4.74 mV of
   the 60/1 um sinks already ruled out. What is left is to keep the common-mode current out
   of the mirror, with In/2 and Imon copies from hr_gmeq for the DC part and, for the ramps,
   a fully differential fold whose next stage takes both outputs. Neither fits in
   hr_fcgain with its present ports, and cm_slew_edges stays open.

Current against speed
   The fold keeps its 160 uA, and ncasl adds 5 uA. By the trials under finding 41 of the
   design review, current-neutral In/2 copies need 50 uA top sources, which cost about
   0.3 ns at ss_hot, and copies on top of 80 uA sources take the supply past 400 uA. Since
   neither copy can be made without hr_gmeq, we chose speed and kept the 80 uA sources. The
   only current we moved is the clamp's, which now comes out of the fold, and the worst
   overload state at tt reads 344.9 uA.

Fold branch currents held by currents out of hr_gmeq (not kept)
   In a further branch, hr_gmeq gave its monitor's 5/6 share in two interleaved halves
   to pdp and pdm and a copy of the n tail (two 1 um fingers on rn, In/13) to a new port, and
   hr_fcgain cut its top sources to 50 uA and mirrored In/2 into each top node. Each top
   cascode then carried 50 uA and each sink 50 uA + Ip/2 + 5/12 of Imon. The layout was
   drawn and passed DRC and LVS in both drawn-cell configurations. On the extracted core
   (fold and delay benches, all five corners) fold_current_spread read 1.056 to 1.070,
   fold_headroom 102.7 mV or more and delay_flatness 1.069 to 1.087, with 6.29, 6.36 and
   6.56 ns at ss_hot. The offset sigma at tt read 3.23, 3.09 and 3.71 mV (40 samples) and
   the supply at tt 356.0 uA, 354.3 uA in the worst overload state.

   It broke overload_recovery. The falling decisions after INN held at 0 V took up to
   12.67 ns at ss_hot (VCM = 2.1 V). The top mirror's gates, about 98 um2 at L = 2 um, sat
   nearly off while In was at its floor and had to recharge from In/13, so the n pair took
   In/2 from top nodes whose copy had not arrived. The tries, each the recovery bench on the
   extracted core:

   ===  ==============================================================  ========================
   Try  Change                                                          Result
   ===  ==============================================================  ========================
   1    the mirror at L = 1 um, a quarter of the gate area              12.50 ns at ss_hot
   2    try 1 with 1.25 uA standing in the mirror's diode               7.28 ns at ss_hot over
                                                                        VCM 1.7 to 2.1 V; one
                                                                        operating point of the
                                                                        whole sweep failed
   3    try 1 with 60 uA top sources                                    7.59 ns at ss_hot, VCM
                                                                        1.7 to 2.1 V
   4    L = 2 um mirror with 1.25 uA standing                           whole sweep: one
                                                                        operating point failed
                                                                        at ss_hot, 12.56 ns at
                                                                        ff_cold
   ===  ==============================================================  ========================

   cm_slew_edges also rose from 4 to 6 at tt, because a DC copy does not follow the tails'
   charging currents during a ramp. The change was left out, so
   fold_current_spread stays open. What is left to try is a reference branch that carries a
   larger share of In, so that the mirror follows within a nanosecond, at the supply current
   that costs.

Overload, bias-valid flag and supply in every input state
---------------------------------------------------------

Recovery bench that started from a state that had not settled
   The recovery bench held each overload for 200 ns. With INP at 0 V and INN at 2.3 V, rn (the
   n tail mirror gate) kept falling for microseconds on leakage, 0.521 V after 200 ns and
   0.495 V after 2 us at ss_hot, so the figure depended on the hold. Both recovery benches now
   start every case from its operating point, which is the state after an infinitely long hold,
   and sweep VCM from 0.1 V to VDD - 0.1 V in 0.2 V steps. The operating point matched a 2 us
   hold: rn at 0.4948 V against 0.495 V, and 10.67 ns against 10.69 ns at ss_hot with
   INN = 2.3 V (scratch runs, extracted core). The level-ups and the flag are bistable, so the
   deck steers the operating point with ``.nodeset`` to EN high, and the measure fails a case
   whose OUT is already on the decided side before the step.

   The same sweep on the circuit before this change read 10.67 ns at ss_hot with INP held at
   0 V and VCM = 2.3 V, and 10.47 to 10.67 ns from 2.1 to 2.7 V. Held at VDD, and with INN held
   at 0 V, no case passed 7.5 ns. At tt the worst was 8.38 ns (VCM = 2.7 V) and at ss_cold
   8.62 ns (VCM = 2.1 V). A separate deck with other source impedances had read 10.06 ns at tt
   with VCM = 3.2 V and 10.52 ns at ss_cold with VCM = 2.3 V; with the benches' 1 kOhm drive
   the same cases read 7.66 and 8.58 ns, so those two were not chased.

Slow restart of the n tail after an overload near 2.3 V (ss_hot)
   Probing the worst case showed three delays in a row. tailp needs about 3.3 ns to reach
   2.0 V on the follower and stacks of hr_tailslew and 2.7 ns more to climb to 2.5 V on the
   60 uA tail, since an nMOS follower cannot lift it past VDD less a threshold. The monitor
   conducts only from there, because tailp's climb has lifted vmon from 1.67 to 1.93 V
   through the monitor's gates. rn, kicked from 0.54 to 0.81 V, sags back before the loop
   answers at about 10 ns. The tries, each the sweep of the overload with INP at 0 V at
   ss_hot on the extracted core (scratch runs, VCM = 2.3 V unless noted):

   ===  ============================================================  ===================
   Try  Change                                                        Worst overload
   ===  ============================================================  ===================
   1    a constant current into rn from pbias so In has a floor, as   9.88 ns (0.2 uA),
        an ideal 40, 80 and 150 nA and drawn at 0.5/14 and 0.5/7 um   9.99 ns (0.1 uA);
                                                                      gm spread 1.17 to
                                                                      1.21 at every corner
   2    kick capacitor 74 fF instead of 37 fF, no floor               10.20 ns
   3    kick 110 and 147 fF with an 80 nA floor                       10.19 and 10.90 ns,
                                                                      against 9.92 ns at
                                                                      74 fF
   4    try 2 with the follower xmf 8 um instead of 4 um              10.14 ns
   5    vmon held by an ideal 20 pF, to size the monitor catch        0.25 ns less
   6    try 4 with the monitor catch xmcat in three 4 um fingers      9.89 ns, 9.91 ns at
        instead of one                                                VCM = 2.1 V
   7    the tail lift's replica at 2.5 uA (0.5/2 um replicas) and     10.74 and 10.30 ns
        5 uA (0.5/1 um replicas) instead of 10 uA, with the floor
   ===  ============================================================  ===================

   Try 1 is what rn needed, but any current that holds rn near conduction also runs the n
   pair in the range where the p pair works alone, and the gm spread rose past 1.15 even at
   25 nA (1.152 at ss_hot, gm bench, extracted core). A catch that acts only below
   conduction would have the same cost wherever it helps. The design is try 6: the 74 fF
   kick, an 8 um follower and a three-finger monitor catch, with the gm spread unchanged
   (1.142 at ss_hot). rn still restarts from wherever leakage has left it, and the margin is
   about 0.1 ns. The replica stays at 10 uA (try 7).

Bias-valid flag that chattered on slow supply ramps (ss_cold)
   With EN high and +20 mV held, VDD falling through 2.70 V over 40 us gave 31 OUT edges, and
   slow rises gave 3. When the flag fell, xmvoff pulled vo low, the edge coupled through the
   bottom cascodes into ncas, ncas dipped from 1.60 to 1.44 V and the flag set again. The flag
   now reads a copy of the ncas generator at a quarter of its size, which no cascode loads, for
   both its headroom senses, and ncas itself only for its level. Once set it holds itself
   through a second path whose headroom sense m2 has 32 times the W/L at half the current, so
   the flag clears 0.5 V of VDD or more below where it set, or with EN low. The tries
   (powerup bench cases, scratch runs unless noted):

   ===  =============================================================  ====================
   Try  Flag                                                           Result
   ===  =============================================================  ====================
   1    set and held on the copy, a second sink on the headroom        the copy was not
        sense switched off once the flag set                           cleared with EN low
                                                                       and set the flag
                                                                       before ncas rose
                                                                       (recovery bench,
                                                                       ss_hot); the two
                                                                       sinks differ by
                                                                       only about 25 mV,
                                                                       since the sense runs
                                                                       near weak inversion
   2    copy cleared with EN low and given a sink at half its source,  ss_cold, slow rise:
        latch on the copy                                              set at VDD = 1.7 V
                                                                       and cleared again, 3
                                                                       edges
   3    copy without that sink, latch with its own headroom sense      ss_cold: one edge
                                                                       each way, set at
                                                                       2.80 V and cleared
                                                                       at 2.37 V; tt and
                                                                       ss_hot (powerup
                                                                       bench): 2 and 6
                                                                       edges with -20 mV
                                                                       in 1 us ramps, 4 and
                                                                       12 on slow ramps
   4    set on ncas as before, held on the copy                        tt: 1 us ramps
                                                                       clean, slow fall one
                                                                       edge at 1.97 V, slow
                                                                       rise a 36 ns pulse
                                                                       at VDD = 1.65 V
   5    try 4 with m2 in both paths                                    tt: every case one
                                                                       edge or none;
                                                                       ss_hot (powerup
                                                                       bench): a 150 ns
                                                                       pulse at 1.65 V on
                                                                       each slow rise
   6    try 5 with the set path's headroom sense on the copy too       tt and ss_hot: one
                                                                       edge each way, set
                                                                       at 2.49 and 2.44 V,
                                                                       cleared at 1.97 and
                                                                       1.82 V
   ===  =============================================================  ====================

   The sink of try 2 kept the copy low while VDD was still low, so the headroom sense passed
   before the copy had come up. Why try 3 pulsed in fast ramps was not probed, and setting on
   ncas as before cured it. Try 4 showed the old flag's own
   pulse on a slow rise, where ncas passes half of its value while its 5 uA sink still starves
   it. At ss_hot ncas stayed low until nbias came up, so the headroom sense on ncas passed at
   1.65 V, and m2 on the copy passed there too. Try 6 is the design: the flag sets when ncas is
   above half and VDD clears the copy by a pMOS threshold, and holds while VDD clears the copy
   by the smaller margin of m2. It draws 3.1 uA against 1.25 uA before (the copy, the sinks of
   both senses).

Supply current with an input at a rail
   The supply bench now adds twelve overload states, each input at either rail with the other
   at 0.1 V, VDD/2 and VDD - 0.1 V. At tt the worst is INP at 0 V with INN at VDD - 0.1 V,
   402.5 uA against 351.1 uA for the worst +-20 mV state (supply bench, extracted core,
   commit eb26cfd). An operating point of that state gives the same 402.5 uA, so 1.2 us
   settles it, and shows 61.7 uA through the vo clamp xmcln from VDD, against 7.2 uA with
   -20 mV. The clamp belongs to the fold, whose rework limits that current. The tail lift's
   replica stays at 10 uA, because 2.5 and 5 uA cost 0.75 and 0.3 ns of overload recovery at
   ss_hot (table above). The flag now draws 3.1 uA against 1.25 uA, and the wider monitor
   catch idles at more current, so the +-20 mV states rose from 348.8 to 351.1 uA.

Timestep stop in the powerup bench at ff_cold
   With the latched flag, the VDD-first 100 us case with -20 mV stopped at 28.4 us with
   "timestep too small" on node ibias at ff_cold, near VDD = 1.0 V, and voided every powerup
   row there. The same case ran past 40 us with ``.options rshunt=1e11``, and without it
   stopped at the same time again (scratch runs). With the shunt in the bench, the slow rise
   over 40 us stopped the same way at 9.9 us instead, with VDD near 2.4 V, where the flag sets
   (powerup bench, ff_cold). The shunt was taken out again, and the stop is not solved.

   Two more tries on the powerup bench alone, each a whole run: gmin raised to 1e-10 moved
   the stop at ff_cold to 0.53 us, and 10 pF on IBIAS instead of 1 pF ran every case at
   ff_cold with every powerup row met but stopped the same way at tt at 11 us. Neither was
   kept.
