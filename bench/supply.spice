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
* Six states of 1.5 us: (0.1 V, VDD/2, VDD - 0.1 V) x (+20 mV, -20 mV). Then twelve overload
* states of 1.2 us from 12 us, each input at either rail with the other at 0.1 V, VDD/2 and
* VDD - 0.1 V: INP at 0 V, INP at VDD, INN at 0 V, INN at VDD.
.param vlo=0.1 vmid={vdd/2} vhi={vdd-0.1}
vsp sp 0 pwl(0u {vlo+0.01} 4.5u {vlo+0.01} 4.6u {vlo-0.01} 6u {vlo-0.01} 6.1u {vmid+0.01} 7.5u {vmid+0.01}
+ 7.6u {vmid-0.01} 9u {vmid-0.01} 9.1u {vhi+0.01} 10.5u {vhi+0.01} 10.6u {vhi-0.01} 12u {vhi-0.01}
+ 12.1u 0 13.2u 0 13.3u 0 14.4u 0 14.5u 0 15.6u 0
+ 15.7u {vdd} 16.8u {vdd} 16.9u {vdd} 18u {vdd} 18.1u {vdd} 19.2u {vdd}
+ 19.3u {vlo} 20.4u {vlo} 20.5u {vmid} 21.6u {vmid} 21.7u {vhi} 22.8u {vhi}
+ 22.9u {vlo} 24u {vlo} 24.1u {vmid} 25.2u {vmid} 25.3u {vhi} 26.4u {vhi})
vsn sn 0 pwl(0u {vlo-0.01} 4.5u {vlo-0.01} 4.6u {vlo+0.01} 6u {vlo+0.01} 6.1u {vmid-0.01} 7.5u {vmid-0.01}
+ 7.6u {vmid+0.01} 9u {vmid+0.01} 9.1u {vhi-0.01} 10.5u {vhi-0.01} 10.6u {vhi+0.01} 12u {vhi+0.01}
+ 12.1u {vlo} 13.2u {vlo} 13.3u {vmid} 14.4u {vmid} 14.5u {vhi} 15.6u {vhi}
+ 15.7u {vlo} 16.8u {vlo} 16.9u {vmid} 18u {vmid} 18.1u {vhi} 19.2u {vhi}
+ 19.3u 0 20.4u 0 20.5u 0 21.6u 0 21.7u 0 22.8u 0
+ 22.9u {vdd} 24u {vdd} 24.1u {vdd} 25.2u {vdd} 25.3u {vdd} 26.4u {vdd})
vinp sp sp1 0
vinn sn sn1 0
rsp sp1 inp 1k
rsn sn1 inn 1k

* MACRO
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

.control
save vvdd#branch vvddl#branch vinp#branch vinn#branch v(out)
tran 1n 26.4u 0 5n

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

* OVERLOAD STATES
meas tran idd_inp0_lo avg itotal from=12.7u to=13.1u
meas tran idd_inp0_mid avg itotal from=13.9u to=14.3u
meas tran idd_inp0_hi avg itotal from=15.1u to=15.5u
meas tran idd_inpvdd_lo avg itotal from=16.3u to=16.7u
meas tran idd_inpvdd_mid avg itotal from=17.5u to=17.9u
meas tran idd_inpvdd_hi avg itotal from=18.7u to=19.1u
meas tran idd_inn0_lo avg itotal from=19.9u to=20.3u
meas tran idd_inn0_mid avg itotal from=21.1u to=21.5u
meas tran idd_inn0_hi avg itotal from=22.3u to=22.7u
meas tran idd_innvdd_lo avg itotal from=23.5u to=23.9u
meas tran idd_innvdd_mid avg itotal from=24.7u to=25.1u
meas tran idd_innvdd_hi avg itotal from=25.9u to=26.3u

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
let ov = vector(12)
let ov[0] = idd_inp0_lo
let ov[1] = idd_inp0_mid
let ov[2] = idd_inp0_hi
let ov[3] = idd_inpvdd_lo
let ov[4] = idd_inpvdd_mid
let ov[5] = idd_inpvdd_hi
let ov[6] = idd_inn0_lo
let ov[7] = idd_inn0_mid
let ov[8] = idd_inn0_hi
let ov[9] = idd_innvdd_lo
let ov[10] = idd_innvdd_mid
let ov[11] = idd_innvdd_hi
let idd_overload_ua = vecmax(ov)*1e6
compose every values $&idd_ua $&idd_overload_ua
let idd_worst_ua = vecmax(every)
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
let inp0_lo_ua = idd_inp0_lo*1e6
let inp0_mid_ua = idd_inp0_mid*1e6
let inp0_hi_ua = idd_inp0_hi*1e6
let inpvdd_lo_ua = idd_inpvdd_lo*1e6
let inpvdd_mid_ua = idd_inpvdd_mid*1e6
let inpvdd_hi_ua = idd_inpvdd_hi*1e6
let inn0_lo_ua = idd_inn0_lo*1e6
let inn0_mid_ua = idd_inn0_mid*1e6
let inn0_hi_ua = idd_inn0_hi*1e6
let innvdd_lo_ua = idd_innvdd_lo*1e6
let innvdd_mid_ua = idd_innvdd_mid*1e6
let innvdd_hi_ua = idd_innvdd_hi*1e6
echo "idd_inp0_lo_ua = $&inp0_lo_ua"
echo "idd_inp0_mid_ua = $&inp0_mid_ua"
echo "idd_inp0_hi_ua = $&inp0_hi_ua"
echo "idd_inpvdd_lo_ua = $&inpvdd_lo_ua"
echo "idd_inpvdd_mid_ua = $&inpvdd_mid_ua"
echo "idd_inpvdd_hi_ua = $&inpvdd_hi_ua"
echo "idd_inn0_lo_ua = $&inn0_lo_ua"
echo "idd_inn0_mid_ua = $&inn0_mid_ua"
echo "idd_inn0_hi_ua = $&inn0_hi_ua"
echo "idd_innvdd_lo_ua = $&innvdd_lo_ua"
echo "idd_innvdd_mid_ua = $&innvdd_mid_ua"
echo "idd_innvdd_hi_ua = $&innvdd_hi_ua"
echo "idd_overload_ua = $&idd_overload_ua"
echo "idd_worst_ua = $&idd_worst_ua"
echo "out_lo_pos_v = $&out_lo_pos"
echo "out_hi_neg_v = $&out_hi_neg"
.endc
.end
