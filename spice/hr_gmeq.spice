* hr_gmeq: p tail, VCM monitor and square-root loop setting the n tail

.subckt hr_gmeq tailp tailn lb_a lb_b nbias pbias en_hv enb_hv vdd vss

* P TAIL
xmi0 tailp pbias vdd vdd sg13_hv_pmos w=42u l=2u as=14.28p ad=14.28p ps=84.68u pd=84.68u   $ I0 = 60 uA, six unit sources

* MONITOR REFERENCE
xmrd vmon vmon vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ high overdrive puts vmon about 1.3 V below VDD
xmrs1 vmon nbias vr vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ two unit sinks in series, 5 uA
xmrs2 vr nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ unit device

* MONITOR SWITCH
* The monitor is split 5:1 so that only Imon/6 reaches the loop input and the loop runs at a sixth of I0.
xmmon1 vss vmon tailp tailp sg13_hv_pmos w=30u l=0.5u as=10.2p ad=10.2p ps=60.68u pd=60.68u   $ 5/6 of Imon, dumped to vss
xmmon2 y vmon tailp tailp sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u      $ 1/6 of Imon, same L as the p pair

* LOOP INPUT SINKS
xmys y nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ I0/6, so M4 carries Ip/6 + floor
xmyf1 y nbias yf1 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ floor, three unit sinks in series, about 3 uA
xmyf2 yf1 nbias yf2 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ unit device
xmyf3 yf2 nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ unit device

* REFERENCE PAIR
xmid g6 pbias vdd vdd sg13_hv_pmos w=1.75u l=2u as=0.595p ad=0.595p ps=4.18u pd=4.18u   $ Id = 2.5 uA, quarter unit
xm6 g6 g6 vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ same as M3
xm5 lb_a g6 va va sg13_hv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u         $ sets the loop constant, tuned for gm spread
xmic1 lb_a nbias xc vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ Ic = 5 uA, two unit sinks in series
xmic2 xc nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ unit device

* FOLLOWER SHUNT
xmib va pbias vdd vdd sg13_hv_pmos w=14u l=2u as=4.76p ad=4.76p ps=28.68u pd=28.68u    $ 20 uA, covers Ic + M4 at most 13 uA
xmsn va lb_b vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ takes the rest, 2 to 12 uA
xmcc vss lb_b vss vss sg13_hv_nmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u      $ about 0.4 pF, dominant pole of the follower loop

* SQUARE-ROOT PAIR
xm4 y y va va sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ Ip/6 + floor, 3 to 13 uA, narrow so that In follows the pairs' gm law
xm3 dn y vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ In/12 + offset, long L for square law

* N TAIL MIRROR AND CLAMP
* M3 carries a small offset more than the mirror. A larger one holds In off too long as Ip falls and
* leaves a gm dip, since the pairs run nearer moderate inversion than square law.
xmoff dn pbias vdd vdd sg13_hv_pmos w=1.75u l=7u as=0.595p ad=0.595p ps=4.18u pd=4.18u   $ about 0.7 uA offset, long quarter unit, sets where In starts
xmcli sn pbias vdd vdd sg13_hv_pmos w=3.5u l=2u as=1.19p ad=1.19p ps=7.68u pd=7.68u      $ half unit, matches the clamp drop
xmpd dn dn sn vdd sg13_hv_pmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u            $ at most 5 uA
xmclo so pbias vdd vdd sg13_hv_pmos w=3.5u l=2u as=1.19p ad=1.19p ps=7.68u pd=7.68u      $ clamp, half unit, 5 uA
xmpm rn dn so vdd sg13_hv_pmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u            $ same as xmpd
xmnd rn rn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ unit geometry, at most 5 uA
xmnt tailn rn vss vss sg13_hv_nmos w=26u l=2u as=8.84p ad=8.84p ps=52.68u pd=52.68u       $ 13 times, puts the clamp at 65 uA so the n pair matches the p pair at ss

* ENABLE SWITCHES
xmxoff lb_a enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum, holds the shunt off
xmvaoff va enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ minimum
xmyoff y enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ minimum, holds M3 off

* WIRE LOADS
cva va vss 5f
cy y vss 5f
cx lb_a vss 3f
cvmon vmon vss 5f
cdn dn vss 3f
crn rn vss 5f

.ends hr_gmeq
