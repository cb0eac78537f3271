* hr_tailslew: pulls the p tail up fast when both inputs leave it far below

.subckt hr_tailslew gp gn tailp vdd vss

* TWO STACKS
* With one input at 0 V, tailp rests near 0.65 V. When that input jumps to the top rail, the
* p pair turns off and only the 60 uA tail charges about 0.3 pF towards the monitor, some 10 ns.
* A stack conducts only with both gates above tailp by an n threshold, which no input state
* in the supply range gives while the p pair or the monitor carries the tail, so the loop never
* sees it. The two stacks take the inputs in opposite orders, so gp and gn carry the same load.
xma1 sa gp vdd vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ several hundred uA at 2 V of drive, lifts tailp by 2 V in about 2 ns
xma2 tailp gn sa vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ same as xma1
xmb1 sb gn vdd vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ same as xma1, inputs swapped
xmb2 tailp gp sb vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ same as xma1

.ends hr_tailslew
