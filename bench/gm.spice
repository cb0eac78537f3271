gm spread of hr_inpairs with hr_gmeq over VCM

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p
ven en_hv 0 {vdd}
venb enb_hv 0 0

* INPUTS
vcm cm 0 0
vdp pin cm 0.5m
vdn cm nin 0.5m
rp pin gp 1k
rn nin gn 1k

* FOLD
* Zero-volt sources between the pair drains and the fold nodes read the pair currents.
vndp ndp_p ndp 0
vndm ndm_p ndm 0
vpdp pdp_p pdp 0
vpdm pdm_p pdm 0
xfold ndp ndm pdp pdm vo nbias pbias ncas pcas en_hv enb_hv vdd 0 hr_fcgain

* BLOCKS
xbias ibias en_hv enb_hv nbias pbias ncas pcas vdd 0 hr_bias
xcore gp gn ndp_p ndm_p pdp_p pdm_p tailn tailp loop loop nbias pbias en_hv enb_hv vdd 0 hr_core

.control
save vdd cm i(vndp) i(vndm) i(vpdp) i(vpdm) xcore.xgmeq.vmon
op
let vmon_v = v(xcore.xgmeq.vmon)
let vdd_v = v(vdd)
let vhi = vdd_v - 0.1
set vdd_v = "$&vdd_v"
set vmon_v = "$&vmon_v"
set vhi = "$&vhi"
* SWEEPS AT +1 MV AND -1 MV
dc vcm 0 $vdd_v 0.01
alter vdp dc = -0.5m
alter vdn dc = -0.5m
dc vcm 0 $vdd_v 0.01

* SUMMED GM
let dplus = dc1.i(vndm) - dc1.i(vndp) + dc1.i(vpdm) - dc1.i(vpdp)
let dminus = dc2.i(vndm) - dc2.i(vndp) + dc2.i(vpdm) - dc2.i(vpdp)
let gm = (dplus - dminus) / 2m
let gmus = gm * 1e6
let in = -(dc1.i(vndp) + dc1.i(vndm))
let ip = dc1.i(vpdp) + dc1.i(vpdm)

* FIGURES
meas dc gm_min_us min gmus
meas dc gm_max_us max gmus
meas dc vcm_at_min_v min_at gmus
meas dc in_hi find in when v(cm)=$vhi
meas dc ip_lo find ip when v(cm)=0.1
let spread = gm_max_us / gm_min_us
let in_hi_ua = in_hi * 1e6
let ip_lo_ua = ip_lo * 1e6
echo "spread = $&spread"
echo "gm_min_us = $&gm_min_us"
echo "gm_max_us = $&gm_max_us"
echo "vcm_at_min_v = $&vcm_at_min_v"
echo "in_hi_ua = $&in_hi_ua"
echo "ip_lo_ua = $&ip_lo_ua"
echo "vmon_v = $vmon_v"

* CURVE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata gm_curve.dat gmus
.endc

.end
