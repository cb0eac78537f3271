homrail model: transistors on the delay bench's steps at three common modes

.param vcm_lo=0.1 vcm_mid={vdd/2} vcm_hi={vdd-0.1}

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
* The delay bench's steps: 150 ns of underdrive at each common mode, the rising edge, then the
* falling edge 200 ns later. Then at mid-rail, 5 mV and 100 mV each way after 100 mV the other
* way, and ramps of 1 mV/ns from -100 to +100 mV and back.
vsp inp_s 0 pwl(0n {vcm_lo-0.05} 650n {vcm_lo-0.05} 650.2n {vcm_lo+0.01} 750n {vcm_lo+0.01} 750.2n {vcm_lo+0.05} 850n {vcm_lo+0.05}
+ 850.2n {vcm_lo-0.01} 950n {vcm_lo-0.01} 960n {vcm_mid-0.05} 1100n {vcm_mid-0.05} 1100.2n {vcm_mid+0.01} 1200n {vcm_mid+0.01}
+ 1200.2n {vcm_mid+0.05} 1300n {vcm_mid+0.05} 1300.2n {vcm_mid-0.01} 1400n {vcm_mid-0.01} 1410n {vcm_hi-0.05} 1550n {vcm_hi-0.05}
+ 1550.2n {vcm_hi+0.01} 1650n {vcm_hi+0.01} 1650.2n {vcm_hi+0.05} 1750n {vcm_hi+0.05} 1750.2n {vcm_hi-0.01}
+ 1850n {vcm_hi-0.01} 1860n {vcm_mid-0.05} 2000n {vcm_mid-0.05} 2000.2n {vcm_mid+0.0025}
+ 2080n {vcm_mid+0.0025} 2080.2n {vcm_mid+0.05} 2160n {vcm_mid+0.05} 2160.2n {vcm_mid-0.0025}
+ 2240n {vcm_mid-0.0025} 2240.2n {vcm_mid-0.05} 2320n {vcm_mid-0.05} 2320.2n {vcm_mid+0.05}
+ 2400n {vcm_mid+0.05} 2400.2n {vcm_mid-0.05} 2480n {vcm_mid-0.05} 2680n {vcm_mid+0.05}
+ 2720n {vcm_mid+0.05} 2920n {vcm_mid-0.05})
vsn inn_s 0 pwl(0n {vcm_lo+0.05} 650n {vcm_lo+0.05} 650.2n {vcm_lo-0.01} 750n {vcm_lo-0.01} 750.2n {vcm_lo-0.05} 850n {vcm_lo-0.05}
+ 850.2n {vcm_lo+0.01} 950n {vcm_lo+0.01} 960n {vcm_mid+0.05} 1100n {vcm_mid+0.05} 1100.2n {vcm_mid-0.01} 1200n {vcm_mid-0.01}
+ 1200.2n {vcm_mid-0.05} 1300n {vcm_mid-0.05} 1300.2n {vcm_mid+0.01} 1400n {vcm_mid+0.01} 1410n {vcm_hi+0.05} 1550n {vcm_hi+0.05}
+ 1550.2n {vcm_hi-0.01} 1650n {vcm_hi-0.01} 1650.2n {vcm_hi-0.05} 1750n {vcm_hi-0.05} 1750.2n {vcm_hi+0.01}
+ 1850n {vcm_hi+0.01} 1860n {vcm_mid+0.05} 2000n {vcm_mid+0.05} 2000.2n {vcm_mid-0.0025}
+ 2080n {vcm_mid-0.0025} 2080.2n {vcm_mid-0.05} 2160n {vcm_mid-0.05} 2160.2n {vcm_mid+0.0025}
+ 2240n {vcm_mid+0.0025} 2240.2n {vcm_mid+0.05} 2320n {vcm_mid+0.05} 2320.2n {vcm_mid-0.05}
+ 2400n {vcm_mid-0.05} 2400.2n {vcm_mid+0.05} 2480n {vcm_mid+0.05} 2680n {vcm_mid-0.05}
+ 2720n {vcm_mid-0.05} 2920n {vcm_mid+0.05})
rsp inp_s inp 1k
rsn inn_s inn 1k

* COMPARATOR
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(out) v(vdd) v(vddl) v(en)
tran 0.05n 2960n
let vin = v(inp) - v(inn)
wrdata model_tran.dat vin v(out) v(vdd) v(vddl) v(en) v(inp) v(inn)
.endc

.end
