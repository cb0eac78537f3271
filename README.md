# homrail

homrail is a continuous-time comparator with rail-to-rail inputs for the current-sense and
zero-cross paths of a buck converter, on IHP SG13G2 sg13_hv devices (VDD 3.0 to 3.6 V,
-40 to 125 C). It drives a 1.2 V output and decides a 20 mV overdrive in 10 ns or less with
nearly the same delay anywhere between the rails. Complementary input pairs cover the range,
and a MOS translinear square-root loop derives the n-pair tail from what the p pair keeps, so
sqrt(In*Kn) + sqrt(Ip*Kp) and with it the summed gm barely move with VCM. A folded cascode
sums both pairs, 3.3 V inverters restore full swing, and a level-down buffer drives OUT. In
test mode the comparator closes into an oscillator whose half-period is one propagation
delay, and a small counter measures it against a slow tester clock. The input pairs and the
equalizer (hr_inpairs and hr_gmeq) are drawn in Magic and abutted into hr_core, and every
transistor row is simulated on its extracted layout.

```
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
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 9f4cdae, on
2026-12-26, with an empty HOME and the shared folder beside it. It took 46 minutes 43 seconds
on 8 cores and 190.7 core-minutes (user and system time), sharing the machine for its first
35 minutes with a second CI run of another commit. The commits after 9f4cdae change only
documents, the README's and the datasheet's table writers, the pending list's reasons, the
benches' time-outs and the name of a figure that the offset bench prints and no row reads.
A CI run of 4e7f32e on the same day gave the same figure in every row below.
Where names the corner of the worst figure, and the View column says what was simulated:
the core (hr_inpairs and hr_gmeq abutted as hr_core) from its extracted layout and every
other block from its schematic, for which signoff words the status "on the schematic". Only
SIGNOFF PASS is signed off. The rows that miss stand in `signoff/pending` with their best
figures and recorded attempts, and CI prints that list. All four planted faults were caught.

| Configuration | Verdict | Open |
|---|---|---|
| `signoff/core.toml` (the abutted core) | SIGNOFF PASS | |
| `signoff/hr_inpairs.toml` | SIGNOFF PASS | |
| `signoff/homrail.toml` (every row of the specification and our own) | SIGNOFF OPEN | cm_slew_edges, supply_worst_state, and the powerup rows at ff_cold, where a run stops with "timestep too small" |
| `signoff/hr_gmeq.toml` | SIGNOFF OPEN | gmeq_area, 4,909 um2 against 3,000 |

<!-- results: written by bench/results.py -->

| Row | Limit | Worst | Unit | Where | Status | View | Run |
|---|---|---|---|---|---|---|---|
| gm_spread | at most 1.15 | 1.1418 |  | ss_hot | met | extracted hr_core | CI of 9f4cdae, core |
| pair_cap_mismatch | at most 5 | 1.896 | pct | tt | met | extracted hr_core | CI of 9f4cdae, core |
| delay_vcm_lo | at most 10 | 6.0624 | ns | ss_hot | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| delay_vcm_mid | at most 10 | 6.136 | ns | ss_hot | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| delay_vcm_hi | at most 10 | 6.994 | ns | ss_hot | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| delay_ratio | at most 1.4 | 1.2142 |  | ff_cold | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| delay_stretch | at most 6 | 6.994 | ns | ss_hot | missed on the schematic (stretch) | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| offset_vcm_lo | at most 5 | 2.9054 | mV | tt, sigma of 40 samples | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| offset_vcm_mid | at most 5 | 2.7953 | mV | tt, sigma of 40 samples | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| offset_vcm_hi | at most 5 | 2.6783 | mV | tt, sigma of 40 samples | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| offset_lo_stretch | at most 3 | 2.9054 | mV | tt, sigma of 40 samples | met on the schematic (stretch) | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| offset_mid_stretch | at most 3 | 2.7953 | mV | tt, sigma of 40 samples | met on the schematic (stretch) | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| offset_hi_stretch | at most 3 | 2.6783 | mV | tt, sigma of 40 samples | met on the schematic (stretch) | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| supply_current | at most 400 | 351.14 | uA | tt | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| enable_time | at most 1000 | 263.8 | ns | ss_hot | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| testmode_error | at least -20, at most 20 | -12.732 | pct | ss_cold | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| model_agreement | at least -15, at most 15 | -2.3967 | pct | tt | met on the schematic | model against extracted core | CI of 9f4cdae, homrail |
| function_typ | at most 0 | 0 |  | tt | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| function | at most 0 | 0 |  | tt | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| equalizer_stability | at least 45 | 53.09 | deg | ff_cold | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| counter_bench | at most 0 | 0 |  | tt | met | counter RTL around the model | CI of 9f4cdae, homrail |
| counter_reset | at most 0 | 0 |  | tt | met | counter RTL | CI of 9f4cdae, homrail |
| flow_violations | at most 0 | 0 |  | tt | met | routed counter | CI of 9f4cdae, homrail |
| flow_setup_slack | at least 0 | 0.5918 | ns | tt | met | routed counter | CI of 9f4cdae, homrail |
| flow_hold_slack | at least 0 | 0.1164 | ns | tt | met | routed counter | CI of 9f4cdae, homrail |
| rule_lu_b | at most 0 | 0 |  | tt | met | drawn core GDS | CI of 9f4cdae, homrail |
| rule_wide_space | at most 0 | 0 |  | tt | met | drawn core GDS | CI of 9f4cdae, homrail |
| gm_spread | at most 1.15 | 1.1418 |  | ss_hot | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| delay_ratio_all | at most 1.4 | 1.2142 |  | ff_cold | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| offset_systematic | at most 5 | 1.6942 | mV | ff_hot | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| model_delay_ratio | at most 1.4 | 1.1866 |  | tt | met on the schematic | model against extracted core | CI of 9f4cdae, homrail |
| model_error_5mv | at least -15, at most 15 | 5.2036 | pct | ss_hot | met on the schematic | model against extracted core | CI of 9f4cdae, homrail |
| model_error_20mv | at least -15, at most 15 | -2.7384 | pct | ss_hot | met on the schematic | model against extracted core | CI of 9f4cdae, homrail |
| model_error_100mv | at least -15, at most 15 | -4.6378 | pct | ss_hot | met on the schematic | model against extracted core | CI of 9f4cdae, homrail |
| model_error_ramp | at least -15, at most 15 | -7.9629 | pct | tt | met on the schematic | model against extracted core | CI of 9f4cdae, homrail |
| overload_recovery | at most 10 | 9.812 | ns | ss_hot | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| overload_recovery_top | at most 10 | 7.53 | ns | ss_hot | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| overload_recovery_stretch | at most 1.5 | 1.89 |  | ff_cold | missed on the schematic (stretch) | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| overload_recovery_top_stretch | at most 1.5 | 1.572 |  | ff_cold | missed on the schematic (stretch) | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| cm_jump_recovery | at most 10 | 6.9813 | ns | ss_hot | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| powerup_edges | at most 0 |  |  |  | not measured | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| powerup_slow_edges | at most 0 |  |  |  | not measured | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| powerup_edges_high | at most 0 |  |  |  | not measured | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| powerup_time | at most 1000 |  | ns |  | not measured | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| supply_worst_state | at most 380 | 402.52 | uA | tt | missed on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| enable_edges | at most 0 | 0 |  | tt | met on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| cm_slew_edges | at most 0 | 6 |  | ff_hot | missed on the schematic | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| input_balance_stretch | at most 5 | 0.3248 | pct | ss_hot | met on the schematic (stretch) | extracted core, other blocks schematic | CI of 9f4cdae, homrail |
| pair_cap_mismatch | at most 5 | 1.88 | pct | tt | met | extracted hr_inpairs | CI of 9f4cdae, hr_inpairs |
| loop_node_cap | at most 50 | 45.09 | fF | tt | met | extracted hr_gmeq | CI of 9f4cdae, hr_gmeq |
| gmeq_area | at most 3000 | 4908.9 | um2 | the bounding box of hr_gmeq | missed | extracted hr_gmeq | CI of 9f4cdae, hr_gmeq |

<!-- end of results -->

The supply_current row holds the +-20 mV states at the three VCMs. With one input at a rail
the macro draws 402.52 uA at tt, which misses the specification's 400 uA as well as the
380 uA of row supply_worst_state.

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
| `make mismatch` | 40-sample runs of gm spread and delay ratio at tt and of the offset at ss_hot and ff_hot, and a 200-sample offset run at tt, written to `doc/crossings.rst` |
| `make bench-times` | each bench's wall time at each corner of a whole signoff run, for the tool notes |
| `make flow` | the counter through the kit's OpenROAD flow into `build/flow/`, then its route and slack figures |
| `make flow-png` | writes `doc/counter_layout.png` from the flow's GDS |
| `make testmode-cells` | the testmode bench with the counter in kit cells at tt (about 40 minutes) |
| `make characterise` | the datasheet sweeps (delay against VCM with the fixed-tail fixture, delay against overdrive, gm, offset samples, common-mode ramps of 0.1 to 3 V/ns) into `build/characterise/` |
| `make plots` | the datasheet's plots in `doc/` from those sweeps (`PLOT_PYTHON` must have matplotlib) |
| `make datasheet` | the datasheet's tables from a whole signoff run (`SIGNOFF_RUN`, named by `RUN_NAME`) and the sweeps (`DATASHEET_FLAGS=--keep-sweeps` keeps the sweep table of an earlier run) |

## Documents

- `doc/datasheet.rst`: block diagram, ports, operating conditions, the electrical table from
  the CI run named there, the main curves, enable and power-up, overload and fast common
  mode, test mode, the model, the layout and the open items.
- `doc/design_review.rst`: each fault found in the plan and in the circuit, its fix and the
  bench or run that watches it.
- `doc/failures.rst`: each design failure with its cause and fix.
- `doc/crossings.rst`: the crossings beyond the five corners, IBIAS off nominal and the
  mismatch records, all run outside CI.
- `doc/history.rst`: the locked rows that moved between CI runs.
- `doc/layout.rst`, `doc/model.rst`, `doc/counter.rst`, `doc/tools.rst`: the core's layout,
  the real-number model, the counter's layout and bench, and the tool notes with each
  bench's run time.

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
| `doc/` | the datasheet and its plots, the design review table, the design failures, the crossings, the figures across runs, the layout, model and counter notes and the tool notes |
