Tool notes
==========

Facts about the tools that we met while building homrail, beyond what the tools' own
manuals say.

ngspice
-------

- A deck that ``signoff sim`` has written can be rerun by hand from its run folder with
  ``SPICE_USERINIT_DIR`` set to the run's ``spice`` folder, which holds the
  ``.spiceinit`` that loads the kit's OSDI models. Without it every PSP device fails with
  an unknown model type.
- A ``.param`` is not visible in a control block. ``.csparam`` copies one into a vector
  there, which the testmode bench uses for the window length.
- With the counter in kit cells (about 1,450 PSP devices), each accepted time point costs
  some 45 ms, and the loop run of the testmode bench needs 18 to 26 minutes a corner. The
  KLU solver (``.options klu``) is about 15 % faster than Sparse on it. That version of the
  bench is kept as ``make testmode-cells`` and runs at tt only.
- The same run stopped with "timestep too small" at a rising CLK edge or at OUT under
  every integration setting we tried, and ran to the end once its steps were held under
  50 ps (``tran 1n 1275n 0 50p``). See the note on the test-mode transient in the design
  failures.
- A loose reltol (5e-3) lets the run finish, but it takes 1 ns steps across the CLK edges
  and the counter's DONE never rises, so it is no way out.

Co-simulation with Icarus
-------------------------

The testmode bench runs the counter's RTL in Icarus through the XSPICE model d_cosim
(``simulation="ivlng"``). What we met:

- Only scalar ports work. With vector ports the outputs stayed at zero and nothing was
  reported, so ``rtl/hr_counter_cosim.sv`` wraps the counter with one port a bit.
- The wrapper sets a 1 ps timescale, which Icarus then uses for the RTL too.
- adc_bridge and dac_bridge default to 1 ns delays. The bench sets 1 ps on the way in.
- adc_bridge gives an unknown output between ``in_low`` and ``in_high``. Icarus counts
  0 to X and X to 1 as two rising edges, so both are set to VDDL/2.
- ``$ROOT`` in a deck's ``sim_args`` works under signoff, which links the object into the
  run folder. ``make rtl`` builds the object (``build/rtl/hr_counter_cosim.vvp``) from the
  RTL.
- After ``alterparam`` and ``reset``, a second d_cosim instance finds no ports in Icarus
  and ngspice warns of mismatched port counts. The bench's direct run leaves the counter
  out with ``.if`` on a parameter, which ``reset`` evaluates again.
- With any XSPICE device in the circuit, ngspice sets ``trtol`` to 1 ("Reducing trtol to
  1 for xspice 'A' devices"), so the analog part takes more steps than it would alone.
  ``set xtrtol=7`` in the control block before the ``tran`` keeps the default, and ngspice
  then prints "Override trtol to 7 for xspice 'A' devices". The testmode bench does so.
- With that, CLK at 50 MHz and no cap on the step, the testmode bench's loop run at tt took
  16,801 accepted and 7,508 rejected time points, 138 s of analysis, of which 118 s went to
  loading the matrix (the PSP devices). The oscillation inside the counter's window sets
  that floor, about 60 time points a half-period.
- Two tries saved no more. Holding the counter's outputs at zero until DONE, to spare the
  analog side the bridge events of each count, gave 16,493 accepted points against 16,801.
  ``option reltol=1e-3`` for the loop run alone cut the accepted points to 6,837 but stopped
  with "timestep too small" at 989 ns at tt.
- With the object missing, ngspice hung in the transient in three of six runs and ended
  with failed measures in the others. Under signoff either way is a failed run, the first
  after the bench's time-out.

signoff
-------

- ``--only`` takes check groups (``spec``, ``faults`` and the like), never a row.
- ``signoff run --only faults`` starts, beside each fault, a clean run of the specification
  with an empty item list (``--only =spec --items=``), which ran the delay bench that no
  fault's row uses. We stopped it, since that amounts to a whole run. The model fault was
  judged instead by ``--only =spec --items=model_delay_ratio`` in a patched copy, and the
  clean row by ``--items=model_agreement``. A comma list in ``--items`` judged nothing.
- signoff maps a schematic probe path onto an extracted netlist only below an instance
  placed in the deck itself. A probe two levels down into an extracted cell
  (``xcomp.xcore.xgmeq.vmon``) must name the flat extracted net instead
  (``xcomp.xcore.xgmeq_vmon``), and the same line then fails under ``--schematic``.
- ``signoff sim`` without ``--out`` writes to ``build/signoff/NAME.sim.BENCH`` every time,
  so two runs of one bench at once need their own ``--out``.
- A bench's time-out (``minutes``) counts wall time, and a whole run starts eight benches at
  once, so a bench takes longer there than alone. Every bench sets its own ``minutes`` at
  about five times its time measured beside other runs (see Bench times below).
- signoff records no run time. Each step writes its command line to ``NAME.log.cmd`` as it
  starts, and ``NAME.log`` is last written as it ends. ``bench/bench_times.py`` takes each
  run's time from those two timestamps.
- signoff resolves a deck's ``.include`` from the deck's own folder, so a copy of a deck
  under ``build/`` needs its include path changed.
- A fault whose bench crashes is no catch. The first slip tried for the model, a narrow
  cascode-bias diode in hr_bias, left the n pair with no gain near VDD, so the transistors
  never switched there and the model bench stopped without a figure.

Bench times
-----------

``make bench-times`` on the whole CI run of commit 9f4cdae (``.ci/run`` on a clean clone, eight
benches at once, extracted core and every other block as its schematic). A second CI run of
another commit shared the eight cores for the first 35 of its 47 minutes, so these times are
longer than the machine gives alone. The time-out column is the one of that run, and the
rows marked under 3 had their time-outs raised after it to at least three times the slowest
corner shown here. The steps of ``signoff/homrail.toml`` came to 326 core-minutes by this
count, which takes every step as one core, against 190.7 core-minutes of user and system time
for the whole of ``.ci/run``.

============  ============  ==========  ===========  ===========  ==========  =============  ==============  =====================
Bench         tt (s)        ss_hot (s)  ss_cold (s)  ff_cold (s)  ff_hot (s)  Slowest (min)  Time-out (min)  Time-out over slowest
============  ============  ==========  ===========  ===========  ==========  =============  ==============  =====================
cmslew        87            86          95           92           89          1.6            6               3.8
counter       390                                                             6.5            16              2.5 (under 3)
delay         424           423         501          483          403         8.4            14              1.7 (under 3)
enable        159           159         191          174          164         3.2            5               1.6 (under 3)
flow          239                                                             4.0            8               2.0 (under 3)
function      150           145         195          166          154         3.2            5               1.5 (under 3)
gm            9             5           9            8            7           0.1            5               33.7
loop          10            8           11           9            7           0.2            5               27.4
model         899           867                                               15.0           24              1.6 (under 3)
offset        53 (41 runs)  44          60           57           40          1.0            5               5.0
powerup       339           312         366          317          286         6.1            24              3.9
recovery      841           751         815          853          788         14.2           20              1.4 (under 3)
recovery_top  626           472         345          352          294         10.4           20              1.9 (under 3)
reset         0                                                               0.0            5               300.0
rules         1                                                               0.0            5               300.0
supply        73                                                              1.2            5               4.1
testmode      367           279         388          477          322         7.9            16              2.0 (under 3)
============  ============  ==========  ===========  ===========  ==========  =============  ==============  =====================

KLayout
-------

- The layout rule script (``layout/rules.py``) measures LU.b and the wide-metal spacing
  rules with the ``klayout`` Python module, which ``python3`` finds on this machine. Run it
  with ``make rules`` on the core's GDS, or through the ``rules`` bench of signoff.
- A two-layer separation check with shielding on reports nothing between two wide lines,
  because the wide part's edges coincide with the metal's own and shield the gap. The kit's
  deck checks the wide-metal rules that way. Our script turns shielding off.
- The kit's deck flags an N+ area under LU.b only when no part of it comes within 20 um of a
  substrate tie. Our script flags an area if any part of it lies farther than 20 um.

Magic
-----

- A Tcl proc named after a Magic command replaces that command. A proc called ``units``
  hid Magic's own, which the kit's generators call, and every device silently vanished from
  the GDS (LVS then found no device at all).
- In batch, ``magic::gencell_makecell`` needs a loaded cell and a box first
  (``load scratch; box 0 0 0 0``), or it stops with "Box tool must be present".
- ``select area LAYER`` followed by ``select bbox`` inside a generated device gives the
  boxes of its diffusion, gate contact and Metal2, which the scripts place against.
- A port label drawn over a contact is moved onto the contact type (via1, hvpsc), so the
  labels sit on metal stubs off the contacts.
- Via1 to via3 stacks are clean with 0.4 um pads. 0.3 um pads break the minimum area of
  Metal2 and Metal3 (M2.d, M3.d).
- The NWell around an hv n-tap strip must reach 0.62 um past the tap's diffusion,
  including its 0.07 um overhang (NW.e1).

ngspice control language
------------------------

- ``compose v values -13.5 -13.5 -8.4`` reads the list as one subtraction and gives -35.5,
  so the benches pick a worst value pairwise with ``lt`` and ``gt``.
- ``<`` inside a ``let`` is taken as a redirection. Use ``lt``, ``le``, ``gt`` and ``ge``.
- ``signoff sim`` without ``-j`` runs every mismatch sample of a bench at once. Pass ``-j``,
  and ``--samples 0`` for nominal work.
- A node inside a subcircuit can be named on an element line at the top level
  (``e1 out 0 xcomp.gp 0 1``), which the delay bench uses for its probe copies.
- A vector made by ``let`` or ``meas`` belongs to the plot that is current, and the next
  analysis makes a new plot current, so ``$&name`` then finds nothing. The model bench echoes
  each value, or copies it into a variable (``set vos = "$&vos_v"``), before the next analysis.
- ``c`` is a built-in constant (the speed of light), so ``let c = ...`` followed by
  ``$&c`` prints 2.99792e8.
- A source with both a DC value and a PWL (``dc {vdd} pwl(0 0 100n {vdd})``) starts a
  transient from its DC value, with the note "dc value used for op instead of transient
  time=0 value". The model bench's fold run sets the DC values back to the ramps' time-zero
  values before its transient.
- ``save`` limits the vectors of operating points too: ``v(vdd)`` after ``op`` is not
  there unless saved.
- In a file name, ``recovery_lo_rise_$k.dat`` is read as the variable ``k.dat``, so every case
  of a loop wrote the one file ``recovery_lo_rise_``. Braces end the name
  (``recovery_lo_rise_{$k}.dat``).
- A B source ``v = {jump} * v(jp) + {1 - jump} * v(cp)`` with jump = 1 gave v(jp) plus
  1 V. The cause was not found. The recovery bench scales its jump waveform with an E source
  whose gain is the parameter and puts the case's source in series.
- An operating point of the whole macro with EN high may find either state of the level-ups
  and of the bias-valid flag. The recovery benches set ``.nodeset`` on ``xcomp.en_hv`` and
  ``xcomp.ok_hv``, and the measure fails a case whose OUT is already on the decided side.
  At ff_cold two of those operating points failed gmin stepping, source stepping and the
  transient fallback, and more gmin and source steps only moved the failure to another case.
  ``.options rshunt=1e12`` made those converge, but another case of the high-rail deck then
  failed the same way at ff_cold, and ``rshunt=1e11`` converged it without any stepping.

OpenROAD flow
-------------

- The stock flow's own timing reports give one worst setup slack over both corners together
  (``report_worst_slack``), and ``report_worst_slack -corner`` stops with STA-0562 in this
  build. ``flow/slack.tcl`` therefore runs ``report_checks -scenes CORNER`` for each corner
  and check on the final database.
- ``report_checks`` prints and returns an empty string, so ``puts [report_checks ...]``
  writes nothing. Redirect it with ``>> FILE`` instead.
- ``make -f $FLOW_HOME/Makefile ... run RUN_SCRIPT=SCRIPT`` runs a script of our own in
  OpenROAD with the flow's variables set, which ``load_design`` from the flow's ``load.tcl``
  needs.
- ``set_timing_derate`` in our SDC survives into every stage's written SDC, down to
  ``6_final.sdc``.
- Global routing warns "more than one clock found. Skipping sdc update" (FLW-0010) with
  two clocks. It concerns only a reference SDC that the flow writes for its own tuning.
- With the platform's own routing tracks, detailed routing of the counter went from 111
  violations to none in four passes, 42 s in all on two cores.

cocotb
------

The counter bench runs cocotb 2.1.0 with Icarus 13 through ``cocotb_tools.runner``.

- The model's ``input real`` ports take values from cocotb directly
  (``dut.inp.value = 1.65``), so the bench needs no wrapper. A real module parameter reads as
  ``float(dut.K_LOOP.value)``.
- ``cocotb.parametrize`` names each case ``NAME/ARGUMENT=VALUE`` in the results file
  (``slow_loop/freq_mhz=1.1``), and the driver lists the cases by those names.
- The runner raises ``RuntimeError`` when the simulator exits non-zero, and the results file
  may then be missing or short. Under pytest (``PYTEST_CURRENT_TEST`` set) it reads the
  results itself and exits, so the driver is never run from pytest.
- pytest collects every ``test_*.py`` under ``tests/``, and a cocotb module named that way
  fails collection wherever cocotb is not installed. The cases are in
  ``tests/cocotb/counter_cases.py``.

Icarus Verilog
--------------

- Icarus 13 stops on an unpacked array parameter ("sorry: unpacked array parameters are not
  supported yet"), so the model's tables over VCM are seventeen scalar parameters each,
  read through a ``case``.
- ``table`` and ``expect`` are SystemVerilog keywords. Used as names they give a cascade
  of syntax errors that also reaches files compiled after the one at fault.

make and the records
--------------------

- Two make targets started at once that both need ``rtl`` (``make model`` and
  ``make crossings``) race on ``build/rtl/hr_counter.spice.tmp``, and one stops with "cannot
  stat". Build ``rtl`` first, or start the second target after the first has passed it.
- A ``meas`` result printed by ngspice itself (``vcm_at0  =  1e-01``) has more than one space
  around the equals sign, so the record scripts' figure pattern skips it. The sweep decks
  print the figures they need with ``echo``.
- ``python3 bench/crossings.py mismatch --scale 20`` divides every sample count by 20, which
  checks the record in about ten minutes. It still rewrites the mismatch section of the
  crossings notes, so take that section back from git after the check.
- ``python3 bench/characterise.py --only BENCH --corner CORNER`` runs one sweep at one corner
  into ``build/characterise/``, the same folder that the whole run fills.
- matplotlib is not on the machine and CI does not install it. ``make plots`` takes
  ``PLOT_PYTHON``, a Python that has it (a venv with ``pip install matplotlib``).
