* hr_outbuf: 3.3 V inverter chain from vo, level-down into VDDL and the OUT driver

.subckt hr_outbuf vo en en_hv enb_hv out_hv outb_hv out vdd vddl vss

* FIRST INVERTER
* vo rests within about 0.25 V of this threshold, so this inverter takes most of the 11 uA of the block.
* The replica in hr_fcgain must keep exactly these three sizes.
xm1p x1 vo vdd vdd sg13_hv_pmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ narrow to limit the standing current
xm1n x1 vo s1 vss sg13_hv_nmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u     $ narrow, threshold near VDD/2
xm1en s1 en_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ off with EN low, wide for a small drop

* SECOND INVERTER
xm2p x2 x1 vdd vdd sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ small, keeps x1 light
xm2n x2 x1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ small, keeps x1 light

* ENABLE GATE
xm3pa outb_hv x2 vdd vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ drives xm4 and a level-down gate
xm3pb outb_hv en_hv vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ holds outb_hv high with EN low
xm3na outb_hv x2 s3 vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ series pair, twice the inverter width
xm3nb s3 en_hv vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       $ series pair, twice the inverter width

* HV DRIVER
xm4p out_hv outb_hv vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ divider strings, wire and level-down
xm4n out_hv outb_hv vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ divider strings, wire and level-down

* LEVEL-DOWN
xmdna lda out_hv vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ full VDD gate drive, overpowers the lv latch at ss_cold
xmdnb ldb outb_hv vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same as xmdna
xmdpa lda ldb vddl vddl sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ latch, sized for the OUT fall at ss_cold, sees VDDL only
xmdpb ldb lda vddl vddl sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ same as xmdpa

* BIAS-VALID READ
* en_hv carries the bias-valid flag here. It reads as low in VDDL while VDD is absent, because
* the level-down latch keeps whatever state it woke in and cannot be trusted then.
xmvp okb en_hv vddl vddl sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ hv gate takes the 3.3 V flag, on with VDD absent
xmvn okb en_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ minimum, pulls okb low once the flag rises
xvinv ok okb vddl vss sg13g2_inv_1                 $ kit cell, drives one gate
xven en_ok en ok vddl vss sg13g2_and2_1          $ kit cell, OUT enabled only with EN and the flag

* OUT DRIVER
xnout nd ldb en_ok vddl vss sg13g2_nand2_2    $ ldb on the inner input, it switches
xiout out nd vddl vss sg13g2_inv_4            $ drives the 100 fF OUT load
xndum ndx lda vddl vddl vss sg13g2_nand2_2    $ balances the latch load

* WIRE LOADS
cx1 x1 vss 2f
cx2 x2 vss 2f
clda lda vss 3f
cldb ldb vss 3f
cnd nd vss 2f

.ends hr_outbuf
