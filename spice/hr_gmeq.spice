* hr_gmeq: p tail, VCM monitor and square-root loop setting the n tail

.subckt hr_gmeq tailp tailn lb_a lb_b nbias pbias en_hv enb_hv vdd vss

* P TAIL
* Six unit devices, interleaved with the other pbias sources in one row.
xmi0a tailp pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ I0 = 60 uA, six unit sources
xmi0b tailp pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ 10 uA, the pbias unit, so I0 matches the other sources in the row
xmi0c tailp pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ same as xmi0b
xmi0d tailp pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ same as xmi0b
xmi0e tailp pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ same as xmi0b
xmi0f tailp pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ same as xmi0b

* MONITOR REFERENCE
xmrd vmon vmon vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ high overdrive puts vmon about 1.3 V below VDD
xmrs1 vmon nbias vr vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ two unit sinks in series, 5 uA
xmrs2 vr nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ second of the two series units that give 5 uA

* MONITOR CATCH
* The monitor gates couple tailp's jump of up to 2.5 V into vmon, which its diode cannot pull back,
* so xmcat sinks from vmon once it rises past a copy of its own level.
xmrr vrep vrep vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ copy of xmrd, sees no monitor gate
xmcr vcl vcl vrep vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=13.64u pd=13.64u  $ level shift, xmcat idles at a quarter of its density, in 4 um fingers like xmcat
xmcrs1 vcl nbias vcr vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ two unit sinks in series, 5 uA
xmcrs2 vcr nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ second of the two series units that give 5 uA
xmcat vss vcl vmon vdd sg13_hv_pmos w=12u l=0.5u ng=3 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ three 4 um fingers, 9.9 ns after the worst overload at ss_hot against 10.1 ns with one

* MONITOR SWITCH
* The monitor is split 5:1 so that only Imon/6 reaches the loop input and the loop runs at a sixth of I0.
* Drawn as AABABAA with 3 um fingers: xmmon1 five two-finger units, xmmon2 two one-finger units.
xmmon1a vss vmon tailp tailp sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u   $ 5/6 of Imon, dumped to vss
xmmon1b vss vmon tailp tailp sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u   $ same two-finger unit as xmmon1a, so the 5:1 split is set by count
xmmon1c vss vmon tailp tailp sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u   $ same as xmmon1b
xmmon1d vss vmon tailp tailp sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u   $ same as xmmon1b
xmmon1e vss vmon tailp tailp sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u   $ same as xmmon1b
xmmon2a y vmon tailp tailp sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ 1/6 of Imon, same L as the p pair
xmmon2b y vmon tailp tailp sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ same one-finger unit as xmmon2a

* LOOP INPUT SINKS
xmys y nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ I0/6, so M4 carries Ip/6 + floor
xmyf1 y nbias yf1 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ floor, three unit sinks in series, about 3 uA
xmyf2 yf1 nbias yf2 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ second of the three series units that give the 3 uA floor
xmyf3 yf2 nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ third of the three series units

* REFERENCE PAIR
* M6 and M3 are each two 0.5 um halves in an ABBA row.
xmid g6 pbias vdd vdd sg13_hv_pmos w=1.75u l=2u as=0.595p ad=0.595p ps=4.18u pd=4.18u   $ Id = 2.5 uA, quarter unit
xm6a g6 g6 vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ half of M6, same size as M3 so Id sets In
xm6b g6 g6 vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ other half of M6, ABBA with M3
xm5a lb_a g6 va va sg13_hv_pmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u      $ sets the loop constant, tuned for gm spread
xm5b lb_a g6 va va sg13_hv_pmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u      $ half of M5, ABBA with M4
xmic1 lb_a nbias xc vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ Ic = 5 uA, two unit sinks in series
xmic2 xc nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ second of the two series units that give Ic = 5 uA

* FOLLOWER SHUNT
xmiba va pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ 20 uA in two units beside the va well, covers Ic + M4 at most 13 uA
xmibb va pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ second 10 uA unit of the shunt
xmsn va lb_b vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ takes the rest, 2 to 12 uA
xmcc vss lb_b vss vss sg13_hv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ about 0.4 pF, dominant pole of the follower loop

* SQUARE-ROOT PAIR
xm4a y y va va sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ Ip/6 + floor, 3 to 13 uA, narrow so that In follows the pairs' gm law
xm4b y y va va sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ other half of M4, ABBA with M5
xm3a dn y vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ In/12 + offset, long L for square law
xm3b dn y vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ other half of M3, ABBA with M6

* N TAIL MIRROR AND CLAMP
* M3 carries a small offset more than the mirror. A larger one holds In off too long as Ip falls and
* leaves a gm dip, since the pairs run nearer moderate inversion than square law.
xmoff dn pbias vdd vdd sg13_hv_pmos w=1.75u l=7.3u as=0.595p ad=0.595p ps=4.18u pd=4.18u   $ about 0.67 uA offset, long quarter unit, sets where In starts
xmcli sn pbias vdd vdd sg13_hv_pmos w=3.5u l=2u ng=2 as=1.19p ad=1.19p ps=9.18u pd=9.18u   $ half unit, matches the clamp drop, ABBA with xmclo
xmpd dn dn sn vdd sg13_hv_pmos w=7u l=1u ng=2 as=2.38p ad=2.38p ps=15.68u pd=15.68u       $ at most 5 uA, ABBA with xmpm
xmclo so pbias vdd vdd sg13_hv_pmos w=3.5u l=2u ng=2 as=1.19p ad=1.19p ps=9.18u pd=9.18u   $ clamp, half unit, 5 uA
xmpm rn dn so vdd sg13_hv_pmos w=7u l=1u ng=2 as=2.38p ad=2.38p ps=15.68u pd=15.68u       $ same as xmpd
xmnd rn rn vss vss sg13_hv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u        $ one 1 um unit finger in each row of the tail, at most 5 uA
xmnta tailn rn vss vss sg13_hv_nmos w=13u l=2u ng=13 as=2.38p ad=2.38p ps=18.76u pd=18.76u   $ 13 times, one half in each row of the tail, clamp at 65 uA so the n pair matches the p pair at ss
xmntb tailn rn vss vss sg13_hv_nmos w=13u l=2u ng=13 as=2.38p ad=2.38p ps=18.76u pd=18.76u   $ half of the n tail, 13 unit fingers in the other row

* MIRROR CATCH
* With In at its floor dn used to rest at VDD, 1.5 V from where xmpd conducts, and In came back
* 15 ns late after a common-mode jump. xmqc holds dn just above that point instead.
xmq1 q1 q1 vdd vdd sg13_hv_pmos w=7u l=1u ng=2 as=2.38p ad=2.38p ps=15.68u pd=15.68u         $ copy of xmpd, drawn beside it in the same 3.5 um fingers
xmq2 vq vq q1 vdd sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u         $ wide, a small drop
xmqs vq nbias vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ 1.25 uA, an eighth of a unit
xmqc vss vq dn vdd sg13_hv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ long, holds dn about 0.2 V above q1 so In stays off

* N TAIL KICK
* When the inputs leave the low rail, tailp climbs for several ns before the monitor conducts.
* This MIM capacitor hands part of that edge to rn so the n tail is already rising.
xckick tailp rn cap_cmim w=7u l=7u                                                             $ about 74 fF, 10.2 ns after the worst overload at ss_hot against 10.7 ns with 37 fF

* ENABLE SWITCHES
xmxoff lb_a enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum, holds the shunt off
xmvaoff va enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum, a switch that grounds va with EN low
xmyoff y enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ minimum, holds M3 off

* END DUMMIES
* One finger of the devices beside them, with every terminal on the row's tie.
xmdsrc1 vdd vdd vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u    $ ends of the pbias sources
xmdsrc2 vdd vdd vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u    $ same as xmdsrc1
xmdsrc3 vdd vdd vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u    $ end of the shunt sources, beside the va well
xmdmon1 tailp tailp tailp tailp sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ ends of the monitor pair
xmdmon2 tailp tailp tailp tailp sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ same as xmdmon1
xmdva1 va va va va sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ ends of M4 and M5
xmdva2 va va va va sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ same as xmdva1
xmdsnk1 vss vss vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ ends of the nbias sinks
xmdsnk2 vss vss vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ same as xmdsnk1
xmdm3a vss vss vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ ends of M3 and M6
xmdm3b vss vss vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ same as xmdm3a
xmdnt1 vss vss vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ ends of the n tail mirror, one unit finger
xmdnt2 vss vss vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ same as xmdnt1
xmdnt3 vss vss vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ same as xmdnt1, lower row
xmdnt4 vss vss vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ same as xmdnt1, lower row
xmdpd1 vdd vdd vdd vdd sg13_hv_pmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u          $ ends of xmpd and xmpm, one half finger
xmdpd2 vdd vdd vdd vdd sg13_hv_pmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u          $ same as xmdpd1

.ends hr_gmeq
