* hr_tmloop: input transmission gates and test-mode divider strings

.subckt hr_tmloop inp inn gp gn out_hv outb_hv tm_hv tmb_hv en_hv enb_hv vdd vss

* LOOP ENABLE
* loop is high only with TM and EN both high, loopb is its complement.
xmc1 loop tmb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ NOR, drives about 60 fF of TG gates
xmc2 loop enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ same as xmc1
xmc3 loop tmb_hv mc vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ two in series
xmc4 mc enb_hv vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ same as xmc3
xmc5 loopb tm_hv mc2 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ NAND, two in series
xmc6 mc2 en_hv vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ same as xmc5
xmc7 loopb tm_hv vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ parallel pair, one is enough to pull up
xmc8 loopb en_hv vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ same as xmc7

* INPUT GATES
xmip1 inp loopb gp vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u       $ 820 Ohm worst, at 1.9 V, ss, 3.0 V, 125 C
xmip2 inp loop gp vdd sg13_hv_pmos w=16u l=0.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u        $ carries the TG above 1.5 V, kept short for the gate node
xmin1 inn loopb gn vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u       $ same as xmip1
xmin2 inn loop gn vdd sg13_hv_pmos w=16u l=0.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u        $ same as xmip2

* GP STRING, INN TO OUTB_HV
xmpa1 inn loop pa vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u       $ 220 Ohm at mid-rail, tt, so the resistor sets k
xmpa2 inn loopb pa vdd sg13_hv_pmos w=30u l=0.4u as=10.2p ad=10.2p ps=60.68u pd=60.68u      $ 2.5 times the n width, INN sits near VDD/2
xrp1 pa gp vss rppd w=2u l=2u                                                                 $ 290 Ohm, tap 510 Ohm to INN with the TG
xrp2 gp pb vss rppd w=0.5u l=64u                                                              $ 32.7 kOhm, k = 0.015 with the far TG
xmpb1 pb loop outb_hv vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ passes a rail, 0.8 kOhm inside 33 kOhm
xmpb2 pb loopb outb_hv vdd sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u      $ passes VDD, about the n side's resistance at 0 V

* GN STRING, INN TO OUT_HV
xmna1 inn loop na vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u       $ same as xmpa1
xmna2 inn loopb na vdd sg13_hv_pmos w=30u l=0.4u as=10.2p ad=10.2p ps=60.68u pd=60.68u      $ same as xmpa2
xrn1 na gn vss rppd w=2u l=2u                                                                 $ same as xrp1
xrn2 gn nb vss rppd w=0.5u l=64u                                                              $ same as xrp2
xmnb1 nb loop out_hv vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ same as xmpb1
xmnb2 nb loopb out_hv vdd sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u      $ same as xmpb2

* INP BALANCE
* The string TGs hang about 45 fF of junction and overlap on INN alone, which turns a fast
* common-mode ramp through the source resistance into a differential step. Each dummy is half
* as wide as a string TG with both diffusions on INP, so INP carries the same junction and overlap.
xmdn1 inp vss inp vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u      $ half of xmpa1, both sides on INP
xmdn2 inp vss inp vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u      $ half of xmna1
xmdp1 inp vdd inp vdd sg13_hv_pmos w=15u l=0.4u as=5.1p ad=5.1p ps=30.68u pd=30.68u        $ half of xmpa2, both sides on INP
xmdp2 inp vdd inp vdd sg13_hv_pmos w=15u l=0.4u as=5.1p ad=5.1p ps=30.68u pd=30.68u        $ half of xmna2

* WIRE LOADS
cloop loop vss 10f     $ runs to eight TG gates
cloopb loopb vss 10f

.ends hr_tmloop
