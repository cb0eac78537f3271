homrail recovery: overload and common-mode jumps followed by a 20 mV decision

.include ../spice/homrail.spice

.param vl=0.1 vm={vdd/2} vh={vdd-0.1}

* SUPPLIES AND CONTROL
vvdd vdd 0 pwl(0 0 100n {vdd})
vvddl vddl 0 pwl(0 0 100n {vddl})
ven en_s 0 pwl(0 0 100n 0 100.2n {vddl})
ren en_s en 50
vtm tm_s 0 0
rtm tm_s tm 50

* BIAS CURRENT
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p

* INPUTS
* Eight overloads with one input at a rail, each followed by 20 mV the other way, then 100 mV of
* underdrive for 60 ns and the same 20 mV step again as the plain reference. The first overload
* lasts 500 ns so that the enable has settled, the others 200 ns. Then four common-mode jumps
* between 0.1 V and VDD - 0.1 V with 100 mV held, and 20 mV the other way 30 ns after the jump.
vsp inp_s 0 pwl(0n 0 600n 0 600.2n {vh+0.02} 640n {vh+0.02} 640.2n {vh-0.1} 700n {vh-0.1} 700.2n {vh+0.02}
+ 740n {vh+0.02} 740.2n {vh} 940n {vh} 940.2n {vh} 1080n {vh} 1080.2n {vdd} 1280n {vdd}
+ 1280.2n {vl-0.02} 1320n {vl-0.02} 1320.2n {vl+0.1} 1380n {vl+0.1} 1380.2n {vl-0.02}
+ 1420n {vl-0.02} 1420.2n {vl} 1620n {vl} 1620.2n {vl} 1760n {vl} 1760.2n 0 1960n 0
+ 1960.2n {vm+0.02} 2000n {vm+0.02} 2000.2n {vm-0.1} 2060n {vm-0.1} 2060.2n {vm+0.02}
+ 2100n {vm+0.02} 2100.2n {vm} 2300n {vm} 2300.2n {vm} 2440n {vm} 2440.2n {vdd} 2640n {vdd}
+ 2640.2n {vm-0.02} 2680n {vm-0.02} 2680.2n {vm+0.1} 2740n {vm+0.1} 2740.2n {vm-0.02}
+ 2780n {vm-0.02} 2780.2n {vm} 2980n {vm} 2980.2n {vm} 3120n {vm} 3120.2n {vl-0.05}
+ 3270n {vl-0.05} 3270.2n {vh-0.05} 3300n {vh-0.05} 3300.2n {vh+0.01} 3340n {vh+0.01}
+ 3340.2n {vl+0.05} 3490n {vl+0.05} 3490.2n {vh+0.05} 3520n {vh+0.05} 3520.2n {vh-0.01}
+ 3560n {vh-0.01} 3560.2n {vh-0.05} 3710n {vh-0.05} 3710.2n {vl-0.05} 3740n {vl-0.05}
+ 3740.2n {vl+0.01} 3780n {vl+0.01} 3780.2n {vh+0.05} 3930n {vh+0.05} 3930.2n {vl+0.05}
+ 3960n {vl+0.05} 3960.2n {vl-0.01} 4000n {vl-0.01})
vsn inn_s 0 pwl(0n {vh} 600n {vh} 600.2n {vh} 740n {vh} 740.2n 0 940n 0 940.2n {vh+0.02} 980n {vh+0.02}
+ 980.2n {vh-0.1} 1040n {vh-0.1} 1040.2n {vh+0.02} 1080n {vh+0.02} 1080.2n {vl} 1280n {vl}
+ 1280.2n {vl} 1420n {vl} 1420.2n {vdd} 1620n {vdd} 1620.2n {vl-0.02} 1660n {vl-0.02}
+ 1660.2n {vl+0.1} 1720n {vl+0.1} 1720.2n {vl-0.02} 1760n {vl-0.02} 1760.2n {vm} 1960n {vm}
+ 1960.2n {vm} 2100n {vm} 2100.2n 0 2300n 0 2300.2n {vm+0.02} 2340n {vm+0.02} 2340.2n {vm-0.1}
+ 2400n {vm-0.1} 2400.2n {vm+0.02} 2440n {vm+0.02} 2440.2n {vm} 2640n {vm} 2640.2n {vm} 2780n {vm}
+ 2780.2n {vdd} 2980n {vdd} 2980.2n {vm-0.02} 3020n {vm-0.02} 3020.2n {vm+0.1} 3080n {vm+0.1}
+ 3080.2n {vm-0.02} 3120n {vm-0.02} 3120.2n {vl+0.05} 3270n {vl+0.05} 3270.2n {vh+0.05}
+ 3300n {vh+0.05} 3300.2n {vh-0.01} 3340n {vh-0.01} 3340.2n {vl-0.05} 3490n {vl-0.05}
+ 3490.2n {vh-0.05} 3520n {vh-0.05} 3520.2n {vh+0.01} 3560n {vh+0.01} 3560.2n {vh+0.05}
+ 3710n {vh+0.05} 3710.2n {vl+0.05} 3740n {vl+0.05} 3740.2n {vl-0.01} 3780n {vl-0.01}
+ 3780.2n {vh-0.05} 3930n {vh-0.05} 3930.2n {vl-0.05} 3960n {vl-0.05} 3960.2n {vl+0.01}
+ 4000n {vl+0.01})
rsp inp_s inp 1k
rsn inn_s inn 1k

* COMPARATOR
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

.control
save v(inp) v(inn) v(out) v(vddl)
tran 0.1n 4000n
let vin = v(inp) - v(inn)
meas tran vddl_set find v(vddl) at=300n
let vhalf = vddl_set / 2

* OVERLOADS AND PLAIN STEPS
meas tran in_ov_hi_rise when vin=0 rise=1 td=599n
meas tran out_ov_hi_rise when v(out)=$&vhalf rise=1 td=599n
meas tran in_pl_hi_rise when vin=0 rise=1 td=699n
meas tran out_pl_hi_rise when v(out)=$&vhalf rise=1 td=699n
meas tran in_ov_hi_fall when vin=0 fall=1 td=939n
meas tran out_ov_hi_fall when v(out)=$&vhalf fall=1 td=939n
meas tran in_pl_hi_fall when vin=0 fall=1 td=1039n
meas tran out_pl_hi_fall when v(out)=$&vhalf fall=1 td=1039n
meas tran in_ov_lo_fall when vin=0 fall=1 td=1279n
meas tran out_ov_lo_fall when v(out)=$&vhalf fall=1 td=1279n
meas tran in_pl_lo_fall when vin=0 fall=1 td=1379n
meas tran out_pl_lo_fall when v(out)=$&vhalf fall=1 td=1379n
meas tran in_ov_lo_rise when vin=0 rise=1 td=1619n
meas tran out_ov_lo_rise when v(out)=$&vhalf rise=1 td=1619n
meas tran in_pl_lo_rise when vin=0 rise=1 td=1719n
meas tran out_pl_lo_rise when v(out)=$&vhalf rise=1 td=1719n
meas tran in_ov_mid_rise when vin=0 rise=1 td=1959n
meas tran out_ov_mid_rise when v(out)=$&vhalf rise=1 td=1959n
meas tran in_pl_mid_rise when vin=0 rise=1 td=2059n
meas tran out_pl_mid_rise when v(out)=$&vhalf rise=1 td=2059n
meas tran in_ov_mid_fall when vin=0 fall=1 td=2299n
meas tran out_ov_mid_fall when v(out)=$&vhalf fall=1 td=2299n
meas tran in_pl_mid_fall when vin=0 fall=1 td=2399n
meas tran out_pl_mid_fall when v(out)=$&vhalf fall=1 td=2399n
meas tran in_ov_midv_fall when vin=0 fall=1 td=2639n
meas tran out_ov_midv_fall when v(out)=$&vhalf fall=1 td=2639n
meas tran in_pl_midv_fall when vin=0 fall=1 td=2739n
meas tran out_pl_midv_fall when v(out)=$&vhalf fall=1 td=2739n
meas tran in_ov_midv_rise when vin=0 rise=1 td=2979n
meas tran out_ov_midv_rise when v(out)=$&vhalf rise=1 td=2979n
meas tran in_pl_midv_rise when vin=0 rise=1 td=3079n
meas tran out_pl_midv_rise when v(out)=$&vhalf rise=1 td=3079n

* COMMON-MODE JUMPS
meas tran in_cm_up_rise when vin=0 rise=1 td=3299n
meas tran out_cm_up_rise when v(out)=$&vhalf rise=1 td=3299n
meas tran in_cm_up_fall when vin=0 fall=1 td=3519n
meas tran out_cm_up_fall when v(out)=$&vhalf fall=1 td=3519n
meas tran in_cm_down_rise when vin=0 rise=1 td=3739n
meas tran out_cm_down_rise when v(out)=$&vhalf rise=1 td=3739n
meas tran in_cm_down_fall when vin=0 fall=1 td=3959n
meas tran out_cm_down_fall when v(out)=$&vhalf fall=1 td=3959n

* DELAYS
let ov_hi_rise = (out_ov_hi_rise - in_ov_hi_rise) * 1e9
let pl_hi_rise = (out_pl_hi_rise - in_pl_hi_rise) * 1e9
let ov_hi_fall = (out_ov_hi_fall - in_ov_hi_fall) * 1e9
let pl_hi_fall = (out_pl_hi_fall - in_pl_hi_fall) * 1e9
let ov_lo_fall = (out_ov_lo_fall - in_ov_lo_fall) * 1e9
let pl_lo_fall = (out_pl_lo_fall - in_pl_lo_fall) * 1e9
let ov_lo_rise = (out_ov_lo_rise - in_ov_lo_rise) * 1e9
let pl_lo_rise = (out_pl_lo_rise - in_pl_lo_rise) * 1e9
let ov_mid_rise = (out_ov_mid_rise - in_ov_mid_rise) * 1e9
let pl_mid_rise = (out_pl_mid_rise - in_pl_mid_rise) * 1e9
let ov_mid_fall = (out_ov_mid_fall - in_ov_mid_fall) * 1e9
let pl_mid_fall = (out_pl_mid_fall - in_pl_mid_fall) * 1e9
let ov_midv_fall = (out_ov_midv_fall - in_ov_midv_fall) * 1e9
let pl_midv_fall = (out_pl_midv_fall - in_pl_midv_fall) * 1e9
let ov_midv_rise = (out_ov_midv_rise - in_ov_midv_rise) * 1e9
let pl_midv_rise = (out_pl_midv_rise - in_pl_midv_rise) * 1e9
let cm_up_rise = (out_cm_up_rise - in_cm_up_rise) * 1e9
let cm_up_fall = (out_cm_up_fall - in_cm_up_fall) * 1e9
let cm_down_rise = (out_cm_down_rise - in_cm_down_rise) * 1e9
let cm_down_fall = (out_cm_down_fall - in_cm_down_fall) * 1e9
compose ov values $&ov_hi_rise $&ov_hi_fall $&ov_lo_fall $&ov_lo_rise $&ov_mid_rise $&ov_mid_fall $&ov_midv_fall $&ov_midv_rise
compose cm values $&cm_up_rise $&cm_up_fall $&cm_down_rise $&cm_down_fall
let overload_max = vecmax(ov)
let cm_jump_max = vecmax(cm)

* AGAINST THE PLAIN STEP
let r_hi_rise = ov_hi_rise / pl_hi_rise
let r_hi_fall = ov_hi_fall / pl_hi_fall
let r_lo_fall = ov_lo_fall / pl_lo_fall
let r_lo_rise = ov_lo_rise / pl_lo_rise
let r_mid_rise = ov_mid_rise / pl_mid_rise
let r_mid_fall = ov_mid_fall / pl_mid_fall
let r_midv_fall = ov_midv_fall / pl_midv_fall
let r_midv_rise = ov_midv_rise / pl_midv_rise
compose ratios values $&r_hi_rise $&r_hi_fall $&r_lo_fall $&r_lo_rise $&r_mid_rise $&r_mid_fall $&r_midv_fall $&r_midv_rise
let overload_ratio = vecmax(ratios)

* FIGURES
echo "ov_hi_rise_ns = $&ov_hi_rise"
echo "pl_hi_rise_ns = $&pl_hi_rise"
echo "ov_hi_fall_ns = $&ov_hi_fall"
echo "pl_hi_fall_ns = $&pl_hi_fall"
echo "ov_lo_fall_ns = $&ov_lo_fall"
echo "pl_lo_fall_ns = $&pl_lo_fall"
echo "ov_lo_rise_ns = $&ov_lo_rise"
echo "pl_lo_rise_ns = $&pl_lo_rise"
echo "ov_mid_rise_ns = $&ov_mid_rise"
echo "pl_mid_rise_ns = $&pl_mid_rise"
echo "ov_mid_fall_ns = $&ov_mid_fall"
echo "pl_mid_fall_ns = $&pl_mid_fall"
echo "ov_midv_fall_ns = $&ov_midv_fall"
echo "pl_midv_fall_ns = $&pl_midv_fall"
echo "ov_midv_rise_ns = $&ov_midv_rise"
echo "pl_midv_rise_ns = $&pl_midv_rise"
echo "cm_up_rise_ns = $&cm_up_rise"
echo "cm_up_fall_ns = $&cm_up_fall"
echo "cm_down_rise_ns = $&cm_down_rise"
echo "cm_down_fall_ns = $&cm_down_fall"
echo "overload_max_ns = $&overload_max"
echo "overload_ratio = $&overload_ratio"
echo "cm_jump_max_ns = $&cm_jump_max"

.endc

.end
