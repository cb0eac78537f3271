* hr_tailslew: lifts the p tail fast when both inputs leave it far below

.subckt hr_tailslew gp gn tailp pbias vdd vss

* With one input at 0 V, tailp rests near 0.65 V. When that input jumps up, the p pair turns off
* and only the 60 uA tail charges about 0.3 pF of tailp, 8 to 10 ns for the 1.6 to 2.4 V climb.
* Both pull-ups below stay off while the p pair or the monitor carries the tail.

* LOWER-INPUT FOLLOWER
* m sits one replica VSG above the lower input, more than the pair's own VSG but by less than
* an n threshold, so xmf conducts only while tailp lags well behind where the pair puts it.
xmra vss gp m m sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ VSG about 1.4 V at 10 uA, 0.6 V above the pair's, own well like the pair
xmrb vss gn m m sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ same as xmra, so gp and gn carry the same load
xmrs m pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ 10 uA, the pbias unit, lifts m by 1.5 V in about 2 ns
xmf vdd m tailp vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u    $ several hundred uA once m leads tailp by 1.5 V, 8 um for the overloads near 2.3 V at ss_hot

* TWO STACKS
* Near the top rail m cannot rise above VDD, and the stacks take over: each conducts only with
* both inputs an n threshold above tailp, and the two take the inputs in opposite orders.
xma1 sa gp vdd vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u     $ 12 um: 9.92 ns for the top-rail overload at ss_hot, against 10.04 and 10.20 ns with 8 and 4 um
xma2 tailp gn sa vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ same as xma1
xmb1 sb gn vdd vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u     $ same as xma1, inputs swapped
xmb2 tailp gp sb vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ same as xma1

.ends hr_tailslew
