Design review
=============

Two readings of the plan found the faults below: the first before any circuit was drawn,
the second later, against the specification. Each fault came with a concrete case. The
table keeps the case, how much it matters, what we changed, and the bench or run that
watches it.
Benches named here are the decks in ``bench/``; their figures are in the datasheet and the notes that it links.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt, TM low, VCM = 0.1 V. Divider strings left between INN and the 3.3 V outputs
       pull about 93 uA through the 1 kOhm source, so the -100 mV to +20 mV step never
       crosses and OUT stays low. The same happens mirrored near VDD, with 96 uA more
       from VDD.
     - high
     - Both ends of each string are opened by TGs unless TM and EN are both high.
     - delay and function benches at 0.1 V and VDD - 0.1 V; supply bench prints the
       INN current (``inn_max_na``).
   * - 2
     - tt, VCM = VDD - 0.1 V. Ip falls to picoamps, the loop's input device leaves
       strong inversion and In reaches 130 to 255 uA instead of 60 uA.
     - high
     - Floor current on the loop input, taken out of the constants; In clamped at
       60 uA by a current source in series with the tail mirror.
     - gm bench (``in_hi_ua``) at every corner.
   * - 3
     - ss_cold, VCM = 2.9 V, 100 mV underdrive. The n pair steers 51 uA into a top
       source of 50 uA, the cascode turns off and recovery adds 1.3 ns to the high
       common mode only.
     - high
     - Each top fold source carries In max + 20 uA = 80 uA.
     - delay bench prints the least top-cascode current during the underdrive
       (``icas_min_ua``).
   * - 4
     - tt, 40 samples. Pair coefficients are per device, so a pair's difference has
       9.9 and 6.4 mV um. The old split gave 4.6 mV and a fixed seed failed about one
       time in five.
     - medium
     - Budget redone with pair coefficients, length spread and fold gains, target
       3.5 mV. n pair at least 25 um2 a device, fold devices L of 2 um or more.
     - offset bench, 40 samples at each VCM.
   * - 5
     - tt and ff_cold, test mode. If the output path and taps settle before the fold
       node reaches its clamp, the loop turns round early and runs faster than any
       step delay (-26 %). The level-down is outside the loop (-13 % at ff_cold).
     - medium
     - The fold must reach its clamp in every half-period, and the level-down must
       stay under a tenth of the direct delay. The direct delay uses the loop's own
       step.
     - testmode bench prints the fold excursion, the level-down delay, both steps and
       the error.
   * - 6
     - Every corner, VCM below the monitor reference. With In = 0 the loop's In
       branch is cut off, Tian's loop gain never crosses unity, and a shared measure
       name reports the last VCM's margin.
     - medium
     - The floor current keeps the loop closed at every VCM. Margin taken at four
       VCMs with their own measures. No crossing fails the run.
     - loop bench; enable bench at VDD - 0.1 V as the loop's start-up.
   * - 7
     - Every corner, -20 mV applied. OUT never enters its band from outside, so a
       measure of "OUT last entering its band" finds no event and keeps the previous
       case's value.
     - medium
     - t_valid is the last time after EN that OUT was outside its correct band, or 0
       when it never was. One measure a case.
     - enable bench; tests of the measure with a waveform that never leaves its band
       and with a planted glitch.
   * - 8
     - tt, test mode, 300 counts a window. Only RST_N cleared COUNT, so a second MEAS
       read 600 and the fourth wrapped. A loop that never starts left an old count
       under DONE.
     - medium
     - MEAS clears COUNT and OVF. The window flag returns to the CLK domain and DONE
       waits for it to fall, or times out when it never came back, so a dead loop reads
       0. COUNT saturates with OVF.
     - counter reset test; counter bench (dead_loop, two_windows, saturation,
       slow_loop, stalled_loop).
   * - 9
     - ff_cold. The test-mode transient with about 1,200 PSP devices over 2.5 us of
       10 MHz CLK needs 13 to 22 minutes a corner.
     - medium
     - CLK at 40 MHz with a 32-cycle window, the direct delay as a separate short
       transient, planted faults aimed at short benches.
     - testmode bench run time at ff_cold. The target of 6 minutes is not met with
       the counter in kit cells: 32 minutes in a scratch ``signoff sim`` at ff_cold, and
       41 minutes at tt in ``make testmode-cells`` at commit 3cf43d5 (row 32). It
       stays outside CI and is listed in pending.
   * - 10
     - ss_hot, VCM = VDD - 0.1 V. The 1 kOhm source and input TG into about 120 fF of
       gates add about 0.6 ns that the delay budget left out.
     - low
     - Input network line added to the budget, target 8 ns at ss_hot.
     - delay bench prints the gate-node zero crossing beside OUT.
   * - 11
     - tt, VCM near the monitor reference. The summed gm dips about 27 % there. The
       three row VCMs all miss the dip, so the ratio row passes while the delay near
       the reference is about 25 % longer.
     - high
     - The delay bench also measures at the monitor reference and prints the ratio
       over four VCMs (row ``delay_ratio_all``). The gm bench sweeps rail to rail
       (row ``gm_spread``, 1.15 at most).
     - gm bench at every corner; delay bench.
   * - 12
     - ss_hot and ss_cold at 3.0 V. The input TG's on-resistance peaks near 2 V, not
       at mid-rail, and with 330 fF gate nodes the input network takes 0.7 to 1 ns.
     - low
     - TGs sized at their worst point near 2 V at ss_hot. Pair devices at L of 0.45
       to 1 um so a gate node stays near 200 fF.
     - delay bench's gate-node crossing at ss_hot and ss_cold.
   * - 13
     - Any corner, test mode. The level-down inverts, so unless out_hv is defined in
       phase with OUT, either OUT has the wrong polarity or the loop latches.
     - low
     - out_hv is in phase with OUT. gn's string goes to out_hv and gp's to outb_hv.
     - function bench checks OUT's polarity; testmode bench sees the loop run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Test mode with a divider fed from a third level-up of OUT. Every half-period
       would then hold the level-up's delay, which the direct delay does not contain.
       The 20 % error allows only 0.6 ns at tt and 1.0 ns at ss_hot, far below a
       static level-up's delay.
     - medium
     - That fallback is dropped. The divider stays on out_hv and outb_hv. If the
       level-down's share of the delay breaks the error, hv inverters matching its
       delay go in each feed.
     - testmode bench (error, level-down delay); hr_lvlup delay from its block run.
   * - 15
     - CLK at 5 MHz with the fastest expected loop (375 MHz). 32 cycles last 6.4 us and
       give about 2,400 counts, past a 10-bit COUNT, so only OVF is returned. The flow
       constraint on OUT (3 ns) also sits above the expected 2.67 ns period.
     - medium
     - COUNT is 12 bits wide and holds at 4095 with OVF. The flow is to constrain OUT
       at 2.5 ns.
     - counter reset test; the counter bench case at 5 MHz CLK and the flow's OUT
       constraint are listed as pending until those parts exist.

Review of the first cut
-----------------------

A designer's reading of the landed netlists and benches, with probed waveforms, and runs
outside the four corners of the first lock.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - ff, 125 C, VCM = 0.1 V, +20 mV after -100 mV. OUT rose after 103 ns against
       4.2 ns for the falling edge. ncas came from a plain diode, which rises with
       temperature while the p pair's VT falls, so the bottom fold nodes sat at 0.58 to
       0.62 V. The p pair ran in triode (VSD 0.08 to 0.13 V against a VDSsat of
       0.19 V), and a systematic offset of 25 mV swallowed the overdrive. ss_hot had one
       pair device in triode already.
     - high
     - ncas is now derived from a replica of the p pair, gate at VSS and source fed
       like the tail, through a diode matched to the bottom cascodes and a fixed rppd
       drop. The bottom fold nodes then follow the pair's source over process and
       temperature. ff_hot is a corner of the lock.
     - delay bench at every corner, which prints the p pair's margin at VCM = 0.1 V
       and the fold sinks' margins; offset bench's nominal offset as a row of our own
       at every corner; function and enable rows at ff_hot.
   * - 17
     - Any corner, gm bench. The fold nodes were held at an ideal 0.4 V, while the
       fold put them at 0.58 to 0.62 V at ff 125 C. With 0.6 V the spread there is
       1.97 against the bench's 1.19, so the gm row could not see case 16.
     - medium
     - The gm and loop benches load the pairs with hr_fcgain's own fold nodes and
       read the pair currents through zero-volt sources.
     - gm bench at every corner, in both configurations (the drawn core's row).
   * - 18
     - The crossings that the specification's ranges allow (slow and cold, fast and
       hot at low supply, passives against transistors, the skewed processes) had
       not been run, and the first lock had no fast and hot corner.
     - medium
     - ff_hot (ff, 3.6 V, 125 C, bcs) is in the lock. Each block's shortest bench runs
       once at ten crossings outside CI.
     - ``make crossings`` and its table in the crossings notes.


Review for silicon
------------------

A reading of the netlists and the layout of b0ab4ad, with runs outside the rows, for what a
buck converter does in ordinary use: an input held at a rail for most of a period, supplies
in any order, EN toggled in light load, a switch node slewing volts a nanosecond. Each case
was measured on b0ab4ad, schematic with the extracted core, one run each. Every fix has a row
of our own in ``signoff/homrail.toml`` at every corner unless the row says otherwise, or a
run named here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - tt and ss_hot. INN at VDD - 0.1 V and INP at 0 V for 200 ns, then +20 mV near the
       top rail: OUT after 18.75 and 18.61 ns. VCM jumping from 0.1 V to VDD - 0.1 V, then
       +20 mV 30 ns later: 11.19 and 15.2 ns. tailp's jump lifts vmon through the
       monitor's gates, In waits at its floor, and after an overload tailp must climb
       from 0.65 V on the tail current alone.
     - high
     - A catch pulls vmon back once it passes a copy of its own level. A second catch
       holds dn just above conduction, so In restarts at once. A 37 fF MIM capacitor from
       tailp to rn starts the n tail with tailp's edge. hr_tailslew lifts tailp when both
       inputs leave it far below, by a follower of the lower input and by two nMOS stacks
       gated by both inputs. Eight tries are in the design failures.
     - recovery bench: rows overload_recovery (8 overloads, both edges, three VCMs) and
       cm_jump_recovery (four jumps), 10 ns at every corner. The stretch row
       overload_recovery_stretch (1.5 times the same edge after plain underdrive) misses.
   * - 20
     - tt and ss_cold, EN high, VDDL up before VDD ramping over 10 us: OUT high for
       0.50 to 1.64 us, and with both supplies together it pulses. The level-down's latch
       keeps the state it woke in and the NAND on EN passes it.
     - high
     - hr_valid, a flag in the VDD domain, rises once ncas regulates. hr_outbuf reads it
       through an hv inverter that gives low while VDD is absent and ANDs it with EN.
       Each level-up wakes with its output low.
     - powerup bench: three orders, 1 us and 100 us ramps, rows powerup_edges (-20 mV,
       no edge) and powerup_time (+20 mV, OUT high within the enable time of the last
       supply).
   * - 21
     - Every corner, each EN edge: the enable bench counted 12 extra OUT edges over its
       six cases. ncas stays near 0 V for about 130 ns after EN and vo rises meanwhile.
     - medium
     - The fold's vo switch and the output path wait for the bias-valid flag of row 20
       instead of EN.
     - enable bench: row enable_edges beside the locked enable_time.
   * - 22
     - tt, 1 V/ns common-mode ramps rail to rail with +-20 mV held: false OUT pulses of
       1.5 to 1.9 ns. INN carried about 45 fF more than INP (the divider's TGs).
     - medium
     - Dummy TGs on INP, half the width of the string's, match the loads to within
       1 %. The false edges stay: the hand-over from Ip to In is a common-mode step of
       about 60 uA in each fold branch, which vo takes at once and the sinks' gate only
       after its pole. Five tries are in the design failures, and the row stands in
       pending.
     - cmslew bench: row cm_slew_edges (missed, pending) and input_balance_stretch,
       with INP's and INN's input capacitance printed.
   * - 23
     - fs_cold and sf_cold with IBIAS at 12 uA: gm spread 1.164 and 1.155 against 1.15.
       The mismatch record predated the offset source change (delay ratio 1.399 in one
       sample of 40).
     - medium
     - IBIAS at 8 and 12 uA recorded at every crossing, and the misses at 12 uA listed
       in pending. The mismatch record rerun at the merged commit.
     - ``bench/crossings.py ibias`` and ``make mismatch``, both in the crossings notes.
   * - 24
     - Drawn core: track order ndp ndm tailn gp gn pdp pdm vdd gave ndp 8.44 fF against
       ndm 11.61 fF and gn to pdp 4.05 fF against gp to pdm 0.15 fF. A 1 V/ns
       common-mode step made -3.31/+1.80 uA of differential current.
     - medium
     - Tracks mirror-symmetric about tailn, the longer drop of each twin matched by
       running the other on. Worst twin mismatch 1.9 % (extracted).
     - pair_caps.py on the extraction: row pair_cap_mismatch on hr_inpairs and on the
       assembly, 5 % at most.
   * - 25
     - Drawn core: the tail mirror set its ratio by finger width with centroids 5.5 um
       apart, xmpd and xmpm side by side without dummies near a well edge, xmcli and
       xmclo 25 um apart.
     - medium
     - Every pair that sets In, Ip or the offset drawn from equal fingers about a common
       centre with end dummies, listed in the layout notes.
     - LVS of hr_gmeq and hr_core (every dummy is in the schematic), gm_spread on the
       extracted assembly and the mismatch record.
   * - 26
     - hr_gmeq was 4,814 um2 with 21 full-width Metal3 tracks, and its loop nodes
       carried 45 to 57 fF.
     - low
     - Tracks packed by span, n groups under the p groups they feed, the tail mirror in
       two rows. Loop nodes now 17 to 44 fF, the phase margin above 53 degrees. The
       area, 4,861 um2 with the catches and the kick capacitor, misses 3,000 um2.
     - rows loop_node_cap and gmeq_area (pending) on hr_gmeq, and equalizer_stability.
   * - 27
     - The cells did not fit: tails on different layers and heights, pins on the left
       edge only, supply stubs, NWell at the boundary, the tail wire not drawn.
     - medium
     - A pin plan for both cells (rails on both edges, tails facing at one height and
       layer, wells 0.9 um inside), the abutted assembly ``layout/hr_core.tcl`` with the
       tail wires, and the kick capacitor drawn.
     - ``signoff/core.toml`` on the assembly (DRC, LVS, gm_spread and pair_cap_mismatch).
       Every whole-circuit bench simulates the assembly's extraction.
   * - 28
     - Model, 1 mV/ns ramp: from 28 ns to 9.7 us depending on the simulator's step,
       against 6.73 ns on the transistors.
     - high
     - The model is event-true: vo integrates the fold current between its clamps, so a
       reversal cancels and a ramp trips where the charge carries it.
     - model bench: row model_error_ramp at tt and ss_hot.
   * - 29
     - Model error against overdrive: +118 % at 2 mV, +42 % at 5 mV, +17 % at 100 mV.
     - medium
     - Parameters from block runs (gm, t_fold, C, Iload, Vos, tau_in, output path), one
       set a corner.
     - model bench: rows model_error_5mv, model_error_20mv, model_error_100mv and
       model_error_ramp, 15 % at tt and ss_hot, beside the locked model_agreement.
   * - 30
     - Model at the edges of use: OUT followed the inputs with the supplies at 0, X on
       TM was ignored, and only tt parameters existed.
     - medium
     - OUT low until both supplies are up and the enable time has passed. X comes from
       EN, TM, the supplies and the inputs. A parameter set for each corner of the lock.
     - the model's own tests in ``tests/`` and the cocotb counter bench.
   * - 31
     - Test mode in the model counted 109 against the transistors' 129: the model
       closed its loop at OUT, and the cocotb case compared the model with itself.
     - medium
     - The model closes the loop at out_hv as hr_tmloop does. The cocotb test_mode case
       compares its COUNT with the transistors' testmode COUNT.
     - cocotb test_mode case in the counter bench row.
   * - 32
     - Row 9 said that the kit-cell testmode time was in pending. It was not, and
       ``make testmode-cells`` predated the last change to the counter.
     - low
     - Row 9 corrected, and ``make testmode-cells`` rerun at tt on the merged circuit.
     - ``make testmode-cells`` at commit 3cf43d5, tt: COUNT 129, the same as the
       testmode bench with the counter co-simulated, in 41 minutes beside other runs.
   * - 33
     - Style: spice files opened with a paragraph of history, device comments named the
       device instead of its size's reason, and the README repeated the datasheet's
       tables.
     - low
     - Block files open with the block's job, size comments give the reason, and the
       README links the datasheet and the notes.
     - reading of every file in ``spice/`` and of the README.

Review of the ready-for-silicon work
------------------------------------

A reading of the netlists added for overload, power-up, enable and fast common mode, with a
clean-clone CI run on an eight-core machine and runs of the benches and of copies of them
(extracted core, other blocks schematic), found the first seven faults below. A second
reading worked the fold plan through ideal and real trials on copies and found the other
five. A reading of the datasheet against the offset bench found the last. Figures in the
last column come from the run named there.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - Clean-clone CI of 231e6ae on eight cores: 41 min 39 s, 258 core-minutes and
       SIGNOFF FAIL, because the testmode bench did not finish in its 8 minutes at any
       corner with eight benches running at once.
     - high
     - The testmode bench keeps trtol at 7 with the co-simulated counter (``xtrtol``),
       drops its 50 ps step limit, runs CLK at 50 MHz and ramps the supplies in 20 ns. It
       is about 2.2 times cheaper, with every error within one count of the old bench.
       Every bench's time-out is about five times its time measured beside other runs.
     - the CI run of commit 9f4cdae: every testmode corner finished in 4.6 to 8.0
       minutes with eight benches at once, errors -5.7 to -12.7 %; the bench time table
       in the tool notes.
   * - 35
     - Every corner: each top cascode of the fold carries 80 uA - In/2 and each sink
       80 uA - In/2 + Ip/2, so the branches move by tens of microamps as the pairs hand
       over. VDD - 0.1 V is the slowest VCM everywhere, and the bottom cascode keeps 13 mV
       at fs_cold.
     - high
     - Not mended. A branch that brought In/2 and the monitor's share out of hr_gmeq held
       the branch currents within 1.07 and the delay ratio within 1.09 at every corner, but
       broke the overload recovery (12.67 ns at ss_hot), and four tries on its top mirror
       did not mend that at every corner. A clamp drawing from the fold and a wider bottom
       cascode broke the test-mode row at ss_hot. Every try is in the design failures.
     - the fold bench and its rows fold_current_spread, fold_headroom and delay_flatness
       stay on the branch with the fold that needs them.
   * - 36
     - ss_hot, INP held at 0 V with INN at 2.3 or 2.5 V, then +20 mV: 10.42 and 10.37 ns.
       The recovery bench tried only three common modes, and between them neither the
       stacks nor the follower of hr_tailslew can lift tailp.
     - high
     - A 74 fF kick capacitor, an 8 um follower in hr_tailslew and a three-finger monitor
       catch. The recovery benches sweep VCM from 0.1 V to VDD - 0.1 V in 0.2 V steps with
       the held input at 0 V (recovery) and at VDD (recovery_top).
     - rows overload_recovery and overload_recovery_top, every corner. In the CI run of commit
       9f4cdae the worst is 9.81 ns at ss_hot (held at 0 V) and 7.53 ns (held at VDD).
   * - 37
     - ss_hot, the same overload held for 2 us: 10.08 ns at VDD - 0.1 V and 10.69 ns at
       2.3 V, because rn keeps falling on leakage for microseconds.
     - high
     - Every recovery case starts from the operating point of its overload, the state
       after an infinitely long hold. It matched a 2 us hold within 0.02 ns at ss_hot.
     - the same rows.
   * - 38
     - ss_cold, EN high, +20 mV, VDD falling through 2.70 V over 40 us: 31 OUT edges, and
       3 on each slow rise. The flag's fall pulled vo low, that edge dipped ncas through
       the cascodes, and the flag set again.
     - medium
     - The flag reads a copy of the ncas generator that no cascode loads, sets when ncas
       is above half of its value with headroom, and then holds through a second path
       whose headroom sense trips 0.5 V lower. It clears with EN low or a brown-out.
     - powerup bench with 20 us and 40 us ramps, row powerup_slow_edges (open at ff_hot,
       in the pending list). In the CI run of commit 9f4cdae: one edge each way at tt,
       ss_hot and ss_cold, 2 at ff_hot, and no result at ff_cold, where the run stops.
   * - 39
     - tt, INP at 0 V, INN at VDD/2: 400.0 uA in all against the 400 uA row (431.9 uA at
       ff_hot). The vo clamp took the fold's whole imbalance from VDD (61.5 uA).
     - medium
     - Not mended in the design. The clamp drawing from the left top node brought the
       worst state to 349.8 uA at tt in a branch, but that branch failed the test-mode row
       (row 35). The tail lift's replica stays at 10 uA, because 2.5 and 5 uA cost 0.75
       and 0.3 ns of overload recovery.
     - supply bench with twelve overload states, row supply_worst_state (380 uA, tt, open
       in the pending list): 402.5 uA at tt in the CI run of commit 9f4cdae.
   * - 40
     - Offset at tt on seed 7: 4.10, 3.94 and 3.99 mV, against 3.55, 3.42 and 2.87 mV on
       the lock's seed. A 40-sample sigma moves by about 11 % between draws.
     - low
     - A 200-sample offset record at tt in ``make mismatch``, whose first 40 samples are
       the locked rows' draw.
     - the record at the circuit of 231e6ae: 3.13, 3.02 and 2.85 mV over 200 samples, and
       3.55, 3.42 and 2.87 mV over the first 40, the CI figures. Not rerun on the final
       circuit.
   * - 41
     - cmslew bench, +-20 mV: 4 false edges at tt and ff_hot. During a ramp the tails
       charge through the pairs, so the current vo takes follows the ramp, not the DC
       hand-over.
     - high
     - Not mended. Capacitors from the inputs to the fold nodes, a wider and lower
       bottom cascode and the clamp change left 4 to 8 edges, and holding the DC branch
       currents gave 6. The ten tries are in the design failures.
     - row cm_slew_edges (open, in the pending list). ``make characterise`` sweeps 0.1,
       0.3, 1 and 3 V/ns: at the circuit of 231e6ae 0.1 V/ns gave no false edge at tt and
       ss_hot and 0.3 V/ns four.
   * - 42
     - tt, VCM = VDD - 0.1 V: real In/2 copies on top of 80 uA sources take the supply from
       346.6 to 436.6 uA.
     - high
     - The current-neutral form (50 uA top sources and In/2 copies) was built in a branch
       and measured 356.0 uA at tt. It was left out with the rest of that fold (row 35),
       so the fold keeps its 160 uA.
     - supply rows.
   * - 43
     - ss_hot with ideal copies: 6.03 and 6.09 ns at 0.1 V and mid-rail, and the offset
       there does not move, because the copies carry nothing at those VCMs.
     - medium
     - No new attempt was made on the output path or on the devices that set the offset.
       Both stretch rows stay missed with their earlier attempts.
     - stretch rows delay_stretch and offset_*_stretch.
   * - 44
     - fs_cold, DC: the bottom cascode xmncl keeps 13 mV at VCM = 2.6 V and above, and
       the sinks keep 26.0 mV at VCM = 0.1 V at ff_hot (extracted).
     - medium
     - Not mended in the design. In a branch, xmncl at 50 um on its own gate 0.13 V below
       ntop kept 53.9 mV or more at every corner of the lock and missed two crossings
       (48.2 mV at fs_cold, 32.8 mV at ff_hot_wcs), and it went out with the clamp
       change of row 39. Five tries are in the design failures.
     - the delay bench's saturation margins.
   * - 45
     - Returning the monitor's current to the bottom nodes: two 18/0.5 um halves differ
       by 0.85 uA sigma, about 2.6 mV at VDD - 0.1 V by estimate.
     - medium
     - Measured in the branch of row 35 with interleaved halves: 3.23, 3.09 and 3.71 mV
       at tt (40 samples, extracted core), against 3.74, 3.58 and 3.47 mV on the fold of
       that branch without the return. Left out with the rest of that fold.
     - offset rows.
   * - 46
     - Datasheet: a hysteresis of 1.11 mV at tt (CI run of e1bc720), which is the offset
       bench's trip-point split on its 0.05 mV/ns ramp, set by the delay.
     - low
     - Row withdrawn. homrail has no hysteresis.
     - none, a document fix.
