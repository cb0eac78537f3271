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
  KLU solver (``.options klu``) is about 15 % faster than Sparse on it.
- The same run stopped with "timestep too small" at a rising CLK edge or at OUT under
  every integration setting we tried, and ran to the end once its steps were held under
  50 ps (``tran 1n 1275n 0 50p``). See the note on the test-mode transient in the design
  failures.
- A loose reltol (5e-3) lets the run finish, but it takes 1 ns steps across the CLK edges
  and the counter's DONE never rises, so it is no way out.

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
