Counter
=======

Layout
------

The counter (``rtl/hr_counter.sv``) is placed and routed by the kit's stock OpenROAD flow on
the ihp-sg13g2 platform (``make flow``, which runs ``flow/run.sh``). The slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners are loaded in every stage, so the flow repairs
setup and hold at both. The constraints are in ``flow/hr_counter.sdc``:

- CLK at 20 ns and OUT at 2.5 ns, in asynchronous clock groups.
- COUNT and OVF are held 0.5 ns before the next OUT edge, and DONE, MEAS and RST_N 4 ns
  from CLK.
- Cell and net delays are derated by 0.95 early and 1.05 late.

The slack at each corner is read with ``report_checks`` on the final database and its
extracted parasitics. The figures below come from the flow bench in the CI run of commit
5c792b7, whose flow took 122 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 118.4 um x 118.4 um, core 6,592 um2
   * - Cells
     - 184 (34 flip-flops, 12 clock-tree cells, 26 repair buffers), 3,101 um2, without the 994 fill cells
   * - Utilisation
     - 47.0 % of the core
   * - Detailed-routing violations
     - 0 (131 after the first pass)


.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - 0.592
     - 0.276
   * - fast
     - 1.613
     - 0.116


The worst setup path is the 12-bit increment in the OUT domain at the slow corner, and the
worst hold path is the window flag's synchroniser in the OUT domain at the fast corner. The
flow's own DRC and LVS were not run on this layout (its ``make lvs`` fails as installed), and
signoff does not time it. The picture is drawn by ``flow/picture.py`` from the run's GDS (``make flow-png``).

.. image:: counter_layout.png

Testbench
---------

The counter is checked around the model by a self-checking cocotb testbench,
``tests/cocotb/counter_cases.py``. ``bench/counter.py`` builds the model and ``rtl/hr_counter.sv`` in
Icarus, runs every case with the fixed seed 20261225 and prints ``failures``, the number of failed
cases, which the counter_bench row holds to zero. It exits non-zero when the build or the
simulation fails, or when the results file is missing, cannot be read, or lacks a case. The
model runs with its tt parameters and real supplies (VDD 3.3 V, VDDL 1.2 V, IBIAS 10 uA), and the
counter counts the model's own OUT. INP is driven as a square wave of +-0.5 V about INN at
mid-rail. The model follows a step only after its own delay, and a +-100 mV square wave stops
reaching OUT above about 300 MHz in the model (250 MHz on the transistors), so the larger swing
keeps the 375 MHz cases within what both follow.

The window lasts exactly 32 CLK periods and OUT edges fall anywhere within it, so in RTL COUNT
is the floor or the ceiling of 32 f_OUT / f_CLK, and every count is held to within one of that
figure. In silicon a metastable synchroniser could add one more count at either end, which RTL
does not model.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Check
     - COUNT
   * - loop_count
     - loops of 60, 97.3, 150, 233.6, 300 and 375 MHz, 40 MHz CLK
     - within one of 32 f_OUT / f_CLK, no OVF
     - 48, 77, 120, 187, 240, 300
   * - slow_clock
     - 375 MHz loop, 5 MHz CLK
     - 2,400 within one, no OVF
     - 2400
   * - saturation
     - 375 MHz loop, 2.5 MHz CLK (4,800 edges)
     - 4095 held, OVF high
     - 4095
   * - two_windows
     - 100 MHz, then 300 MHz
     - each window within one
     - 80, 240
   * - meas_within_window
     - second MEAS 12 CLK cycles into the window, 200 MHz
     - DONE at least 32 cycles after the second MEAS, a whole window counted
     - 160
   * - reset_within_window
     - RST_N low 12 cycles into the window, 200 MHz
     - COUNT, OVF and DONE cleared and staying so, next window within one
     - 0, then 160
   * - dead_loop
     - EN low after a 300 MHz window
     - DONE rises, COUNT 0, no OVF
     - 240, then 0
   * - stalled_loop
     - EN low 12 cycles into a 200 MHz window, then high again
     - DONE stays low for 72 cycles, next window within one
     - 160
   * - slow_loop
     - loops of 15, 7, 3 and 1.1 MHz, two windows each
     - within one, COUNT unchanged for three loop periods after DONE
     - 12 and 12, 6 and 6, 2 and 3, 0 and 0
   * - test_mode
     - TM high, INN at mid-rail
     - from 129 / 1.15 to 129 / 0.85 (112.2 to 151.8), no OVF
     - 142


Every window also checks that DONE is low after MEAS and that COUNT, OVF and DONE stay still
for 20 CLK cycles and three loop periods after DONE rises. The test-mode case compares the
model's count with the transistors' COUNT of 129 from the testmode bench at tt (``signoff sim``
at commit f0506e0, the core extracted; the CI runs of 5c792b7 and e1bc720 read the same). The
specification allows the model's delay 15 % either way, and COUNT goes as the inverse of the
loop's half-period, which gives the range above.

DONE rises once the window flag returned from the OUT domain has fallen. Only when the flag
never came back does it rise four CLK cycles after the window closes, and the OUT domain's
flag is then held clear until the next window, so a dead loop reads 0. A loop that stops
after returning the flag leaves DONE low until the next MEAS or RST_N, because a restart
would still move COUNT.

In the counter bench of the CI run of commit e1bc720 all 18 cases passed in 165 seconds,
with the counts in the table. The model's loop counted 142, 10.1 % above the transistors. The model as it was before, with its loop closed at OUT, counted 109 in
the CI run of commit 5c792b7 and falls outside the range. On the counter as it was before the hold
flip-flop, the four slow_loop cases and stalled_loop failed in a scratch run, since DONE rose
on the four-cycle timeout while the OUT domain could still count. The planted fault (a window
one CLK cycle short) failed 12 cases in the CI run of commit e1bc720 (13 in that of 5c792b7),
with the reset test still passing.


