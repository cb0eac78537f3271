* hr_lvlup: 1.2 V to VDD level-up for EN and TM

.subckt hr_lvlup in out outb vddl vdd vss

* INPUT INVERTER
xmi1 inb in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ 1.2 V domain, drives one hv gate
xmi2 inb in vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ twice the n width for a centred threshold

* PULL-DOWNS
xmn1 lat in vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ wide, only about 0.3 V of overdrive at 1.08 V and ss cold
xmn2 latb inb vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ same as xmn1

* CROSS-COUPLED LOADS
xmp1 lat latb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ weak so the pull-downs win at ff and 3.6 V
xmp2 latb lat vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ same as xmp1

* POWER-UP DEFAULT
* While VDDL is below an hv threshold neither pull-down conducts and the latch would wake at random,
* which can close the test loop as VDD comes up. xmdef tips it to out low and draws nothing after.
xmdef latb lat vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ about as strong as a load, far weaker than xmn1

* OUTPUT INVERTERS
xmo1 out lat vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ switch gates across the macro, about 200 fF
xmo2 out lat vdd vdd sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u       $ 2.5 times the n width for the mobility ratio
xmo3 outb latb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ same as xmo1
xmo4 outb latb vdd vdd sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u     $ same as xmo2

.ends hr_lvlup
