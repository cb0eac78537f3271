homrail enable: output valid after EN rises, +-20 mV at three common modes
.include ../spice/homrail.spice

* CASE
.param vsel=0 vidv=0.02
.param vcmv={vsel == 0 ? 0.1 : (vsel == 1 ? vdd/2 : vdd - 0.1)}

* SUPPLIES
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})

* BIAS REFERENCE
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p

* CONTROLS
ven en_s 0 pwl(0 0 2u 0 2.001u {vddl})
ren en_s en 50
vtm tm_s 0 0
rtm tm_s tm 50

* INPUTS
vsp sp 0 {vcmv + vidv/2}
vsn sn 0 {vcmv - vidv/2}
rsp sp inp 1k
rsn sn inn 1k

* MACRO
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

.control
set wr_singlescale
set wr_vecnames
save v(en) v(out)

alterparam vsel=0
alterparam vidv=0.02
reset
tran 0.5n 3.5u 0 2n
wrdata enable_lo_pos.dat v(en) v(out)
destroy all

alterparam vidv=-0.02
reset
tran 0.5n 3.5u 0 2n
wrdata enable_lo_neg.dat v(en) v(out)
destroy all

alterparam vsel=1
alterparam vidv=0.02
reset
tran 0.5n 3.5u 0 2n
wrdata enable_mid_pos.dat v(en) v(out)
destroy all

alterparam vidv=-0.02
reset
tran 0.5n 3.5u 0 2n
wrdata enable_mid_neg.dat v(en) v(out)
destroy all

alterparam vsel=2
alterparam vidv=0.02
reset
tran 0.5n 3.5u 0 2n
wrdata enable_hi_pos.dat v(en) v(out)
destroy all

alterparam vidv=-0.02
reset
tran 0.5n 3.5u 0 2n
wrdata enable_hi_neg.dat v(en) v(out)
.endc
.end
