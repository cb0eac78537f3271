homrail datasheet
=================

homrail is a continuous-time comparator macro with rail-to-rail inputs for the
current-sense and zero-cross paths of a buck converter, on IHP SG13G2 sg13_hv devices. It
runs from 3.0 to 3.6 V and -40 to 125 C, drives a 1.2 V output, and decides a 20 mV
overdrive in 10 ns or less anywhere between the rails. The delay stays nearly the same over
the input common mode, because a square-root translinear loop sets the n-pair tail from what
the p pair keeps, so sqrt(In*Kn) + sqrt(Ip*Kp) and with it the summed gm barely move with
VCM. In test mode the comparator closes into an oscillator whose half-period is one
propagation delay, and a small counter in kit standard cells measures it against the tester's
clock, so a tester needs no nanosecond timing.

Block diagram
-------------

::

    INP --+--[TG]--gp--+-----------------+
    INN --+--[TG]--gn--+                 |
          |            |  hr_inpairs     |  n pair, p pair
          |  hr_tmloop |     | tails     |
          |  (rppd     |  hr_gmeq: monitor -> Ip -> square-root loop -> In
          |  dividers) |     | drains    |
          |     ^      |  hr_fcgain (folded cascode, clamped) -- vo
          |     |      |  hr_outbuf: 3.3 V inverters --+--> out_hv, outb_hv
          |     +------+---------------- out_hv, outb_hv
          |                level-down, lv buffer ---------> OUT (1.2 V, 100 fF)
    IBIAS ---> hr_bias (mirrors, cascode gates, EN gating) --> hr_valid (bias-valid flag)
    EN, TM --> hr_lvlup x2 (1.2 V -> 3.3 V)          hr_tailslew (p tail lift after overload)
    CLK, RST_N, MEAS --> hr_counter (sg13g2_stdcell) <-- OUT --> COUNT[11:0], OVF, DONE

Ports
-----

==============  ==============  =========  =================================================
Port            Domain          Direction  Function
==============  ==============  =========  =================================================
VDD             3.0 to 3.6 V    supply     analog supply
VDDL            1.08 to 1.32 V  supply     level-down, OUT and counter
VSS             0 V             ground     shared by both domains
INP, INN        0 to VDD        input      comparator inputs; in test mode INN sets the
                                           common mode
IBIAS           about 1 V       input      10 uA reference current sunk into the pin
EN              VDDL logic      input      high enables; low turns every current off and
                                           holds OUT low
TM              VDDL logic      input      high closes the test loop
OUT             VDDL logic      output     high when INP > INN, rated for 100 fF
CLK             VDDL logic      input      tester clock, 5 to 50 MHz
RST_N           VDDL logic      input      asynchronous counter reset, active low
MEAS            VDDL logic      input      a rising edge clears COUNT and OVF and starts a
                                           window of 32 CLK cycles
COUNT[11:0]     VDDL logic      output     OUT rising edges in the window, held at 4095
OVF             VDDL logic      output     high when the window saw more than 4095 edges
DONE            VDDL logic      output     high while COUNT holds a finished window
==============  ==============  =========  =================================================

Ratings and operating conditions
--------------------------------

======================  =======  =======  =======  ==========================================
Condition               Min      Typ      Max      Note
======================  =======  =======  =======  ==========================================
VDD                     3.0 V    3.3 V    3.6 V
VDDL                    1.08 V   1.2 V    1.32 V   the kit's 1.2 V cells, plus and minus 10%
Temperature             -40 C    27 C     125 C
INP, INN                VSS               VDD      delay rows hold from 0.1 V to VDD - 0.1 V
IBIAS                            10 uA             sunk from the pin; see the open items
OUT load                                  100 fF
CLK                     5 MHz    40 MHz   50 MHz   50 MHz in the test-mode bench
======================  =======  =======  =======  ==========================================

These are the conditions under which the figures below were simulated. No stress beyond them
was simulated, so no absolute maximum ratings are added to those of the kit's sg13_hv devices
and 1.2 V standard cells, which govern.

Electrical characteristics
--------------------------

The delay is the time from the differential input at the pins crossing zero to OUT crossing
VDDL/2, for a 20 mV overdrive after a 100 mV underdrive, with 1 kOhm in series with each
input and 100 fF on OUT. The worse of the rising and falling edges is given. The five corners
are tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C), ss_cold (3.0 V, -40 C), ff_cold (3.6 V, -40 C) and
ff_hot (3.6 V, 125 C). The core (hr_inpairs and hr_gmeq abutted as hr_core) is simulated
from its extracted layout with capacitance, and every other block from its schematic with junction areas and
estimated wire loads.

.. section: electrical

CI run of commit e1bc720 (signoff run signoff/homrail.toml), but for the supply row with one
input at a rail, which comes from the CI run of commit 9f4cdae. Min and max span the five
corners, and typ is tt. Rows run at tt alone give typ only.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - View
   * - Propagation delay, VCM = 0.1 V
     - 3.659
     - 4.495
     - 6.065
     - ns
     - 10 max
     - extracted core
   * - Propagation delay, VCM = VDD/2
     - 3.662
     - 4.507
     - 6.132
     - ns
     - 10 max
     - extracted core
   * - Propagation delay, VCM = VDD - 0.1 V
     - 4.438
     - 5.304
     - 7.003
     - ns
     - 10 max
     - extracted core
   * - Delay ratio over the three VCMs
     - 1.155
     - 1.181
     - 1.213
     - 
     - 1.4 max
     - extracted core
   * - Offset sigma, VCM = 0.1 V, 40 samples
     - 
     - 3.555
     - 
     - mV
     - 5 max
     - extracted core
   * - Offset sigma, VCM = VDD/2, 40 samples
     - 
     - 3.417
     - 
     - mV
     - 5 max
     - extracted core
   * - Offset sigma, VCM = VDD - 0.1 V, 40 samples
     - 
     - 2.867
     - 
     - mV
     - 5 max
     - extracted core
   * - Systematic offset, largest of three VCMs
     - 0.2366
     - 0.2366
     - 1.693
     - mV
     - 5 max
     - extracted core
   * - Supply current, +-20 mV at the three VCMs
     - 
     - 348.8
     - 
     - uA
     - 400 max
     - extracted core
   * - Supply current, worst input state, one input at a rail included
     - 
     - 402.5
     - 
     - uA
     - 400 max, missed
     - extracted core
   * - Enable time, EN to valid OUT
     - 220.4
     - 236.8
     - 261
     - ns
     - 1000 max
     - extracted core
   * - Extra OUT edges after EN, six cases
     - 0
     - 0
     - 0
     - 
     - 0
     - extracted core
   * - OUT edges during power-up, -20 mV, six ramps
     - 0
     - 0
     - 0
     - 
     - 0
     - extracted core
   * - OUT high after the last supply, +20 mV
     - 0
     - 0
     - 121.1
     - ns
     - 1000 max
     - extracted core
   * - Delay after 200 ns of overload, worst case
     - 5.525
     - 8.28
     - 9.925
     - ns
     - 10 max
     - extracted core
   * - Delay 30 ns after a common-mode jump
     - 4.368
     - 5.351
     - 7.689
     - ns
     - 10 max
     - extracted core
   * - False OUT edges, 1 V/ns common-mode ramps
     - 4
     - 4
     - 6
     - 
     - 0, missed
     - extracted core
   * - Input capacitance, INP
     - 213.9
     - 218.5
     - 225.7
     - fF
     - 
     - extracted core
   * - Input capacitance, INN
     - 213.3
     - 217.8
     - 224.9
     - fF
     - 
     - extracted core
   * - Test-mode COUNT, 40 MHz CLK, VCM = VDD/2
     - 97
     - 129
     - 160
     - 
     - 
     - extracted core
   * - Test-mode delay error
     - -11.82
     - -8.592
     - -6.318
     - %
     - -20 to 20
     - extracted core
   * - Summed gm, least over VCM
     - 255.4
     - 331.2
     - 390.7
     - uS
     - 
     - extracted core
   * - Summed gm spread over VCM
     - 1.085
     - 1.087
     - 1.143
     - 
     - 1.15 max
     - extracted core
   * - Equalizer phase margin, worst VCM
     - 53.23
     - 53.31
     - 55.76
     - deg
     - 45 min
     - extracted core
   * - Decision errors, whole circuit
     - 0
     - 0
     - 0
     - 
     - 0
     - extracted core
   * - Model delay error, VCM = VDD/2
     - 
     - -2.492
     - 
     - %
     - -15 to 15
     - model against extracted core

.. section: electrical end

Delay against common mode
-------------------------

.. image:: delay_vcm.png

The sweep holds the delay bench's step at eleven common modes from 0.1 V to VDD - 0.1 V
(``make characterise``, bench ``vcm_sweep``). The same run carries a second comparator, a
bench fixture in ``bench/fixtures/``, which is the product with the square-root loop taken
out and the n tail held at I0 (60 uA) by six unit sinks. The p tail and its VCM monitor are
the product's in both.

.. section: vcm

make characterise at commit 11cfbc0, bench vcm_sweep, worse edge over the eleven common modes:

=======  ============  ==========  ===============  ================
Corner   Loop (ns)     Loop ratio  Fixed tail (ns)  Fixed-tail ratio
=======  ============  ==========  ===============  ================
tt       4.45 to 5.27  1.184       4.24 to 5.29     1.249
ss_hot   6.02 to 6.97  1.157       5.62 to 6.98     1.242
ss_cold  4.42 to 5.28  1.193       4.17 to 5.29     1.271
ff_cold  3.62 to 4.39  1.212       3.46 to 4.40     1.271
ff_hot   5.05 to 5.91  1.170       4.79 to 5.92     1.236
=======  ============  ==========  ===============  ================

.. section: vcm end

With the loop, the delay below about 1.9 V stays within 3% at every corner (4.45 to 4.56 ns
at tt). The fixed tail moves it there by up to 10% either way. It is 5 to 7% faster at tt,
ss_hot, ss_cold and ff_hot, where both pairs conduct at full current, and up to 10% slower at
ff_cold near 2.1 V. Above about 2 V, where the n pair works alone, both versions slow by 14 to
21%. The summed gm there is within 6% of its mid-range value at tt (bench gm), so that step is
not set by the gm. The model bench's block runs show part of its cause: the delay with which
the pairs' current reaches the fold output rises from 0.61 ns below 1.9 V to 0.95 ns above
2.4 V at tt. The loop is therefore worth a flat delay below the handover, and at every corner
it brings the ratio over the sweep down from 1.24 to 1.27 with the fixed tail to 1.16 to 1.21.

Delay against overdrive
-----------------------

.. image:: delay_overdrive.png

The delay at mid-rail after a 100 mV underdrive, for overdrives of 2 to 200 mV
(``make characterise``, bench ``overdrive``, at tt and ss_hot).

Summed gm and offset
--------------------

.. image:: gm_vcm.png

.. image:: offset_tt.png

The summed gm of both pairs with the equalizer, loaded by the folded cascode, over the whole
input range at the five corners (bench ``gm``), and the input offset of 40 fixed-seed
mismatch samples at tt (bench ``offset``), both from ``make characterise``.

homrail has no hysteresis. The up and down trip points of the offset bench's 0.05 mV/ns ramp
differ by 0.86 to 1.38 mV over the five corners because of the delay (CI run of commit
e1bc720, extracted core).

Enable and power-up
-------------------

EN is a 1.2 V input and is level-shifted to 3.3 V inside the macro. With EN low every current
is off and OUT is held low in the VDDL domain. After EN rises, the bias and the square-root
loop settle, and OUT is valid within the enable time of the table above.

OUT is also held low until the bias is valid. A flag in the VDD domain (hr_valid) sets once
the fold's bottom cascode gate regulates with headroom, and the output path ANDs it with EN
in the VDDL domain through an hv inverter, which reads the flag as low while VDD is absent.
The fold output waits for the same flag. The flag senses a copy of the cascode gate's
generator that no cascode loads, and once set it holds through a second path whose headroom
sense trips lower, so it has hysteresis. It sets near VDD = 2.44 to 2.49 V and clears near
1.82 to 1.97 V (scratch runs at tt and ss_hot), or with EN low. OUT makes no edge after EN
other than the one that settles it (row enable_edges), and none while the supplies come up
in any order with the input at -20 mV (row powerup_edges: VDDL first, VDD first and
together, over 1 us and 100 us). With +20 mV, OUT is high within the enable time after the
last supply is up (row powerup_time), and VDD ramped slowly up and down through the flag's
levels over 20 us and 40 us gives one OUT edge each way (row powerup_slow_edges). With
+20 mV and both supplies ramped together over 100 us, OUT can rise early for about 200 ns
near VDD = 2 V (row powerup_edges_high). The open rows are in the list at the end.

Overload and fast common mode
-----------------------------

A zero-cross comparator sees an input driven to a rail for most of a switching period. The
recovery benches hold one input at 0 V (recovery) or at VDD (recovery_top) with the other at
a common mode from 0.1 V to VDD - 0.1 V in 0.2 V steps, then ask for a 20 mV decision the
other way (rows overload_recovery and overload_recovery_top). Each case starts from the
operating point of its overload, which is the state after an infinitely long hold, because
the n tail mirror's gate keeps drifting on leakage for microseconds. The recovery bench also
jumps the common mode between 0.1 V and VDD - 0.1 V with 100 mV held before a 20 mV decision
30 ns later (row cm_jump_recovery). A catch on the monitor's reference, a catch on the n tail
mirror, a 74 fF kick capacitor from the p tail to the n tail mirror and a tail slew block
(hr_tailslew) keep those decisions within the 10 ns of the delay rows. The stretch rows
compare each overload decision with the same edge after a plain 100 mV underdrive and aim at
1.5 times at most.

With 1 V/ns common-mode ramps rail to rail and 20 mV held, OUT makes false pulses where the
pairs hand the tail over (row cm_slew_edges, missed and listed as open). The pairs' tails
charge and discharge through the pairs during a ramp, and that common-mode current reaches
vo before the fold's mirror follows. The input capacitances of INP and INN are matched by
dummy gates on INP, and the cmslew bench prints both. The fastest ramp that makes no false
edge comes from the same bench at four ramp rates:

.. section: cmslew

.. section: cmslew end

Test mode
---------

With TM and EN high, the input gates open and two rppd dividers return the 3.3 V output to
the comparator's gates as a step of k VDD (k = 0.015, about 50 mV) about INN, so the
comparator oscillates and each half-period is one propagation delay for that step. INN sets
the common mode. MEAS starts a window of 32 CLK cycles in which the counter counts OUT's
rising edges. When DONE rises, the tester reads COUNT and infers the delay as

    t_pd = 32 T_CLK / (2 COUNT) = 16 T_CLK / COUNT

which is 320 ns / COUNT at 50 MHz CLK. One count is the resolution, under 1% at the counts
below. The loop is closed at the 3.3 V outputs, so the inferred delay lacks the level-down
stage and reads low against the direct delay from the pins to OUT for the same step. The
specification holds that error within 20%.

.. section: testmode

CI run of commit e1bc720 (signoff run signoff/homrail.toml), testmode bench:

=======  =====  ===================  =================  =========  ====================
Corner   COUNT  Inferred delay (ns)  Direct delay (ns)  Error (%)  Level-down rise (ns)
=======  =====  ===================  =================  =========  ====================
tt       129    3.101                3.392              -8.6       0.294
ss_hot   97     4.124                4.628              -10.9      0.475
ss_cold  130    3.077                3.489              -11.8      0.436
ff_cold  160    2.500                2.698              -7.3       0.190
ff_hot   116    3.448                3.681              -6.3       0.227
=======  =====  ===================  =================  =========  ====================

.. section: testmode end

COUNT is 12 bits wide, so CLK down to 5 MHz still counts the fastest rated loop (375 MHz,
2,400 counts) without OVF. A loop slower than CLK/2 is counted in full, and DONE waits for the
window flag to return from the OUT domain. A dead loop reads 0, and DONE rises four CLK cycles
after the window closes. A loop that stops after returning the flag leaves DONE low until the
next MEAS or RST_N.

Model
-----

``model/homrail.sv`` is a real-number SystemVerilog model of the macro with the same ports,
for chip simulations in Icarus. It instantiates the counter's RTL on its own OUT. It
integrates the gate voltage, the fold current, the fold output node between its clamps and
the first inverter, so a reversal before the decision cancels and a ramp trips where the
charge on the fold output carries it. gm, the tail currents and the fold delay are tables over VCM. Every
parameter comes from block runs of the model bench (``bench/model.py``) at the same corner,
one set a corner of the lock (``model/homrail_<corner>.svh``, written by ``make model``). OUT
stays low until both supplies are up and the enable time has passed, and is X while EN, TM, a
supply or an input is not a number. The test loop is closed at the 3.3 V outputs, as in the
circuit. The model's equations, parameters and their runs are in ``doc/model.rst``.

.. section: model

CI run of commit e1bc720 (signoff run signoff/homrail.toml), model bench at tt:

The model's delay at mid-rail is -2.5% against the transistors' (model_agreement, within 15%).

======================  ===========  ===========  =================  =====
Delay, worse edge (ns)  VCM = 0.1 V  VCM = VDD/2  VCM = VDD - 0.1 V  Ratio
======================  ===========  ===========  =================  =====
model                   4.433        4.395        5.178              1.186
transistors             4.495        4.507        5.304              1.181
======================  ===========  ===========  =================  =====

.. section: model end

The model bench also holds the model's error at 5 and 100 mV of overdrive and on a 1 mV/ns
ramp, at tt and ss_hot, within 15% (rows model_error_5mv, model_error_20mv,
model_error_100mv and model_error_ramp).

Layout
------

.. image:: layout.png

The core is drawn in Magic by Tcl scripts from the kit's sg13_hv device generators: the input
pairs (hr_inpairs) and the equalizer (hr_gmeq) abutted into one assembly (hr_core) with the
tail wires drawn, clean in the kit's KLayout DRC and matched in netgen LVS. Every figure
above uses the assembly's extracted capacitance. Every other analog block, hr_valid and
hr_tailslew included, is simulated from its schematic with junction areas and estimated
wire loads, and is not drawn yet.

==========  ==========  ========================================================
Cell        Area (um2)  Matching
==========  ==========  ========================================================
hr_inpairs  656         n and p pairs each ABBA, dummy fingers at the ends, tracks
                        mirror-symmetric about tailn
hr_gmeq     4909        monitor AABABAA, square-root devices and mirrors ABBA, n tail
                        mirror in crossed unit fingers, tail sources interleaved
hr_core     5664        the two cells abutted
==========  ==========  ========================================================

The areas come from ``signoff/core.toml`` in the CI run of commit e1bc720. Every N+ area outside a well lies
within 13 um of a substrate tie, and the project's rule script finds no LU.b and no
wide-metal spacing violation. ``doc/layout.rst`` gives the plan of the cells and the
capacitance of each twin node.

.. section: flow

The counter is placed and routed by the kit's stock OpenROAD flow (CLK at 20 ns, OUT at 2.5 ns,
a 5% derate, slow and fast corners). In the CI run of commit e1bc720 (signoff run
signoff/homrail.toml) it takes 184 cells (34 flip-flops) on a core of 6592 um2 at 47.0%
utilisation, in a die of 14022 um2, with 0 routing violations.

======  ================  ===============
Corner  Setup slack (ns)  Hold slack (ns)
======  ================  ===============
slow    0.592             0.276
fast    1.613             0.116
======  ================  ===============

.. section: flow end

.. image:: counter_layout.png

The picture (``make flow-png``) is drawn from a ``make flow`` run of the same RTL outside CI.

Integration
-----------

================================  ==============================================================
File                              Use
================================  ==============================================================
``spice/homrail.spice``           the macro's netlist (``homrail``, with ``hr_comparator``), which
                                  includes the blocks in ``spice/``
``xschem/homrail.sym``            xschem symbol of ``homrail``; set the instance's ``netlist``
                                  to the path of ``spice/homrail.spice``
``model/homrail.sv``              real-number SystemVerilog model with the same ports, for chip
                                  simulations in Icarus
``rtl/hr_counter.sv``             the counter, which the model instantiates
================================  ==============================================================

Open items
----------

Each item below is listed in ``signoff/pending`` with its best figure and its recorded
attempts. A stretch row is printed and gates nothing.

- The stretch delay of 6 ns is missed at ss_hot, and the stretch offset sigma of 3 mV at
  VCM = 0.1 V and VDD/2. Both are traded against each other through the fold sinks.
- With one input at a rail the macro draws 402.5 uA at tt, over the specification's 400 uA
  (row supply_worst_state, CI run of commit 9f4cdae). The vo clamp in the folded cascode
  takes the fold's imbalance from VDD.
- False OUT edges under 1 V/ns common-mode ramps (row cm_slew_edges). The hand-over between
  the pairs moves the current in both fold branches at once, and the sinks' shared gate
  follows only after its pole.
- overload_recovery_stretch: decisions after an overload take up to 1.86 times the
  same edge after a plain underdrive, against an aim of 1.5.
- hr_gmeq is larger than its aim of 3,000 um2.
- Outside the five corners (``doc/crossings.rst``), the gm spread misses 1.15 at sf_hot
  (1.171) and the overload recovery misses 10 ns at ss_hot with bcs passives (10.29 ns).
- With IBIAS at 12 uA, 20% above its rated 10 uA, the gm spread misses 1.15 at some
  crossings, up to 1.202 at sf_hot and 1.17 at ss_hot (``bench/crossings.py ibias`` at commit
  daaba30); at 8 uA it holds. No value between 10 and 12 uA was simulated.

The other analog blocks are not drawn yet, so the macro has no top-level layout and no total
area.
