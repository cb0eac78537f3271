homrail supply: settled current in normal mode at each common mode and output state
.include ../spice/homrail.spice

* SUPPLIES
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})

* BIAS REFERENCE
* IBIAS is drawn from vdd, so the vdd source carries it too.
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p

* CONTROLS
ven en_s 0 pwl(0 0 1.5u 0 1.501u {vddl})
ren en_s en 50
vtm tm_s 0 0
rtm tm_s tm 50

* INPUTS
* Six states of 1.5 us: (0.1 V, VDD/2, VDD - 0.1 V) x (+20 mV, -20 mV).
.param vlo=0.1 vmid={vdd/2} vhi={vdd-0.1}
bcm cm 0 v = pwl(time, 0, vlo, 6u, vlo, 6.1u, vmid, 9u, vmid, 9.1u, vhi, 13u, vhi)
bvid vid 0 v = pwl(time, 0, 0.02, 4.5u, 0.02, 4.6u, -0.02, 6u, -0.02, 6.1u, 0.02, 7.5u, 0.02,
+ 7.6u, -0.02, 9u, -0.02, 9.1u, 0.02, 10.5u, 0.02, 10.6u, -0.02, 13u, -0.02)
bsp sp 0 v = v(cm) + v(vid)/2
bsn sn 0 v = v(cm) - v(vid)/2
vinp sp sp1 0
vinn sn sn1 0
rsp sp1 inp 1k
rsn sn1 inn 1k

* MACRO
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

.control
save vvdd#branch vvddl#branch vinp#branch vinn#branch v(out)
tran 1n 12u 0 5n

let itotal = -(vvdd#branch + vvddl#branch)
meas tran idd_lo_pos avg itotal from=4.1u to=4.5u
meas tran idd_lo_neg avg itotal from=5.6u to=6.0u
meas tran idd_mid_pos avg itotal from=7.1u to=7.5u
meas tran idd_mid_neg avg itotal from=8.6u to=9.0u
meas tran idd_hi_pos avg itotal from=10.1u to=10.5u
meas tran idd_hi_neg avg itotal from=11.6u to=12.0u
meas tran inn_lo_pos avg vinn#branch from=4.1u to=4.5u
meas tran inn_lo_neg avg vinn#branch from=5.6u to=6.0u
meas tran inn_mid_pos avg vinn#branch from=7.1u to=7.5u
meas tran inn_mid_neg avg vinn#branch from=8.6u to=9.0u
meas tran inn_hi_pos avg vinn#branch from=10.1u to=10.5u
meas tran inn_hi_neg avg vinn#branch from=11.6u to=12.0u
meas tran out_lo_pos avg v(out) from=4.1u to=4.5u
meas tran out_hi_neg avg v(out) from=11.6u to=12.0u

let idd = vector(6)
let idd[0] = idd_lo_pos
let idd[1] = idd_lo_neg
let idd[2] = idd_mid_pos
let idd[3] = idd_mid_neg
let idd[4] = idd_hi_pos
let idd[5] = idd_hi_neg
let idd_ua = vecmax(idd)*1e6
let inn = vector(6)
let inn[0] = abs(inn_lo_pos)
let inn[1] = abs(inn_lo_neg)
let inn[2] = abs(inn_mid_pos)
let inn[3] = abs(inn_mid_neg)
let inn[4] = abs(inn_hi_pos)
let inn[5] = abs(inn_hi_neg)
let inn_na = vecmax(inn)*1e9
let lo_pos_ua = idd_lo_pos*1e6
let lo_neg_ua = idd_lo_neg*1e6
let mid_pos_ua = idd_mid_pos*1e6
let mid_neg_ua = idd_mid_neg*1e6
let hi_pos_ua = idd_hi_pos*1e6
let hi_neg_ua = idd_hi_neg*1e6
echo "idd_ua = $&idd_ua"
echo "idd_lo_pos_ua = $&lo_pos_ua"
echo "idd_lo_neg_ua = $&lo_neg_ua"
echo "idd_mid_pos_ua = $&mid_pos_ua"
echo "idd_mid_neg_ua = $&mid_neg_ua"
echo "idd_hi_pos_ua = $&hi_pos_ua"
echo "idd_hi_neg_ua = $&hi_neg_ua"
echo "inn_max_na = $&inn_na"
echo "out_lo_pos_v = $&out_lo_pos"
echo "out_hi_neg_v = $&out_hi_neg"
.endc
.end
