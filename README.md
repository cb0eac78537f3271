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
pairs, and every transistor row is simulated on their extracted layout.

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
 IBIAS ---> hr_bias (mirrors, cascode gates, EN gating)
 EN, TM --> hr_lvlup x2 (1.2 V -> 3.3 V)
 CLK, RST_N, MEAS --> hr_counter (sg13g2_stdcell) <-- OUT --> COUNT[11:0], OVF, DONE
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 5c792b7, on
2026-12-25, with an empty HOME and the shared folder beside it. It took 12 minutes 49 seconds
on 8 cores and 59.1 core-minutes in all, so about half an hour on a 2-core machine. It ran
`signoff run` on `signoff/core.toml` and on `signoff/homrail.toml`, and both ended SIGNOFF
PASS. The two stretch rows that miss gate nothing, and they stand in `signoff/pending` with
their attempts. The view of every transistor row is the extracted core (hr_inpairs and
hr_gmeq, capacitance extracted) with every other block as its schematic, for which signoff
words the status "on the schematic". The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C),
ss_cold (3.0 V, -40 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 125 C). Worst is the figure
at the corner or statistic under Where, and Least and Greatest span the corners. Rows that no
corner bears on (the model's, the counter's, the flow's and the layout rules) run once and
are filed under tt. The datasheet (`doc/datasheet.rst`) gives the same run as minimum,
typical and maximum figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| propagation delay at VCM = 0.1 V, 20 mV overdrive after 100 mV underdrive, 100 fF, worse edge | at most 10 | 6.0203 | ns | ss_hot | 3.6213 | 6.0203 | met | extracted core, schematic rest |
| propagation delay at VCM = VDD/2, 20 mV overdrive after 100 mV underdrive, 100 fF, worse edge | at most 10 | 6.117 | ns | ss_hot | 3.626 | 6.117 | met | extracted core, schematic rest |
| propagation delay at VCM = VDD - 0.1 V, 20 mV overdrive after 100 mV underdrive, 100 fF, worse edge | at most 10 | 6.949 | ns | ss_hot | 4.384 | 6.949 | met | extracted core, schematic rest |
| largest over smallest delay across the three VCMs, for each output edge; the worse edge | at most 1.4 | 1.2106 |  | ff_cold | 1.1543 | 1.2106 | met | extracted core, schematic rest |
| stretch: the longest of the six delays (three VCMs, two edges) | at most 6 | 6.949 | ns | ss_hot | 4.384 | 6.949 | missed (stretch) | extracted core, schematic rest |
| input offset sigma at VCM = 0.1 V, 40 mismatch samples, no trim | at most 5 | 3.066 | mV | tt, sigma of 40 samples | 3.066 | 3.066 | met | extracted core, schematic rest |
| input offset sigma at VCM = VDD/2, 40 mismatch samples, no trim | at most 5 | 3.0522 | mV | tt, sigma of 40 samples | 3.0522 | 3.0522 | met | extracted core, schematic rest |
| input offset sigma at VCM = VDD - 0.1 V, 40 mismatch samples, no trim | at most 5 | 2.9243 | mV | tt, sigma of 40 samples | 2.9243 | 2.9243 | met | extracted core, schematic rest |
| stretch: input offset sigma at VCM = 0.1 V | at most 3 | 3.066 | mV | tt, sigma of 40 samples | 3.066 | 3.066 | missed (stretch) | extracted core, schematic rest |
| stretch: input offset sigma at VCM = VDD/2 | at most 3 | 3.0522 | mV | tt, sigma of 40 samples | 3.0522 | 3.0522 | missed (stretch) | extracted core, schematic rest |
| stretch: input offset sigma at VCM = VDD - 0.1 V | at most 3 | 2.9243 | mV | tt, sigma of 40 samples | 2.9243 | 2.9243 | met (stretch) | extracted core, schematic rest |
| static current in normal mode, VDD + VDDL + IBIAS, worst VCM and output state | at most 400 | 333.64 | uA | tt | 333.64 | 333.64 | met | extracted core, schematic rest |
| from EN crossing VDDL/2 to OUT last entering its correct level, worst polarity and VCM | at most 1000 | 239.2 | ns | ss_hot | 211.7 | 239.2 | met | extracted core, schematic rest |
| half of the counted test-mode period against the mean direct delay for the same step, mid-rail | at least -20, at most 20 | -11.411 | pct | ss_cold | -11.411 | -4.7391 | met | extracted core, schematic rest |
| model delay against the transistors, 20 mV overdrive after 100 mV underdrive, mid-rail, worse edge | at least -15, at most 15 | 4.3289 | pct | tt | 4.3289 | 4.3289 | met | model against extracted core |
| whole circuit, transistors: decisions in error, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met | extracted core, schematic rest |
| whole circuit, transistors: decisions in error, every corner | at most 0 | 0 |  | tt | 0 | 0 | met | extracted core, schematic rest |
| phase margin of the square-root equalizer loop, worst VCM | at least 45 | 59.411 | deg | ss_cold | 59.411 | 60.871 | met | extracted core, schematic rest |
| self-checking cocotb bench of the counter around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | model and RTL |
| reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| counter through the kit's stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met | routed counter |
| counter: worst setup slack at the slow and fast corners, 5% derate | at least 0 | 0.5918 | ns | tt | 0.5918 | 0.5918 | met | routed counter |
| counter: worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1164 | ns | tt | 0.1164 | 0.1164 | met | routed counter |
| N+ area outside a well farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | tt | 0 | 0 | met | layout |
| spacing beside wide Metal1 to Metal5 and TopMetal2 lines | at most 0 | 0 |  | tt | 0 | 0 | met | layout |
| largest over smallest summed gm of hr_inpairs with hr_gmeq, VCM swept rail to rail | at most 1.15 | 1.1392 |  | ss_cold | 1.0793 | 1.1392 | met | extracted core, schematic rest |
| largest over smallest delay over the three VCMs and the monitor reference, worse edge | at most 1.4 | 1.2106 |  | ff_cold | 1.1543 | 1.2106 | met | extracted core, schematic rest |
| largest nominal input offset over the three VCMs, no mismatch, every corner | at most 5 | 1.6363 | mV | ff_hot | 0.27241 | 1.6363 | met | extracted core, schematic rest |
| real-number model: largest over smallest delay across the three VCMs, for each output edge; the worse edge | at most 1.4 | 1.0934 |  | tt | 1.0934 | 1.0934 | met | model, block runs on extracted core |

The drawn core in the same run (`signoff/core.toml`, extracted):

| Cell | Area (um2) | DRC | LVS | gm spread, worst of five corners |
|---|---|---|---|---|
| hr_inpairs | 579 | no violation | match | 1.139 at ss_cold, with hr_gmeq |
| hr_gmeq | 4814 | no violation | match | |

All four planted faults were caught: a swapped drain in the n pair's layout by LVS, the
p-pair replica's well tied to VDD in hr_bias by the gm spread row (5.60 at ss_hot), a wide
n-tail diode in hr_gmeq by the model's delay ratio (1.79 at tt), and a counter window one CLK
cycle short by the counter bench (13 failed cases).

The testmode bench in the same run, with the counter's RTL co-simulated in Icarus at 40 MHz
CLK. The same bench with the counter in kit cells (`make testmode-cells`, tt only) read the
same COUNT of 129 when it was last run, before the last change of the equalizer and of the
counter, and it was not run again.

| Corner | COUNT | Inferred delay (ns) | Direct delay (ns) | Error (%) | Level-down rise / fall (ns) |
|---|---|---|---|---|---|
| tt | 129 | 3.101 | 3.360 | -7.7 | 0.293 / 0.059 |
| ss_hot | 97 | 4.124 | 4.548 | -9.3 | 0.474 / 0.127 |
| ss_cold | 131 | 3.053 | 3.447 | -11.4 | 0.434 / 0.132 |
| ff_cold | 160 | 2.500 | 2.672 | -6.4 | 0.190 / 0.024 |
| ff_hot | 115 | 3.478 | 3.651 | -4.7 | 0.227 / 0.031 |

Saturation margins (VDS less VDSsat) from the delay bench in the same run, in mV. The p pair
is read at VCM = 0.1 V, the fold sinks at 0.1 V and at VDD - 0.1 V, and the bottom cascodes
at both.

| Corner | p pair | Sinks at 0.1 V | Sinks at VDD - 0.1 V | Bottom cascodes |
|---|---|---|---|---|
| tt | 135 | 246 | 307 | 34 |
| ss_hot | 149 | 115 | 191 | 50 |
| ss_cold | 154 | 383 | 443 | 34 |
| ff_cold | 126 | 291 | 343 | 35 |
| ff_hot | 122 | 27 | 98 | 48 |

The crossings beyond the five corners and the mismatch records are in `doc/crossings.rst`,
the layout notes in `doc/layout.rst`, and each design failure with its fix in
`doc/failures.rst`.

![Layout of hr_gmeq (top) and hr_inpairs (bottom)](doc/layout.png)

## Counter layout

The counter (`rtl/hr_counter.sv`) is placed and routed by the kit's stock OpenROAD flow on
the ihp-sg13g2 platform (`make flow`, which runs `flow/run.sh`). The slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners are loaded in every stage, so the flow repairs
setup and hold at both. The constraints are in `flow/hr_counter.sdc`:

- CLK at 20 ns and OUT at 2.5 ns, in asynchronous clock groups.
- COUNT and OVF are held 0.5 ns before the next OUT edge, and DONE, MEAS and RST_N 4 ns
  from CLK.
- Cell and net delays are derated by 0.95 early and 1.05 late.

The slack at each corner is read with `report_checks` on the final database and its
extracted parasitics. The figures below come from the flow bench in the CI run of commit
5c792b7, whose flow took 122 s.

| Figure | Value |
|---|---|
| Die | 118.4 um x 118.4 um, core 6,592 um2 |
| Cells | 184 (34 flip-flops, 12 clock-tree cells, 26 repair buffers), 3,101 um2, without the 994 fill cells |
| Utilisation | 47.0 % of the core |
| Detailed-routing violations | 0 (131 after the first pass) |

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow | 0.592 | 0.276 |
| fast | 1.613 | 0.116 |

The worst setup path is the 12-bit increment in the OUT domain at the slow corner, and the
worst hold path is the window flag's synchroniser in the OUT domain at the fast corner. The
flow's own DRC and LVS were not run on this layout (its `make lvs` fails as installed), and
signoff does not time it. The picture is drawn by `flow/picture.py` from the run's GDS (`make flow-png`).

![Routed hr_counter](doc/counter_layout.png)

## Counter bench

The counter is checked around the model by a self-checking cocotb testbench,
`tests/cocotb/counter_cases.py`. `bench/counter.py` builds the model and `rtl/hr_counter.sv` in
Icarus, runs every case with the fixed seed 20261225 and prints `failures`, the number of failed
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

| Case | Stimulus | Check | COUNT |
|---|---|---|---|
| loop_count | loops of 60, 97.3, 150, 233.6, 300 and 375 MHz, 40 MHz CLK | within one of 32 f_OUT / f_CLK, no OVF | 48, 77, 120, 187, 240, 300 |
| slow_clock | 375 MHz loop, 5 MHz CLK | 2,400 within one, no OVF | 2400 |
| saturation | 375 MHz loop, 2.5 MHz CLK (4,800 edges) | 4095 held, OVF high | 4095 |
| two_windows | 100 MHz, then 300 MHz | each window within one | 80, 240 |
| meas_within_window | second MEAS 12 CLK cycles into the window, 200 MHz | DONE at least 32 cycles after the second MEAS, a whole window counted | 160 |
| reset_within_window | RST_N low 12 cycles into the window, 200 MHz | COUNT, OVF and DONE cleared and staying so, next window within one | 0, then 160 |
| dead_loop | EN low after a 300 MHz window | DONE rises, COUNT 0, no OVF | 240, then 0 |
| stalled_loop | EN low 12 cycles into a 200 MHz window, then high again | DONE stays low for 72 cycles, next window within one | 160 |
| slow_loop | loops of 15, 7, 3 and 1.1 MHz, two windows each | within one, COUNT unchanged for three loop periods after DONE | 12 and 12, 6 and 6, 2 and 3, 0 and 0 |
| test_mode | TM high, INN at mid-rail | from 129 / 1.15 to 129 / 0.85 (112.2 to 151.8), no OVF | 143 |

Every window also checks that DONE is low after MEAS and that COUNT, OVF and DONE stay still
for 20 CLK cycles and three loop periods after DONE rises. The test-mode case compares the
model's count with the transistors' COUNT of 129 from the testmode bench at tt in the CI run of
commit 5c792b7. The specification allows the model's delay 15 % either way, and COUNT goes as
the inverse of the loop's half-period, which gives the range above.

DONE rises once the window flag returned from the OUT domain has fallen. Only when the flag
never came back does it rise four CLK cycles after the window closes, and the OUT domain's
flag is then held clear until the next window, so a dead loop reads 0. A loop that stops
after returning the flag leaves DONE low until the next MEAS or RST_N, because a restart
would still move COUNT.

In a run of `bench/counter.py` on this branch at commit 33bce98 the bench passed all 18 cases
in 2 minutes 47 seconds, with the counts in the table. The model's loop counted 143, 10.9 %
above the transistors. The model as it was before, with its loop closed at OUT, counted 109 in
the CI run of commit 5c792b7 and falls outside the range. On the counter as it was before the hold
flip-flop, the four slow_loop cases and stalled_loop failed in a scratch run, since DONE rose
on the four-cycle timeout while the OUT domain could still count. The planted fault (a window
one CLK cycle short) failed 13 cases in the same CI run, with the reset test still passing.

## Model

`model/homrail.sv` is a real-number SystemVerilog model of the macro for chip simulations. It
has the macro's ports, runs in Icarus 13 (`iverilog -g2012 -I model`), and drives the counter's
RTL from its own OUT. The model integrates four states at its own step of 10 ps (DT) while any
of them moves, and sleeps once they have settled:

| State | Equation |
|---|---|
| vg, differential voltage at the pair gates | tau_in dvg/dt = (INP - INN) - vg |
| I, fold current reaching vo | t_fold dI/dt = Itail tanh(gm (vg - Vos) / Itail) - I |
| vov, vo above the first inverter's threshold | C dvov/dt = I - Iload(vov) |
| u, first inverter's output referred to vo | tau du/dt = vov - u, held between -U_rise and +U_fall |

When u crosses zero, out_hv follows t_hv later and OUT a further t_ld later, each edge in the
order it was decided. Iload is the whole load on vo with its clamps, so vo relaxes towards the
threshold through the idling clamps as soon as an underdrive ends and stops at a clamp when
it is driven hard. A reversal before the decision takes vo and u back, and a ramp trips once
the charge on vo has carried it past the threshold, whatever the input's own step. gm, Itail
and t_fold are tables over VCM, so the delay moves as the pairs hand over. The fold node is
integrated backward with its load linearised at each step, because the clamps are too stiff
for a forward step at DT.

In test mode the loop is closed at out_hv, as hr_tmloop closes it. The gates see -k VDD while
out_hv is high and +k VDD while it is low (k = 0.015), VCM is INN, and the level-down lies
outside the loop. At tt the model's loop period is 5.62 ns, and a scratch transistor run of the
loop (the core extracted) gave 6.18 ns, so the model counts about 10 % more.

OUT stays low until VDD and VDDL are both up (2.7 V and 0.97 V, 90 % of the lowest rated
supplies) and the enable time has passed since EN rose with them, and until then every state is
held where EN low leaves it. EN low gives OUT low whatever else is unknown. Otherwise OUT is X
while EN or TM is X or Z, or while a supply, INN or (outside test mode) INP is not a number.

There is one parameter set a corner, `model/homrail_<corner>.svh`, generated by
`model/params.py` from the model bench's block runs at that corner (`make model` makes all five).
The build picks one with `-DHR_PARAMS='"homrail_ss_hot.svh"'`, and tt is the default. The
model prints a line at EN when the supplies differ from those of its set by more than 50 mV.

| Parameter | Block run | tt | ss_hot |
|---|---|---|---|
| gm and In + Ip, 17 VCMs | hr_inpairs with hr_gmeq, loaded by hr_fcgain, DC sweep of VCM at +-1 mV | 328 to 355 uS, 47 to 61 uA | 258 to 282 uS, 44 to 61 uA |
| t_fold, 17 VCMs | the same circuit with vo shorted for AC, phase of the current into vo against the gates at 10 MHz | 0.61 to 0.96 ns | 0.74 to 1.13 ns |
| C | the comparator's blocks at mid-rail with a probe at vo (fold run), admittance of vo at 20 MHz, at the offset | 39.1 fF | 41.6 fF |
| Iload, 41 levels of vo | the same, DC sweep of a probe current of +-100 uA into vo, at the offset | vo from -340 mV at -100 uA | vo from -429 mV at -100 uA |
| Vos | the same, DC sweep of the input to vo at the threshold | 0.04 mV | 0.43 mV |
| tau_in | the same, pin-to-gate transfer at 100 MHz | 81 ps | 149 ps |
| tau, U and t_hv, rise and fall | hr_comparator at mid-rail (path run), fitted to out_hv's crossings after steps of 3, 10, 50 and 200 mV, each after 100 mV the other way | 5.7 and 5.2 ns, 27 and 33 mV, 0.52 and 0.59 ns | 7.3 and 8.7 ns, 30 and 27 mV, 0.78 and 0.94 ns |
| t_ld, rise and fall | the same steps, out_hv to OUT | 0.26 and 0.06 ns | 0.42 and 0.12 ns |
| enable time | the same, EN rising with +20 mV | 221 ns | 234 ns |

On vo as the transistors drew it, the fit's residuals at out_hv span 10 ps (rise) and 20 ps
(fall) at tt, and 50 and 60 ps at ss_hot, where 10 ps is the integration step.

The model bench (`bench/model.py`) then runs the transistors (hr_comparator, the delay bench's
circuit) on the delay bench's 20 mV steps at the three VCMs, and at mid-rail on steps of 5 and
100 mV after 100 mV the other way and on ramps of 1 mV/ns through zero from 100 mV the other
way. It replays that run's pins, supplies and EN into the model in Icarus, and measures both
delays from the same zero crossing of the pins to OUT at VDDL/2, the worse edge of each case.
The bench runs at tt, where model_agreement is locked, and at ss_hot, for the rows of our own.
The parameters above and the figures below come from the model bench runs of `make model` on
this branch at commit 011a99d, the core extracted and every other block as its schematic. Each
run took under 4 minutes.

| Case, mid-rail unless named | tt model | tt transistors | tt error | ss_hot model | ss_hot transistors | ss_hot error |
|---|---|---|---|---|---|---|
| 5 mV after 100 mV | 6.778 ns | 6.396 ns | +6.0 % | 9.132 ns | 8.675 ns | +5.3 % |
| 20 mV after 100 mV (model_agreement at tt) | 4.367 ns | 4.475 ns | -2.4 % | 5.925 ns | 6.117 ns | -3.1 % |
| 100 mV after 100 mV | 2.818 ns | 2.939 ns | -4.1 % | 3.851 ns | 4.029 ns | -4.4 % |
| 1 mV/ns ramp | 6.492 ns | 7.048 ns | -7.9 % | 8.678 ns | 9.159 ns | -5.3 % |
| 20 mV at VCM = 0.1 V | 4.396 ns | 4.453 ns | -1.3 % | 5.925 ns | 6.020 ns | -1.6 % |
| 20 mV at VCM = VDD - 0.1 V | 5.141 ns | 5.260 ns | -2.3 % | 6.823 ns | 6.949 ns | -1.8 % |
| ratio over the three VCMs (model_delay_ratio at tt) | 1.186 | 1.181 | | 1.155 | 1.154 | |

The same runs at the other corners gave errors of +7.1, -1.8, -3.4 and -4.0 % at ss_cold and
+6.8, -2.8, -4.7 and -7.9 % at ff_cold, and +9.5, -5.3, -7.2 and -6.2 % at ff_hot, for the
first four cases. The rows hold each of them to +-15 % at tt and ss_hot.

Pulses shorter than a delay pass a little more easily in the model than in silicon. At tt the
model follows a +-100 mV square wave to 300 MHz and a +-0.5 V one to 450 MHz. In scratch
transistor runs (the core extracted) the circuit followed +-100 mV at 250 MHz but not at
300 MHz, and +-0.5 V at 300 MHz and for 27 of 30 periods at 375 MHz, but not at 450 MHz. The
model leaves IBIAS aside.

The planted slip in the n tail mirror's diode (`tests/faults/ntail_diode_wide.patch`) was
applied to a scratch copy of this branch at commit 33bce98, with the layout redrawn, and the
model bench at tt read a model delay ratio of 1.520 against the 1.4 of model_delay_ratio (the
transistors 1.531), so the row catches it. The fault's run by signoff itself was not made here.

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
| `make layout` | draws hr_inpairs and hr_gmeq in Magic into `build/layout/` |
| `make layout-png` | writes `doc/layout.png` from the built GDS |
| `make rules` | the LU.b and wide-metal spacing script on the core's GDS |
| `make model` | the model bench at tt, and the model's tt parameters from its block runs |
| `make crossings` | each block's shortest bench at ten crossing corners, written to `doc/crossings.rst` |
| `make mismatch` | 40-sample runs of gm spread and delay ratio at tt and of the offset at ss_hot and ff_hot, written to `doc/crossings.rst` |
| `make flow` | the counter through the kit's OpenROAD flow into `build/flow/`, then its route and slack figures |
| `make flow-png` | writes `doc/counter_layout.png` from the flow's GDS |
| `make testmode-cells` | the testmode bench with the counter in kit cells at tt (about half an hour) |
| `make characterise` | the datasheet sweeps (delay against VCM with the fixed-tail fixture, delay against overdrive, gm, offset samples) into `build/characterise/` |
| `make plots` | the datasheet's plots in `doc/` from those sweeps (`PLOT_PYTHON` must have matplotlib) |
| `make datasheet` | the datasheet's tables from a whole signoff run (`SIGNOFF_RUN`, named by `RUN_NAME`) and the sweeps |

## Tools

The project needs the sign-off command `signoff`, which runs every bench at the corners of
`signoff/homrail.limits.toml` and judges each figure. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. It also needs ngspice, Yosys with read_slang, Icarus Verilog, Magic,
Netgen, KLayout with its Python module, OpenROAD with the kit's stock flow in `$FLOW_HOME`,
Python 3 with pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. The counter bench needs
cocotb 2.1.0, which `.ci/run` installs in a venv under `build/venv`, where `bench/counter.py`
finds it.

## Ports

| Port | Domain | Direction | Function |
|---|---|---|---|
| VDD | 3.0 to 3.6 V | supply | analog supply |
| VDDL | 1.08 to 1.32 V | supply | level-down, OUT and counter |
| VSS | 0 V | ground | shared by both domains |
| INP, INN | 0 to VDD | input | comparator inputs; in test mode INN sets the common mode |
| IBIAS | about 1 V | input | 10 uA reference current sunk into the pin |
| EN | VDDL logic | input | high enables; low turns every current off and holds OUT low |
| TM | VDDL logic | input | high closes the test loop |
| OUT | VDDL logic | output | high when INP > INN, rated for 100 fF |
| CLK | VDDL logic | input | tester clock, 5 to 50 MHz |
| RST_N | VDDL logic | input | asynchronous counter reset |
| MEAS | VDDL logic | input | a rising edge clears COUNT and OVF and starts a window of 32 CLK cycles |
| COUNT[11:0] | VDDL logic | output | OUT rising edges in the window, held at 4095 when more arrive |
| OVF | VDDL logic | output | high when the window saw more than 4095 edges |
| DONE | VDDL logic | output | high while COUNT holds a finished window |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top levels in `homrail.spice` |
| `bench/` | ngspice decks, one a row family, `measure.py` for the waveform measures, the model and counter bench drivers, the crossings and mismatch records, the datasheet sweeps (typed out by `sweeps.py`) with the fixed-tail fixture in `fixtures/`, and the datasheet's plot and table writers |
| `layout/` | the Magic Tcl scripts of the core, the rule script and the picture script |
| `model/` | the real-number model, its generated tt parameters and their generator |
| `flow/` | the counter's OpenROAD configuration, SDC, run script, slack script, report reader and picture script |
| `rtl/` | the counter in SystemVerilog, its Yosys script, the netlist writer and the co-simulation wrapper |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurements, the model and its bench, the rule script, the counter bench's driver and the co-simulated counter, the counter's reset test, its cocotb bench and the planted faults |
| `xschem/` | the macro's symbol for integrators |
| `doc/` | the datasheet and its plots, the design review table, the design failures, the crossings, the layout notes and the tool notes |
