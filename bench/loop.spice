equalizer follower loop gain, Tian probe at lb_a/lb_b

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p
ven en_hv 0 {vdd}
venb enb_hv 0 0

* INPUTS
vcm cm 0 0.1
rp cm gp 1k
rn cm gn 1k

* FOLD
xfold ndp ndm pdp pdm vo nbias pbias ncas pcas en_hv enb_hv vdd 0 hr_fcgain

* BLOCKS
xbias ibias en_hv enb_hv nbias pbias ncas pcas vdd 0 hr_bias
xcore gp gn ndp ndm pdp pdm tailn tailp lb_a lb_b nbias pbias en_hv enb_hv vdd 0 hr_core

* TIAN PROBE
vt lb_a lb_b dc 0 ac 0
it 0 lb_a dc 0 ac 0

.control
save vdd lb_a i(vt) xcore.xgmeq.vmon
op
let vdd_v = v(vdd)
let vmid = vdd_v / 2
let vhi = vdd_v - 0.1
let vref = v(xcore.xgmeq.vmon)
set vmid = "$&vmid"
set vhi = "$&vhi"
set vref = "$&vref"

* VCM = 0.1 V
alter vcm dc = 0.1
alter vt acmag = 1
alter it acmag = 0
ac dec 20 1k 10g
alter vt acmag = 0
alter it acmag = 1
ac dec 20 1k 10g
let tlo = -1 / (1 - 1 / (2 * (ac1.i(vt) * v(lb_a) - ac1.v(lb_a) * i(vt)) + ac1.v(lb_a) + i(vt)))
let maglo = mag(tlo)
let phlo = 180 / pi * cph(tlo)
meas ac ugf_lo_hz when maglo=1 fall=1
meas ac ph_lo find phlo at=ugf_lo_hz
let pm_lo_deg = 180 + ph_lo

* VCM = VDD/2
alter vcm dc = $vmid
alter vt acmag = 1
alter it acmag = 0
ac dec 20 1k 10g
alter vt acmag = 0
alter it acmag = 1
ac dec 20 1k 10g
let tmid = -1 / (1 - 1 / (2 * (ac3.i(vt) * v(lb_a) - ac3.v(lb_a) * i(vt)) + ac3.v(lb_a) + i(vt)))
let magmid = mag(tmid)
let phmid = 180 / pi * cph(tmid)
meas ac ugf_mid_hz when magmid=1 fall=1
meas ac ph_mid find phmid at=ugf_mid_hz
let pm_mid_deg = 180 + ph_mid

* VCM = MONITOR REFERENCE
alter vcm dc = $vref
alter vt acmag = 1
alter it acmag = 0
ac dec 20 1k 10g
alter vt acmag = 0
alter it acmag = 1
ac dec 20 1k 10g
let tref = -1 / (1 - 1 / (2 * (ac5.i(vt) * v(lb_a) - ac5.v(lb_a) * i(vt)) + ac5.v(lb_a) + i(vt)))
let magref = mag(tref)
let phref = 180 / pi * cph(tref)
meas ac ugf_ref_hz when magref=1 fall=1
meas ac ph_ref find phref at=ugf_ref_hz
let pm_ref_deg = 180 + ph_ref

* VCM = VDD - 0.1 V
alter vcm dc = $vhi
alter vt acmag = 1
alter it acmag = 0
ac dec 20 1k 10g
alter vt acmag = 0
alter it acmag = 1
ac dec 20 1k 10g
let thi = -1 / (1 - 1 / (2 * (ac7.i(vt) * v(lb_a) - ac7.v(lb_a) * i(vt)) + ac7.v(lb_a) + i(vt)))
let maghi = mag(thi)
let phhi = 180 / pi * cph(thi)
meas ac ugf_hi_hz when maghi=1 fall=1
meas ac ph_hi find phhi at=ugf_hi_hz
let pm_hi_deg = 180 + ph_hi

* FIGURES
let pm_deg = min(min(ac2.pm_lo_deg, ac4.pm_mid_deg), min(ac6.pm_ref_deg, pm_hi_deg))
let dc_gain_lo = ac2.maglo[0]
let dc_gain_hi = maghi[0]
echo "pm_lo_deg = $&ac2.pm_lo_deg"
echo "pm_mid_deg = $&ac4.pm_mid_deg"
echo "pm_ref_deg = $&ac6.pm_ref_deg"
echo "pm_hi_deg = $&pm_hi_deg"
echo "pm_deg = $&pm_deg"
echo "dc_gain_lo = $&dc_gain_lo"
echo "dc_gain_hi = $&dc_gain_hi"
.endc

.end
