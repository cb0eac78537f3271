homrail delay: 20 mV overdrive after 100 mV underdrive at four common modes

.include ../spice/homrail.spice

.param vcm_lo=0.1 vcm_mid={vdd/2} vcm_hi={vdd-0.1} vcm_ref={vdd-1.3}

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
* Each common mode gets 150 ns of underdrive to settle the equalizer, then the rising
* edge at +150 ns and the falling edge at +350 ns. vcm_ref is set from the first run.
vsp inp_s 0 pwl(0n {vcm_lo-0.05} 650n {vcm_lo-0.05} 650.2n {vcm_lo+0.01} 750n {vcm_lo+0.01} 750.2n {vcm_lo+0.05} 850n {vcm_lo+0.05}
+ 850.2n {vcm_lo-0.01} 950n {vcm_lo-0.01} 960n {vcm_mid-0.05} 1100n {vcm_mid-0.05} 1100.2n {vcm_mid+0.01} 1200n {vcm_mid+0.01}
+ 1200.2n {vcm_mid+0.05} 1300n {vcm_mid+0.05} 1300.2n {vcm_mid-0.01} 1400n {vcm_mid-0.01} 1410n {vcm_hi-0.05} 1550n {vcm_hi-0.05}
+ 1550.2n {vcm_hi+0.01} 1650n {vcm_hi+0.01} 1650.2n {vcm_hi+0.05} 1750n {vcm_hi+0.05} 1750.2n {vcm_hi-0.01} 1850n {vcm_hi-0.01}
+ 1860n {vcm_ref-0.05} 2000n {vcm_ref-0.05} 2000.2n {vcm_ref+0.01} 2100n {vcm_ref+0.01} 2100.2n {vcm_ref+0.05} 2200n {vcm_ref+0.05}
+ 2200.2n {vcm_ref-0.01})
vsn inn_s 0 pwl(0n {vcm_lo+0.05} 650n {vcm_lo+0.05} 650.2n {vcm_lo-0.01} 750n {vcm_lo-0.01} 750.2n {vcm_lo-0.05} 850n {vcm_lo-0.05}
+ 850.2n {vcm_lo+0.01} 950n {vcm_lo+0.01} 960n {vcm_mid+0.05} 1100n {vcm_mid+0.05} 1100.2n {vcm_mid-0.01} 1200n {vcm_mid-0.01}
+ 1200.2n {vcm_mid-0.05} 1300n {vcm_mid-0.05} 1300.2n {vcm_mid+0.01} 1400n {vcm_mid+0.01} 1410n {vcm_hi+0.05} 1550n {vcm_hi+0.05}
+ 1550.2n {vcm_hi-0.01} 1650n {vcm_hi-0.01} 1650.2n {vcm_hi-0.05} 1750n {vcm_hi-0.05} 1750.2n {vcm_hi+0.01} 1850n {vcm_hi+0.01}
+ 1860n {vcm_ref+0.05} 2000n {vcm_ref+0.05} 2000.2n {vcm_ref-0.01} 2100n {vcm_ref-0.01} 2100.2n {vcm_ref-0.05} 2200n {vcm_ref-0.05}
+ 2200.2n {vcm_ref+0.01})
rsp inp_s inp 1k
rsn inn_s inn 1k

* COMPARATOR
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

* P PAIR MARGIN PROBES
* The pair's own devices are renumbered in the extracted core, so each side is copied by one
* finger held at the pair's terminal voltages. The buffers draw nothing from the macro.
eprb_gp prb_gp 0 xcomp.gp 0 1
eprb_gn prb_gn 0 xcomp.gn 0 1
eprb_s prb_s 0 xcomp.tailp 0 1
eprb_dp prb_dp 0 xcomp.pdp 0 1
eprb_dm prb_dm 0 xcomp.pdm 0 1
xprb1 prb_dp prb_gp prb_s prb_s sg13_hv_pmos w=5.75u l=0.5u as=1.0925p ad=1.0925p ps=6.13u pd=6.13u
xprb2 prb_dm prb_gn prb_s prb_s sg13_hv_pmos w=5.75u l=0.5u as=1.0925p ad=1.0925p ps=6.13u pd=6.13u

.control

* MONITOR REFERENCE
* signoff maps a probe onto the extracted netlist only below an instance placed in this deck,
* so vmon is named here as it comes out of the flat hr_core extraction. With --schematic it
* is xcomp.xcore.xgmeq.vmon.
save v(xcomp.xcore.xgmeq_vmon)
tran 1n 500n
meas tran vref find v(xcomp.xcore.xgmeq_vmon) at=500n
set vref_set = $&vref
alterparam vcm_ref = $vref_set
reset

* STEPS
save v(inp) v(inn) v(xcomp.gp) v(xcomp.gn) v(out) v(vddl) v(vdd) v(xcomp.out_hv)
save @n.xcomp.xfold.xmpcl.nsg13_hv_pmos[ids] @n.xcomp.xfold.xmpcr.nsg13_hv_pmos[ids]
save @n.xprb1.nsg13_hv_pmos[vds] @n.xprb1.nsg13_hv_pmos[vdss]
save @n.xprb2.nsg13_hv_pmos[vds] @n.xprb2.nsg13_hv_pmos[vdss]
save @n.xcomp.xfold.xmnsl.nsg13_hv_nmos[vds] @n.xcomp.xfold.xmnsl.nsg13_hv_nmos[vdss]
save @n.xcomp.xfold.xmnsr.nsg13_hv_nmos[vds] @n.xcomp.xfold.xmnsr.nsg13_hv_nmos[vdss]
save @n.xcomp.xfold.xmncl.nsg13_hv_nmos[vds] @n.xcomp.xfold.xmncl.nsg13_hv_nmos[vdss]
save @n.xcomp.xfold.xmncr.nsg13_hv_nmos[vds] @n.xcomp.xfold.xmncr.nsg13_hv_nmos[vdss]
tran 0.05n 2300n
let vin = v(inp) - v(inn)
let vgate = v(xcomp.gp) - v(xcomp.gn)
meas tran vddl_set find v(vddl) at=500n
let vhalf = vddl_set / 2
meas tran vdd_set find v(vdd) at=500n
let vdd_half = vdd_set / 2

* VCM = 0.1 V
meas tran in_lo_r when vin=0 rise=1 td=649n
meas tran g_lo_r when vgate=0 rise=1 td=649n
meas tran o_lo_r when v(out)=$&vhalf rise=1 td=649n
meas tran in_lo_f when vin=0 fall=1 td=849n
meas tran g_lo_f when vgate=0 fall=1 td=849n
meas tran o_lo_f when v(out)=$&vhalf fall=1 td=849n

* VCM = VDD/2
meas tran in_mid_r when vin=0 rise=1 td=1099n
meas tran g_mid_r when vgate=0 rise=1 td=1099n
meas tran o_mid_r when v(out)=$&vhalf rise=1 td=1099n
meas tran in_mid_f when vin=0 fall=1 td=1299n
meas tran g_mid_f when vgate=0 fall=1 td=1299n
meas tran o_mid_f when v(out)=$&vhalf fall=1 td=1299n
meas tran hv_mid_r when v(xcomp.out_hv)=$&vdd_half rise=1 td=1099n
meas tran hv_mid_f when v(xcomp.out_hv)=$&vdd_half fall=1 td=1299n

* VCM = VDD - 0.1 V
meas tran in_hi_r when vin=0 rise=1 td=1549n
meas tran g_hi_r when vgate=0 rise=1 td=1549n
meas tran o_hi_r when v(out)=$&vhalf rise=1 td=1549n
meas tran in_hi_f when vin=0 fall=1 td=1749n
meas tran g_hi_f when vgate=0 fall=1 td=1749n
meas tran o_hi_f when v(out)=$&vhalf fall=1 td=1749n
meas tran icas_l_a min @n.xcomp.xfold.xmpcl.nsg13_hv_pmos[ids] from=1430n to=1550n
meas tran icas_r_a min @n.xcomp.xfold.xmpcr.nsg13_hv_pmos[ids] from=1430n to=1550n
meas tran icas_l_b min @n.xcomp.xfold.xmpcl.nsg13_hv_pmos[ids] from=1660n to=1750n
meas tran icas_r_b min @n.xcomp.xfold.xmpcr.nsg13_hv_pmos[ids] from=1660n to=1750n

* SATURATION MARGINS
* PSP gives VDS and VDSsat as operating-point outputs ([vds], [vdss]), positive for both types.
* Each margin is read at the end of the four input states of its VCM, after the edges have settled.
let mp1 = @n.xprb1.nsg13_hv_pmos[vds] - @n.xprb1.nsg13_hv_pmos[vdss]
let mp2 = @n.xprb2.nsg13_hv_pmos[vds] - @n.xprb2.nsg13_hv_pmos[vdss]
let msl = @n.xcomp.xfold.xmnsl.nsg13_hv_nmos[vds] - @n.xcomp.xfold.xmnsl.nsg13_hv_nmos[vdss]
let msr = @n.xcomp.xfold.xmnsr.nsg13_hv_nmos[vds] - @n.xcomp.xfold.xmnsr.nsg13_hv_nmos[vdss]
let mcl = @n.xcomp.xfold.xmncl.nsg13_hv_nmos[vds] - @n.xcomp.xfold.xmncl.nsg13_hv_nmos[vdss]
let mcr = @n.xcomp.xfold.xmncr.nsg13_hv_nmos[vds] - @n.xcomp.xfold.xmncr.nsg13_hv_nmos[vdss]
let mpair = (mp1 le mp2) * mp1 + (mp1 gt mp2) * mp2
let msink = (msl le msr) * msl + (msl gt msr) * msr
let mcasc = (mcl le mcr) * mcl + (mcl gt mcr) * mcr
meas tran mpair_lo1 find mpair at=645n
meas tran mpair_lo2 find mpair at=745n
meas tran mpair_lo3 find mpair at=845n
meas tran mpair_lo4 find mpair at=945n
meas tran msink_lo1 find msink at=645n
meas tran msink_lo2 find msink at=745n
meas tran msink_lo3 find msink at=845n
meas tran msink_lo4 find msink at=945n
meas tran msink_hi1 find msink at=1545n
meas tran msink_hi2 find msink at=1645n
meas tran msink_hi3 find msink at=1745n
meas tran msink_hi4 find msink at=1845n
meas tran mcasc_lo1 find mcasc at=645n
meas tran mcasc_lo2 find mcasc at=745n
meas tran mcasc_lo3 find mcasc at=845n
meas tran mcasc_lo4 find mcasc at=945n
meas tran mcasc_hi1 find mcasc at=1545n
meas tran mcasc_hi2 find mcasc at=1645n
meas tran mcasc_hi3 find mcasc at=1745n
meas tran mcasc_hi4 find mcasc at=1845n

* MONITOR REFERENCE VCM
meas tran in_ref_r when vin=0 rise=1 td=1999n
meas tran g_ref_r when vgate=0 rise=1 td=1999n
meas tran o_ref_r when v(out)=$&vhalf rise=1 td=1999n
meas tran in_ref_f when vin=0 fall=1 td=2199n
meas tran g_ref_f when vgate=0 fall=1 td=2199n
meas tran o_ref_f when v(out)=$&vhalf fall=1 td=2199n

* DELAYS
let lo_r = (o_lo_r - in_lo_r) * 1e9
let lo_f = (o_lo_f - in_lo_f) * 1e9
let mid_r = (o_mid_r - in_mid_r) * 1e9
let mid_f = (o_mid_f - in_mid_f) * 1e9
let hi_r = (o_hi_r - in_hi_r) * 1e9
let hi_f = (o_hi_f - in_hi_f) * 1e9
let ref_r = (o_ref_r - in_ref_r) * 1e9
let ref_f = (o_ref_f - in_ref_f) * 1e9

compose rises3 values $&lo_r $&mid_r $&hi_r
compose falls3 values $&lo_f $&mid_f $&hi_f
compose rises4 values $&lo_r $&mid_r $&hi_r $&ref_r
compose falls4 values $&lo_f $&mid_f $&hi_f $&ref_f
compose six values $&lo_r $&mid_r $&hi_r $&lo_f $&mid_f $&hi_f
compose lo2 values $&lo_r $&lo_f
compose mid2 values $&mid_r $&mid_f
compose hi2 values $&hi_r $&hi_f
compose ref2 values $&ref_r $&ref_f

let tpd_lo = vecmax(lo2)
let tpd_mid = vecmax(mid2)
let tpd_hi = vecmax(hi2)
let tpd_ref = vecmax(ref2)
let ratio_r = vecmax(rises3) / vecmin(rises3)
let ratio_f = vecmax(falls3) / vecmin(falls3)
compose ratios values $&ratio_r $&ratio_f
let tpd_ratio = vecmax(ratios)
let ratio_all_r = vecmax(rises4) / vecmin(rises4)
let ratio_all_f = vecmax(falls4) / vecmin(falls4)
compose ratios_all values $&ratio_all_r $&ratio_all_f
let tpd_ratio_all = vecmax(ratios_all)
let tpd_max = vecmax(six)

* GATE CROSSING AFTER THE PINS
let glo_r = (g_lo_r - in_lo_r) * 1e9
let glo_f = (g_lo_f - in_lo_f) * 1e9
let gmid_r = (g_mid_r - in_mid_r) * 1e9
let gmid_f = (g_mid_f - in_mid_f) * 1e9
let ghi_r = (g_hi_r - in_hi_r) * 1e9
let ghi_f = (g_hi_f - in_hi_f) * 1e9
let gref_r = (g_ref_r - in_ref_r) * 1e9
let gref_f = (g_ref_f - in_ref_f) * 1e9
compose glo values $&glo_r $&glo_f
compose gmid values $&gmid_r $&gmid_f
compose ghi values $&ghi_r $&ghi_f
compose gref values $&gref_r $&gref_f
let tgate_lo = vecmax(glo)
let tgate_mid = vecmax(gmid)
let tgate_hi = vecmax(ghi)
let tgate_ref = vecmax(gref)

* LEVEL-DOWN AND OUT DRIVER, VCM = VDD/2
let ld_r = (o_mid_r - hv_mid_r) * 1e9
let ld_f = (o_mid_f - hv_mid_f) * 1e9
compose ld values $&ld_r $&ld_f
let tld_mid = vecmax(ld)

* TOP CASCODE CURRENT, VCM = VDD - 0.1 V
compose icas values $&icas_l_a $&icas_r_a $&icas_l_b $&icas_r_b
let icas_min = vecmin(icas) * 1e6

* WORST MARGINS
* Margins can be negative, and compose would read a list of negative values as one subtraction,
* so the smallest is picked pairwise.
let pair_margin_lo = mpair_lo1
let pair_margin_lo = (mpair_lo2 lt pair_margin_lo) * mpair_lo2 + (mpair_lo2 ge pair_margin_lo) * pair_margin_lo
let pair_margin_lo = (mpair_lo3 lt pair_margin_lo) * mpair_lo3 + (mpair_lo3 ge pair_margin_lo) * pair_margin_lo
let pair_margin_lo = (mpair_lo4 lt pair_margin_lo) * mpair_lo4 + (mpair_lo4 ge pair_margin_lo) * pair_margin_lo
let sink_margin_lo = msink_lo1
let sink_margin_lo = (msink_lo2 lt sink_margin_lo) * msink_lo2 + (msink_lo2 ge sink_margin_lo) * sink_margin_lo
let sink_margin_lo = (msink_lo3 lt sink_margin_lo) * msink_lo3 + (msink_lo3 ge sink_margin_lo) * sink_margin_lo
let sink_margin_lo = (msink_lo4 lt sink_margin_lo) * msink_lo4 + (msink_lo4 ge sink_margin_lo) * sink_margin_lo
let sink_margin_hi = msink_hi1
let sink_margin_hi = (msink_hi2 lt sink_margin_hi) * msink_hi2 + (msink_hi2 ge sink_margin_hi) * sink_margin_hi
let sink_margin_hi = (msink_hi3 lt sink_margin_hi) * msink_hi3 + (msink_hi3 ge sink_margin_hi) * sink_margin_hi
let sink_margin_hi = (msink_hi4 lt sink_margin_hi) * msink_hi4 + (msink_hi4 ge sink_margin_hi) * sink_margin_hi
let casc_margin = mcasc_lo1
let casc_margin = (mcasc_lo2 lt casc_margin) * mcasc_lo2 + (mcasc_lo2 ge casc_margin) * casc_margin
let casc_margin = (mcasc_lo3 lt casc_margin) * mcasc_lo3 + (mcasc_lo3 ge casc_margin) * casc_margin
let casc_margin = (mcasc_lo4 lt casc_margin) * mcasc_lo4 + (mcasc_lo4 ge casc_margin) * casc_margin
let casc_margin = (mcasc_hi1 lt casc_margin) * mcasc_hi1 + (mcasc_hi1 ge casc_margin) * casc_margin
let casc_margin = (mcasc_hi2 lt casc_margin) * mcasc_hi2 + (mcasc_hi2 ge casc_margin) * casc_margin
let casc_margin = (mcasc_hi3 lt casc_margin) * mcasc_hi3 + (mcasc_hi3 ge casc_margin) * casc_margin
let casc_margin = (mcasc_hi4 lt casc_margin) * mcasc_hi4 + (mcasc_hi4 ge casc_margin) * casc_margin
let pair_margin_lo = pair_margin_lo * 1e3
let sink_margin_lo = sink_margin_lo * 1e3
let sink_margin_hi = sink_margin_hi * 1e3
let casc_margin = casc_margin * 1e3

* FIGURES
echo "vcm_ref_v = $vref_set"
echo "tpd_lo_rise_ns = $&lo_r"
echo "tpd_lo_fall_ns = $&lo_f"
echo "tpd_mid_rise_ns = $&mid_r"
echo "tpd_mid_fall_ns = $&mid_f"
echo "tpd_hi_rise_ns = $&hi_r"
echo "tpd_hi_fall_ns = $&hi_f"
echo "tpd_ref_rise_ns = $&ref_r"
echo "tpd_ref_fall_ns = $&ref_f"
echo "tpd_lo_ns = $&tpd_lo"
echo "tpd_mid_ns = $&tpd_mid"
echo "tpd_hi_ns = $&tpd_hi"
echo "tpd_ref_ns = $&tpd_ref"
echo "tpd_ratio = $&tpd_ratio"
echo "tpd_ratio_all = $&tpd_ratio_all"
echo "tpd_max_ns = $&tpd_max"
echo "tgate_lo_ns = $&tgate_lo"
echo "tgate_mid_ns = $&tgate_mid"
echo "tgate_hi_ns = $&tgate_hi"
echo "tgate_ref_ns = $&tgate_ref"
echo "tld_mid_ns = $&tld_mid"
echo "icas_min_ua = $&icas_min"
echo "pair_margin_lo_mv = $&pair_margin_lo"
echo "sink_margin_lo_mv = $&sink_margin_lo"
echo "sink_margin_hi_mv = $&sink_margin_hi"
echo "casc_margin_mv = $&casc_margin"

.endc

.end
