homrail model: output path and enable of the whole comparator at mid-rail

* SUPPLIES AND CONTROL
vvdd vdd 0 pwl(0 0 100n {vdd})
vvddl vddl 0 pwl(0 0 100n {vddl})
ven en_s 0 pwl(0 0 150n 0 150.2n {vddl})
ren en_s en 50
vtm tm_s 0 0
rtm tm_s tm 50

* BIAS CURRENT
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p

* INPUTS
* vdiff is the differential input at the sources: +20 mV for the enable, then steps of 3, 10,
* 50 and 200 mV each way from 560 ns, every one after 100 mV the other way.
vcm cm 0 {vdd/2}
vdiff d 0 pwl(0 0.02 500n 0.02 500.2n -0.1 560n -0.1 560.2n 0.003 620n 0.003 620.2n 0.1
+ 680n 0.1 680.2n -0.003 740n -0.003 740.2n -0.1 800n -0.1 800.2n 0.01 860n 0.01 860.2n 0.1
+ 920n 0.1 920.2n -0.01 980n -0.01 980.2n -0.1 1040n -0.1 1040.2n 0.05 1100n 0.05 1100.2n 0.1
+ 1160n 0.1 1160.2n -0.05 1220n -0.05 1220.2n -0.1 1280n -0.1 1280.2n 0.2 1340n 0.2 1340.2n 0.1
+ 1400n 0.1 1400.2n -0.2 1460n -0.2 1460.2n -0.1)
esp inp_s cm d 0 0.5
esn inn_s cm d 0 -0.5
rsp inp_s inp 1k
rsn inn_s inn 1k

* COMPARATOR
* The whole comparator, so that the enable and the output path are those the benches see.
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(xcomp.vo) v(xcomp.xfold.vm) v(xcomp.out_hv) v(out) v(en)
tran 0.05n 1500n
let vin = v(inp) - v(inn)
let vov = v(xcomp.vo) - v(xcomp.xfold.vm)
let out_hv = v(xcomp.out_hv)
wrdata model_path.dat vin vov out_hv v(out) v(en)
.endc

.end
