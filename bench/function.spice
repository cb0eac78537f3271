homrail function: power-up, enable and a converter-like triangle at three common modes
.include ../spice/homrail.spice

* SUPPLIES
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})

* BIAS REFERENCE
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p

* CONTROLS
ven en_s 0 pwl(0 0 3u 0 3.001u {vddl})
ren en_s en 50
vtm tm_s 0 0
rtm tm_s tm 50

* INPUTS
* The common mode moves only while vid sits at -100 mV, so no decision is due then.
.param vlo=0.1 vmid={vdd/2} vhi={vdd-0.1}
bcm cm 0 v = pwl(time, 0, vlo, 7.1u, vlo, 7.3u, vmid, 9.6u, vmid, 9.8u, vhi, 13u, vhi)
bvid vid 0 v = pwl(time, 0, 0.1, 4.6u, 0.1, 5.1u, -0.1, 5.6u, 0.1, 6.1u, -0.1, 6.6u, 0.1,
+ 7.1u, -0.1, 7.5u, -0.1, 8.0u, 0.1, 8.5u, -0.1, 9.0u, 0.1, 9.5u, -0.1, 10.0u, -0.1,
+ 10.5u, 0.1, 11.0u, -0.1, 11.5u, 0.1, 12.0u, -0.1, 13u, -0.1)
bsp sp 0 v = v(cm) + v(vid)/2
bsn sn 0 v = v(cm) - v(vid)/2
rsp sp inp 1k
rsn sn inn 1k

* MACRO
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(out) v(en)
tran 0.1n 12.5u 0 1n
wrdata function.dat v(inp) v(inn) v(out) v(en)
.endc
.end
