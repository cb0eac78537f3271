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

RESULTS_TABLE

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
