# homrail

homrail is a continuous-time comparator with rail-to-rail inputs for the current-sense and
zero-cross paths of a buck converter, on IHP SG13G2 sg13_hv devices (VDD 3.0 to 3.6 V,
-40 to 125 C). It drives a 1.2 V output and holds its propagation delay nearly constant over
the whole input common mode. Complementary input pairs cover the range, and a MOS
translinear square-root loop derives the n-pair tail from what the p pair keeps, so
sqrt(In*Kn) + sqrt(Ip*Kp) stays constant and the summed gm barely moves with VCM. A folded
cascode sums both pairs, 3.3 V inverters restore full swing, and a level-down buffer drives
OUT. In test mode the comparator closes into an oscillator whose half-period is one
propagation delay, and a small counter measures it against a slow tester clock.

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

Every figure below comes from the CI run of 2026-12-25 on commit 3fec106: `.ci/run` on a
clean clone (35 minutes on 8 cores), which ran `signoff run signoff/homrail.toml` on the
schematic (estimated wire loads, no extracted layout and no model yet). Worst is the
figure at the corner or statistic under Where, and Least and Greatest span the corners. The corners are tt (3.3 V, 27 C), ss_hot (3.0 V,
125 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C). A row that is not measured is
a part not built yet, and `signoff/pending` gives the reason for each row not met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| propagation delay at VCM = 0.1 V, 20 mV overdrive after 100 mV underdrive, 100 fF, worse edge | at most 10 | 6.1672 | ns | ss_hot | 3.5241 | 6.1672 | met on the schematic |
| propagation delay at VCM = VDD/2, 20 mV overdrive after 100 mV underdrive, 100 fF, worse edge | at most 10 | 5.857 | ns | ss_hot | 3.529 | 5.857 | met on the schematic |
| propagation delay at VCM = VDD - 0.1 V, 20 mV overdrive after 100 mV underdrive, 100 fF, worse edge | at most 10 | 6.761 | ns | ss_hot | 4.235 | 6.761 | met on the schematic |
| largest over smallest delay across the three VCMs, for each output edge; the worse edge | at most 1.4 | 1.2051 |  | ss_hot | 1.1733 | 1.2051 | met on the schematic |
| stretch: the longest of the six delays (three VCMs, two edges) | at most 6 | 6.761 | ns | ss_hot | 4.235 | 6.761 | missed on the schematic (stretch) |
| input offset sigma at VCM = 0.1 V, 40 mismatch samples, no trim | at most 5 | 2.6277 | mV | tt, sigma of 40 samples | 2.6277 | 2.6277 | met on the schematic |
| input offset sigma at VCM = VDD/2, 40 mismatch samples, no trim | at most 5 | 2.5713 | mV | tt, sigma of 40 samples | 2.5713 | 2.5713 | met on the schematic |
| input offset sigma at VCM = VDD - 0.1 V, 40 mismatch samples, no trim | at most 5 | 2.4415 | mV | tt, sigma of 40 samples | 2.4415 | 2.4415 | met on the schematic |
| stretch: input offset sigma at VCM = 0.1 V | at most 3 | 2.6277 | mV | tt, sigma of 40 samples | 2.6277 | 2.6277 | met on the schematic (stretch) |
| stretch: input offset sigma at VCM = VDD/2 | at most 3 | 2.5713 | mV | tt, sigma of 40 samples | 2.5713 | 2.5713 | met on the schematic (stretch) |
| stretch: input offset sigma at VCM = VDD - 0.1 V | at most 3 | 2.4415 | mV | tt, sigma of 40 samples | 2.4415 | 2.4415 | met on the schematic (stretch) |
| static current in normal mode, VDD + VDDL + IBIAS, worst VCM and output state | at most 400 | 336.15 | uA | tt | 336.15 | 336.15 | met on the schematic |
| from EN crossing VDDL/2 to OUT last entering its correct level, worst polarity and VCM | at most 1000 | 193.1 | ns | ss_hot | 161.1 | 193.1 | met on the schematic |
| half of the counted test-mode period against the mean direct delay for the same step, mid-rail | at least -20, at most 20 | -12.588 | pct | ss_cold | -12.588 | -8.6796 | met on the schematic |
| model delay against the transistors, 20 mV overdrive after 100 mV underdrive, mid-rail, worse edge | at least -15, at most 15 |  | pct |  |  |  | not measured |
| whole circuit, transistors: decisions in error, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| whole circuit, transistors: decisions in error, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| phase margin of the square-root equalizer loop, worst VCM | at least 45 | 52.049 | deg | ss_cold | 52.049 | 60.432 | met on the schematic |
| self-checking cocotb bench of the counter around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| counter through the kit's stock OpenROAD flow: routing violations | at most 0 |  |  |  |  |  | not measured |
| counter: worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| counter: worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| N+ area outside a well farther than 20 um from a substrate tie (LU.b) | at most 0 |  |  |  |  |  | not measured |
| spacing beside wide Metal1 to Metal5 and TopMetal2 lines | at most 0 |  |  |  |  |  | not measured |
| largest over smallest summed gm of hr_inpairs with hr_gmeq, VCM swept rail to rail | at most 1.15 | 1.2027 |  | ss_cold | 1.1428 | 1.2027 | missed on the schematic |
| largest over smallest delay over the three VCMs and the monitor reference, worse edge | at most 1.4 | 1.2051 |  | ss_hot | 1.1733 | 1.2051 | met on the schematic |

The testmode bench in the same run, with the counter in kit cells at 40 MHz CLK:

| Corner | COUNT | Inferred delay (ns) | Direct delay (ns) | Error (%) | Level-down rise / fall (ns) |
|---|---|---|---|---|---|
| tt | 136 | 2.941 | 3.256 | -9.7 | 0.294 / 0.058 |
| ss_hot | 102 | 3.922 | 4.379 | -10.4 | 0.472 / 0.125 |
| ss_cold | 136 | 2.941 | 3.365 | -12.6 | 0.433 / 0.128 |
| ff_cold | 168 | 2.381 | 2.607 | -8.7 | 0.192 / 0.024 |

## Use

The main job, the delay bench at the typical corner:

    make delay

The tests, as CI runs them (builds the counter netlist, runs the measurement and logic tests,
then `signoff run` on every configuration in `signoff/` and prints `signoff/pending`):

    make test

## Tools

The project needs the sign-off command `signoff`, which runs every bench at the corners of
`signoff/homrail.limits.toml` and judges each figure. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. It also needs ngspice, Yosys with read_slang, Icarus Verilog, Python 3
with pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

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
| `bench/` | ngspice decks, one a row family, and `measure.py` for the waveform measures |
| `rtl/` | the counter in SystemVerilog, its Yosys script and the netlist writer |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements and the counter's reset test |
| `doc/` | the design review table, the notes on design failures and the tool notes |
