# homrail

homrail is a continuous-time comparator with rail-to-rail inputs for the current-sense and
zero-cross paths of a buck converter, on IHP SG13G2 sg13_hv devices (VDD 3.0 to 3.6 V,
-40 to 125 C). It drives a 1.2 V output and holds its propagation delay nearly constant over
the whole input common mode. Complementary input pairs cover the range, and a MOS
translinear square-root loop derives the n-pair tail from what the p pair keeps, so
sqrt(In*Kn) + sqrt(Ip*Kp) stays constant and the summed gm barely moves with VCM. A folded
cascode sums both pairs, 3.3 V inverters restore full swing, and a level-down buffer drives
OUT. In test mode the comparator closes into an oscillator whose half-period is one
propagation delay, and a small counter measures it against a slow tester clock. The input
pairs and the equalizer (hr_inpairs and hr_gmeq) are drawn in Magic with common-centroid
pairs and abutted into one assembly, and every transistor row is simulated on its extracted
layout. A bias-valid flag holds OUT low while the supplies come up in any order, and the
comparator recovers from an input held at a rail within its delay limit.

## Documents

- `doc/datasheet.rst`: block diagram, ports, operating conditions, the electrical table of
  every row from the CI run named there, the main curves, enable and power-up, overload and
  fast common mode, test mode, the model, the layout and the open items.
- `doc/design_review.rst`: each fault found in the plan and in the circuit, its fix and the
  bench or run that watches it.
- `doc/failures.rst`: each design failure with its cause and fix.
- `doc/crossings.rst`: the crossings beyond the five corners, IBIAS off nominal and the
  mismatch record, all run outside CI.
- `doc/layout.rst`, `doc/model.rst`, `doc/counter.rst`, `doc/tools.rst`: the core's layout,
  the real-number model, the counter's layout and bench, and the tool notes.

## Status

The figures of the datasheet's electrical table come from one run of `.ci/run` on a clean
clone of commit e1bc720, on 2026-12-25, with an empty HOME and the shared folder beside it.
It took 20 minutes 2 seconds on 8 cores and 116.3 core-minutes in all (user and system
time), so about an hour on a 2-core machine; the aim of under 100 core-minutes was not met.
It ran `signoff run` on every configuration in `signoff/`:

| Configuration | Verdict | Open | View |
|---|---|---|---|
| `signoff/core.toml` (the abutted core) | SIGNOFF PASS | | drawn and extracted hr_core, hr_bias and hr_fcgain as schematics |
| `signoff/hr_inpairs.toml` | SIGNOFF PASS | | drawn and extracted hr_inpairs |
| `signoff/homrail.toml` (every row of the specification and our own) | SIGNOFF OPEN | cm_slew_edges, 4 to 6 false edges | extracted core with every other block as its schematic; the model rows compare the model with that circuit; the counter rows run the RTL or the routed counter |
| `signoff/hr_gmeq.toml` | SIGNOFF OPEN | gmeq_area, 4,861 um2 against 3,000 | drawn and extracted hr_gmeq |

Only SIGNOFF PASS is signed off. Every locked row is met at each corner it is judged at, with the core
simulated from its extracted layout and every other block from its schematic. The open rows
and the stretch rows that miss stand in `signoff/pending` with their best figures and
recorded attempts, and CI prints that list. All four planted faults were caught: a swapped
drain in the n pair's layout by LVS, the p-pair replica's well tied to VDD by the gm spread
row (5.78 at ss_hot), a wide n tail diode by the model's delay ratio (1.556 at tt) and a
counter window one CLK cycle short by the counter bench (12 failed cases).

Against the CI run of commit 5c792b7, before this round of fixes, these locked rows moved the
wrong way and are all still met (worst corner, extracted core with the rest as schematics):

| Row | 5c792b7 | e1bc720 | Cause |
|---|---|---|---|
| delay at VCM = VDD - 0.1 V, ss_hot | 6.949 ns | 7.003 ns | more load on the inputs (INP dummies, hr_tailslew's gates) |
| delay ratio, ff_cold | 1.2106 | 1.213 | not isolated |
| supply current, tt | 333.6 uA | 348.8 uA | hr_tailslew's 10 uA replica source and hr_valid |
| enable time, ss_hot | 239.2 ns | 261 ns | OUT now waits for the bias-valid flag |
| equalizer phase margin, worst | 59.4 deg | 53.2 deg | the redrawn hr_gmeq (see the layout notes) |
| gm spread, worst | 1.139 | 1.143 | the catches of the overload recovery |
| test-mode error, ss_cold | -11.4 % | -11.8 % | not isolated |
| systematic offset, ff_hot | 1.636 mV | 1.693 mV | not isolated |
| offset sigma at VCM = 0.1 V and VDD/2, tt | 3.07, 3.05 mV | 3.55, 3.42 mV | the fixed-seed draw (see the design failures) |

A later run of `.ci/run` on commit ba0cb1e, which changed only documents, comments and the
datasheet writer, ended with the same verdicts in 23 minutes 3 seconds and 132.4
core-minutes.

## Use

The main job, the delay bench at the typical corner:

    make delay

The tests, as CI runs them (builds the counter netlist, the co-simulation object and the core's
GDS, runs the measurement and logic tests, then `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`):

    make test

Other targets, none of them run in CI:

| Target | What it does |
|---|---|
| `make layout` | draws hr_inpairs and hr_gmeq in Magic and abuts them into hr_core, in `build/layout/` |
| `make layout-png` | writes `doc/layout.png` from the built GDS |
| `make rules` | the LU.b and wide-metal spacing script on the core's GDS |
| `make model` | the model bench at each corner of the lock, and one parameter set a corner from its block runs |
| `make crossings` | each block's shortest bench at ten crossing corners, written to `doc/crossings.rst`; `python3 bench/crossings.py ibias` adds the gm bench with IBIAS at 8 and 12 uA |
| `make mismatch` | 40-sample runs of gm spread and delay ratio at tt and of the offset at ss_hot and ff_hot, written to `doc/crossings.rst` |
| `make flow` | the counter through the kit's OpenROAD flow into `build/flow/`, then its route and slack figures |
| `make flow-png` | writes `doc/counter_layout.png` from the flow's GDS |
| `make testmode-cells` | the testmode bench with the counter in kit cells at tt (about 40 minutes) |
| `make characterise` | the datasheet sweeps (delay against VCM with the fixed-tail fixture, delay against overdrive, gm, offset samples) into `build/characterise/` |
| `make plots` | the datasheet's plots in `doc/` from those sweeps (`PLOT_PYTHON` must have matplotlib) |
| `make datasheet` | the datasheet's tables from a whole signoff run (`SIGNOFF_RUN`, named by `RUN_NAME`) and the sweeps (`DATASHEET_FLAGS=--keep-sweeps` keeps the sweep table of an earlier run) |

## Tools

The project needs the sign-off command `signoff`, which runs every bench at the corners of
`signoff/homrail.limits.toml` and judges each figure. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. It also needs ngspice, Yosys with read_slang, Icarus Verilog, Magic,
Netgen, KLayout with its Python module, OpenROAD with the kit's stock flow in `$FLOW_HOME`,
Python 3 with pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. The counter bench needs
cocotb 2.1.0, which `.ci/run` installs in a venv under `build/venv`, where `bench/counter.py`
finds it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top levels in `homrail.spice` |
| `bench/` | ngspice decks, one a row family, `measure.py` for the waveform measures, the model and counter bench drivers, the crossings and mismatch records, the datasheet sweeps (typed out by `sweeps.py`) with the fixed-tail fixture in `fixtures/`, and the datasheet's plot and table writers |
| `layout/` | the Magic Tcl scripts of the core and its assembly, the rule script, the pair and loop node capacitance readers and the picture script |
| `model/` | the real-number model, its generated parameter set for each corner and their generator |
| `flow/` | the counter's OpenROAD configuration, SDC, run script, slack script, report reader and picture script |
| `rtl/` | the counter in SystemVerilog, its Yosys script, the netlist writer and the co-simulation wrapper |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurements, the model and its bench, the rule script, the counter bench's driver and the co-simulated counter, the counter's reset test, its cocotb bench and the planted faults |
| `xschem/` | the macro's symbol for integrators |
| `doc/` | the datasheet and its plots, the design review table, the design failures, the crossings, the layout, model and counter notes and the tool notes |
