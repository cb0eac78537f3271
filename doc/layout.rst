Core layout
===========

The core is the assembly hr_core: hr_inpairs on the left and hr_gmeq abutted on its right,
each drawn in Magic by its own Tcl script in ``layout/`` from the kit's sg13_hv device
generators. ``layout/hr_core.tcl`` places the two cells, draws the tail wires across the
joint and labels the ports. Every device is a generator cell placed by the script, and every
wire is drawn by it. Each cell has the same plan:

- an nMOS row at the bottom, standing on the vss rail, whose p+ tie strip is the rail itself,
- a pMOS row at the top, one NWell a bulk net, each well tied by an n+ strip along its top,
- a channel of Metal3 tracks between the rows,
- a vdd rail above the wells.

nMOS terminals rise to their tracks on Metal2 and pMOS terminals drop to theirs on Metal4, so
the two rows never share a wiring layer. Sources at a bulk net go straight to that row's tie
strip. Gate contacts face the channel and are joined on Metal1, with the gate vias at the end
of each device (the generator's own gate vias break M2.b).

Pin plan
--------

Both rails are 0.6 um of Metal1 across the whole cell, so they join when the cells abut, and
each is labelled at both ends. Every NWell keeps 0.9 um from the cell edge, half of NW.b1, so
two abutted cells are legal whatever their wells. The vdd rails of the two cells stand at
different heights and are joined by a strap at the joint.

========================  ===========  ======  =========================
Pins                      Cell         Layer   Place
========================  ===========  ======  =========================
vss, vdd                  both         Metal1  rails, both edges
gp, gn, ndp, ndm,         hr_inpairs   Metal3  left edge, on their tracks
pdp, pdm
tailn                     both         Metal3  joint, y = 10.95 um
tailp                     both         Metal3  joint, y = 21.1 um
lb_a, lb_b, nbias,        hr_gmeq      Metal3  right edge, on their tracks
pbias, en_hv, enb_hv
========================  ===========  ======  =========================

The tail heights are set in ``layout/common.tcl``. hr_inpairs checks that its own tracks land
there, and hr_gmeq reaches them with a Metal4 jog in its left margin. Each leaf script writes
its pins to ``build/layout/CELL.pins``, and the assembly puts a pad and a label on each in its
own top cell, where LVS looks for them.

Input pairs
-----------

The channel of hr_inpairs is mirror-symmetric about tailn (vdd pdp gp ndp tailn ndm gn pdm
vdd, from the n row up), so each drain and gate has its twin's neighbours. The outer vdd
tracks shield both p drains alike, and only the upper one reaches the dummies' gates. A p
drain drops on Metal4 and an n drain rises on Metal2, so pdp and ndm would cross more tracks
than their twins. The drains of pdm and ndp run on past their own track to the same length.

``layout/pair_caps.py`` reads an extracted netlist (``$SIGNOFF_NETLIST`` in a command bench)
and prints each twin's capacitance and the worst mismatch between twins. A coupling (gn to
pdp against gp to pdm, gn to ndp against gp to ndm) is taken against the total of the drain
it lands on, because that is where a common-mode step injects the difference. The row
pair_cap_mismatch holds the worst to 5 %.

Extracted, hr_inpairs alone (``signoff extract``, before and after the new track order):

====================  ===============  ===============
Twins (fF)            b0ab4ad          now
====================  ===============  ===============
ndp, ndm              8.44, 11.61      12.83, 12.69
pdp, pdm              16.47, 16.34     18.07, 17.73
gp, gn                22.66, 22.62     23.68, 23.65
gn-pdp, gp-pdm        4.05, 0.15       0.27, 0.39
worst mismatch        27.3 %           1.9 %
====================  ===============  ===============

A 1 V/ns common-mode ramp of 2.4 V on both gates, through 1 kOhm each, moved the summed
differential pair current by -3.31 to +1.73 uA on the extracted b0ab4ad core and by -0.32 to
+0.05 uA now (tt, rising ramp, a scratch deck with hr_fcgain and hr_bias as the load). The
schematic gives -0.02 to +0.11 uA.

Matching
--------

Each device that must match is split into units in its row, with a dummy of the same finger
at each end of the group. Every pair whose ratio sets In, Ip or the offset is drawn from
equal fingers about a common centre.

=================  ===========  ==========================================================
Devices            Pattern      Units
=================  ===========  ==========================================================
xmn1, xmn2         ABBA         two units of two 6.25 um fingers, drain in the middle
xmp1, xmp2         ABBA         two units of four 5.75 um fingers, tail at the ends;
                                dummies held off with the gate at vdd
xmnt, xmnd         crossed      1 um fingers in two rows: xmnta's 13 then one of xmnd
                                above, one of xmnd then xmntb's 13 below, so the 13:1
                                ratio is set by finger count and both centroids coincide
xmpd, xmpm         ABBA         3.5 um halves between 3.5 um dummies
xmcli, xmclo       ABBA         1.75 um halves about the centre of the pbias row
pbias sources      symmetric    xmi0 in six 7 um units, whose centre is that of xmcli and
                                xmclo; xmid and xmoff in the middle
xmmon1, xmmon2     AABABAA      3 um fingers: xmmon1 five two-finger units, xmmon2 two
                                one-finger units
xm3, xm6           ABBA         0.5 um halves, L of 4 um
xm4, xm5           ABBA         halves of 1 um and 0.75 um
nbias sinks        interleaved  the ten 2 um unit sinks in one row
xmrd, xmrr         adjacent     one 2 um finger each, in the vdd well
xmcr, xmcat        adjacent     4 um fingers of L 0.5 um: xmcr four, xmcat one
xmpd, xmq1         adjacent     xmq1 in the same two 3.5 um fingers, at the end of the
                                xmpd and xmpm group inside its dummies
=================  ===========  ==========================================================

The schematics give each split device its finger count (``ng``) and list every dummy, so LVS
compares what is drawn. Sizes are kept in a table at the top of each script.

Equalizer
---------

hr_gmeq's tracks are packed by span, so that nets which do not overlap share a track, and a
track runs only as far as its net reaches. Two nets of the follower loop (lb_a, lb_b, va, y,
g6, dn, rn) never run on neighbouring tracks where they overlap. The n groups sit under the p
groups they connect to: the tail mirror under the current sources, the sinks under the
monitor, and M3, M6, the shunt and the enable switches under M4 and M5.

The n tail mirror fills the height that the follower's 5 um MOS capacitor gives the n row
with two rows of 1 um fingers. The upper row reaches the channel for every terminal, vss
included. In the lower row the sources go to the rail, the gates and the diode's drain join
on a Metal1 bar that rises to the rn track at the upper diode's own gate via, and the drains
meet on a Metal3 bus between the rows, which climbs to tailn on Metal4 in the left margin.

The kick capacitor xckick (cap_cmim, 5 um by 5 um, tailp to rn) is the kit's generator cell,
placed over the channel above the current sources. Its bottom plate (rn, Metal5) reaches the
rn track through Via4 and Via3. The top plate (tailp) is led on TopMetal1 around the bottom
plate to a Metal5 island, which drops to the tailp track. A first drawing ran the TopMetal1
across the bottom plate, which added 14 fF from tailp to rn in the extraction. Both drops lie
over the gates of long pMOS, where no pMOS terminal drops on Metal4 within 0.6 um.

Loop nodes, wiring only (extracted, fF):

=====================  ====  ====  ==  ==  ==  ==  ==
Layout                 lb_a  lb_b  va  y   g6  dn  rn
=====================  ====  ====  ==  ==  ==  ==  ==
b0ab4ad                45    55    52  57  50  50  56
now                    17    24    26  28  37  34  44
=====================  ====  ====  ==  ==  ==  ==  ==

The channel holds 15 tracks, against 21 before. The cell is 4,909 um2 with the 74 fF kick
capacitor and the three-finger monitor catch (4,861 um2 before them), against the aim of
3,000 um2. It was 4,722 um2 with the tail mirror in one row and before
the catches of the monitor and the mirror were added, and 5,436 um2 with the catches and the
one-row mirror. The pMOS row, 174 um long, now sets the width, and most devices in both rows
are far lower than the row. The row gmeq_area in ``signoff/hr_gmeq.toml`` stands in
``signoff/pending``.

Building and checking
---------------------

``make layout`` runs Magic in batch and writes ``build/layout/hr_inpairs.gds``,
``build/layout/hr_gmeq.gds`` and ``build/layout/hr_core.gds``. Three configurations of kind
analog check them with the kit's KLayout DRC, an LVS match in netgen and capacitance-only
extraction:

- ``signoff/core.toml`` signs the assembly. It runs the gm bench and the pair capacitance
  bench on the extracted hr_core, with hr_bias and hr_fcgain as schematics through its
  ``spice.include``.
- ``signoff/hr_inpairs.toml`` holds hr_inpairs alone to the pair capacitance row, and carries
  the planted fault of a swapped drain, which LVS must catch.
- ``signoff/hr_gmeq.toml`` holds hr_gmeq alone to its area row and to the row loop_node_cap,
  which keeps the wiring on each node of the follower loop under 50 fF
  (``layout/node_caps.py``).

``signoff/homrail.toml`` gives hr_core its layout, so every whole-circuit bench simulates the
assembly's extraction. Its listing of hr_core hides the leaves' own layouts there, and the
leaves keep theirs for the model's block runs, which place them directly. ``make layout-png``
writes ``doc/layout.png`` (generated by ``layout/picture.py`` from the built assembly).

signoff maps a schematic probe path onto an extracted netlist only below an instance placed
in the deck itself. The delay bench reaches vmon below the macro's instance, so it names the
extracted net (``xcomp.xcore.xgmeq_vmon``), and that line must read
``xcomp.xcore.xgmeq.vmon`` for a run with ``--schematic``.

Magic gives the area of a tie strip to a device whose source or drain is on the strip's net,
for example a dummy. Those junctions have no bias across them, so they do not change a
simulation. No device with a biased junction has more than its own diffusion.

Every N+ area outside a well lies within 13 um of the vss rail by construction, and the rules
bench (``layout/rules.py`` on ``build/layout/hr_core.gds``) finds no LU.b violation and no
wide-metal spacing violation.

Results
-------

Each figure below is one ``signoff sim signoff/homrail.toml BENCH --corner C`` run at commit
fad1eaa (the catches of the monitor and the mirror and the kick capacitor drawn, the tail
mirror in two rows), on the extracted assembly with every other block as its schematic. The b0ab4ad columns come from
the CI run of 5c792b7, whose core and benches are the same as b0ab4ad's.

=======  =========  =========  ============  ============  ==============
Corner   gm spread  b0ab4ad    In, VDD-0.1V  Ip, 0.1 V     Phase margin
=======  =========  =========  ============  ============  ==============
tt       1.087      1.105      60.0 uA       61.3 uA       53.3 deg
ss_hot   1.143      1.098      55.6 uA       60.5 uA       55.8 deg
ss_cold  1.126      1.139      57.2 uA       60.7 uA       53.3 deg
ff_cold  1.117      1.125      65.2 uA       62.3 uA       53.2 deg
ff_hot   1.085      1.079      61.7 uA       61.7 uA       53.9 deg
=======  =========  =========  ============  ============  ==============

The old CI run gave the worst phase margin only, 59.4 degrees at ss_cold. The margin is
lowest at VCM = VDD - 0.1 V and depends on what the tracks put beside va (see the design
failures). The n tail now
reaches 65 uA at ff_cold against 61.9 uA before, because 13 equal fingers give the 13:1 ratio
that the schematic always asked for, where a 2 um diode against 13 um fingers gave about
12.4:1. The gm spread of 1.143 at ss_hot has its minimum at VCM = VDD and is the same on the
schematic, so it comes with the catches and not with the wiring.

The delay bench, worse edge, in ns:

=======  ==============================  ==============================
Corner   now (lo, mid, hi)               b0ab4ad (lo, mid, hi)
=======  ==============================  ==============================
tt       4.475, 4.481, 5.280             4.453, 4.475, 5.259
ss_hot   6.044, 6.094, 6.971             6.020, 6.117, 6.949
=======  ==============================  ==============================

The model bench at tt gave a model agreement of 3.85 % and a model delay ratio of 1.097
(4.33 % and 1.093 in the b0ab4ad CI run). With the planted fault of a wide n tail diode
applied to a copy, its delay ratio read 1.802 against the limit of 1.4.

The drawn core in ``signoff run --only drc,lvs`` on each configuration:

==========  ==========  ============  =====
Cell        Area (um2)  DRC           LVS
==========  ==========  ============  =====
hr_inpairs  656         no violation  match
hr_gmeq     4909        no violation  match
hr_core     5664        no violation  match
==========  ==========  ============  =====
