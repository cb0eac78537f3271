homrail offset: trip points up and down at three common modes, one mismatch sample a run
.include ../spice/homrail.spice

* SUPPLIES
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})

* BIAS REFERENCE
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p

* CONTROLS
ven en_s 0 pwl(0 0 0.5u 0 0.501u {vddl})
ren en_s en 50
vtm tm_s 0 0
rtm tm_s tm 50

* INPUTS
* Each common mode gets a slow ramp of -40 to +40 mV and back (0.05 mV/ns), so the
* delay moves each trip point by under 0.5 mV and cancels in their mean.
.param vlo=0.1 vmid={vdd/2} vhi={vdd-0.1}
bcm cm 0 v = pwl(time, 0, vlo, 5.2u, vlo, 5.4u, vmid, 9.1u, vmid, 9.3u, vhi, 13.5u, vhi)
bvid vid 0 v = pwl(time, 0, -0.04, 2.0u, -0.04, 3.6u, 0.04, 5.2u, -0.04, 5.9u, -0.04,
+ 7.5u, 0.04, 9.1u, -0.04, 9.8u, -0.04, 11.4u, 0.04, 13.0u, -0.04, 13.5u, -0.04)
bsp sp 0 v = v(cm) + v(vid)/2
bsn sn 0 v = v(cm) - v(vid)/2
rsp sp inp 1k
rsn sn inn 1k

* MACRO
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

.control
save v(inp) v(inn) v(out) v(vddl)
tran 1n 13.2u 0 5n

let vdiff = v(inp) - v(inn)
let half = v(vddl)[length(v(vddl)) - 1]/2
meas tran up_lo find vdiff when v(out)=$&half rise=1 td=1.9u
meas tran down_lo find vdiff when v(out)=$&half fall=1 td=3.6u
meas tran up_mid find vdiff when v(out)=$&half rise=1 td=5.8u
meas tran down_mid find vdiff when v(out)=$&half fall=1 td=7.5u
meas tran up_hi find vdiff when v(out)=$&half rise=1 td=9.7u
meas tran down_hi find vdiff when v(out)=$&half fall=1 td=11.4u

let vos_lo_mv = 1e3*(up_lo + down_lo)/2
let vos_mid_mv = 1e3*(up_mid + down_mid)/2
let vos_hi_mv = 1e3*(up_hi + down_hi)/2
* The up and down trip points differ only through the delay on the ramp. The comparator has
* no hysteresis.
let split_lo_mv = 1e3*(up_lo - down_lo)
let split_mid_mv = 1e3*(up_mid - down_mid)
let split_hi_mv = 1e3*(up_hi - down_hi)
echo "vos_lo_mv = $&vos_lo_mv"
echo "vos_mid_mv = $&vos_mid_mv"
echo "vos_hi_mv = $&vos_hi_mv"
echo "split_lo_mv = $&split_lo_mv"
echo "split_mid_mv = $&split_mid_mv"
echo "split_hi_mv = $&split_hi_mv"

* LARGEST NOMINAL OFFSET
* Picked pairwise, since compose would read a list of negative values as one subtraction.
let vos_abs_lo = abs(vos_lo_mv)
let vos_abs_mid = abs(vos_mid_mv)
let vos_abs_hi = abs(vos_hi_mv)
let vos_abs_lm = (vos_abs_lo gt vos_abs_mid) * vos_abs_lo + (vos_abs_lo le vos_abs_mid) * vos_abs_mid
let vos_sys_max_mv = (vos_abs_lm gt vos_abs_hi) * vos_abs_lm + (vos_abs_lm le vos_abs_hi) * vos_abs_hi
echo "vos_sys_max_mv = $&vos_sys_max_mv"
.endc
.end
