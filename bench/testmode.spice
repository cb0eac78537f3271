homrail testmode: counted loop period against the direct delay for the loop's own step

.include ../spice/homrail.spice

.options klu

.param tclk=20n                 $ 50 MHz, the fastest rated CLK, so the window is 640 ns
.csparam window={32*tclk}
.param tm_level={vddl} clk_level={vddl}
.param p_lo=-0.05 p_hi=-0.05 n_lo=0 n_hi=0

* SUPPLIES AND CONTROL
vvdd vdd 0 pwl(0 0 20n {vdd})
vvddl vddl 0 pwl(0 0 20n {vddl})
ven en_s 0 pwl(0 0 30n 0 30.2n {vddl})
vtm tm_s 0 pwl(0 0 210n 0 210.2n {tm_level})
ren en_s en 50
rtm tm_s tm 50

* BIAS CURRENT
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p

* INPUTS
* The loop run holds INP 50 mV low until TM opens its TG, so OUT is settled low. The direct
* run steps INP and INN about VDD/2 by the loop's own taps, up at 320 ns and back at 420 ns.
vsp inp_s 0 pwl(0 0 20n {vdd/2+p_lo} 320n {vdd/2+p_lo} 320.2n {vdd/2+p_hi} 420n {vdd/2+p_hi} 420.2n {vdd/2+p_lo})
vsn inn_s 0 pwl(0 0 20n {vdd/2+n_lo} 320n {vdd/2+n_lo} 320.2n {vdd/2+n_hi} 420n {vdd/2+n_hi} 420.2n {vdd/2+n_lo})
rsp inp_s inp 1k
rsn inn_s inn 1k

* COUNTER INPUTS
* MEAS rises 190 ns after EN and the window opens about 50 ns later, once the bias has settled.
vclk clk_s 0 pulse(0 {clk_level} 0 2n 2n {tclk/2-2n} {tclk})
vrst rst_s 0 pwl(0 0 70n 0 71n {vddl})
vmeas meas_s 0 pwl(0 0 222.5n 0 223.5n {vddl})
rclk clk_s clk 50
rrst rst_s rst_n 50
rmeas meas_s meas 50

* COMPARATOR
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

* COUNTER
* The counter's RTL runs in Icarus through d_cosim, in place of its 1,450 kit-cell devices.
* OUT keeps their load, the CLK pins of 15 sg13g2_dfrbpq_1 (2.77 fF each in the kit's
* typical Liberty) and 1 fF of wire.
* A second d_cosim instance after reset finds no ports in Icarus, so the direct run leaves
* the counter out and keeps only its load.
.param with_counter=1
.if (with_counter > 0)
xcount clk rst_n meas out
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 ovf done
+ hr_counter_cosim
.endif
ccount out 0 43f

.subckt hr_counter_cosim clk rst_n meas out
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 ovf done
ain [clk rst_n meas out] [clk_d rst_n_d meas_d out_d] to_logic
acount [clk_d rst_n_d meas_d out_d]
+ [count0_d count1_d count2_d count3_d count4_d count5_d count6_d count7_d count8_d count9_d
+ count10_d count11_d ovf_d done_d] counter_rtl
aout [count0_d count1_d count2_d count3_d count4_d count5_d count6_d count7_d count8_d count9_d
+ count10_d count11_d ovf_d done_d]
+ [count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 ovf done]
+ to_analog
* Bridges default to 1 ns delays. A single threshold keeps OUT from passing through an
* unknown state, which Verilog would count as a second rising edge.
.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p
.model counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hr_counter_cosim.vvp"]
.ends hr_counter_cosim

.control

* LOOP RUN
save v(vdd) v(vddl) v(out) v(done) v(ovf) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
save v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
save v(xcomp.gp) v(xcomp.gn) v(xcomp.vo) v(xcomp.out_hv)
* Any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole circuit, which took
* several times the steps. xtrtol keeps the default that every other bench runs at.
set xtrtol=7
tran 1n 1040n
meas tran vddl_set find v(vddl) at=160n
meas tran vdd_set find v(vdd) at=160n
let vhalf = vddl_set / 2
let vdd_half = vdd_set / 2

* count, read once DONE is high
meas tran t_done when v(done)=$&vhalf rise=1 td=223n
let t_read = t_done + 10n
meas tran c0 find v(count0) at=$&t_read
meas tran c1 find v(count1) at=$&t_read
meas tran c2 find v(count2) at=$&t_read
meas tran c3 find v(count3) at=$&t_read
meas tran c4 find v(count4) at=$&t_read
meas tran c5 find v(count5) at=$&t_read
meas tran c6 find v(count6) at=$&t_read
meas tran c7 find v(count7) at=$&t_read
meas tran c8 find v(count8) at=$&t_read
meas tran c9 find v(count9) at=$&t_read
meas tran c10 find v(count10) at=$&t_read
meas tran c11 find v(count11) at=$&t_read
meas tran ovf_level find v(ovf) at=$&t_read
let count = (c0 gt vhalf) + 2*(c1 gt vhalf) + 4*(c2 gt vhalf) + 8*(c3 gt vhalf)
let count = count + 16*(c4 gt vhalf) + 32*(c5 gt vhalf) + 64*(c6 gt vhalf) + 128*(c7 gt vhalf)
let count = count + 256*(c8 gt vhalf) + 512*(c9 gt vhalf) + 1024*(c10 gt vhalf) + 2048*(c11 gt vhalf)
let ovf_bit = ovf_level gt vhalf

* taps, fold swing and level-down inside the window
let vgate = v(xcomp.gp) - v(xcomp.gn)
meas tran tap_hi max vgate from=360n to=900n
meas tran tap_lo min vgate from=360n to=900n
meas tran vo_loop_max max v(xcomp.vo) from=360n to=900n
meas tran vo_loop_min min v(xcomp.vo) from=360n to=900n
meas tran hv_r when v(xcomp.out_hv)=$&vdd_half rise=1 td=740n
meas tran lv_r when v(out)=$&vhalf rise=1 td=$&hv_r
meas tran hv_f when v(xcomp.out_hv)=$&vdd_half fall=1 td=740n
meas tran lv_f when v(out)=$&vhalf fall=1 td=$&hv_f
meas tran period_wave trig v(out) val=$&vhalf rise=1 td=460n targ v(out) val=$&vhalf rise=11 td=460n

let t_inferred = window / (2 * count)
let t_inferred_ns = t_inferred * 1e9
let half_wave_ns = period_wave / 20 * 1e9
let step_hi_mv = tap_hi * 1000
let step_lo_mv = tap_lo * 1000
let vo_loop_max_mv = vo_loop_max * 1000
let vo_loop_min_mv = vo_loop_min * 1000
let tld_r_ns = (lv_r - hv_r) * 1e9
let tld_f_ns = (lv_f - hv_f) * 1e9
echo "count = $&count"
echo "ovf = $&ovf_bit"
echo "t_inferred_ns = $&t_inferred_ns"
echo "half_period_wave_ns = $&half_wave_ns"
echo "step_hi_mv = $&step_hi_mv"
echo "step_lo_mv = $&step_lo_mv"
echo "vo_loop_max_mv = $&vo_loop_max_mv"
echo "vo_loop_min_mv = $&vo_loop_min_mv"
echo "tld_rise_ns = $&tld_r_ns"
echo "tld_fall_ns = $&tld_f_ns"

* Vectors stay with their plot, so carry what the direct run needs as variables.
set vhalf_set = $&vhalf
set t_inferred_set = $&t_inferred_ns
set vo_max_set = $&vo_loop_max_mv
set vo_min_set = $&vo_loop_min_mv
let p_lo_new = tap_lo / 2
let p_hi_new = tap_hi / 2
let n_lo_new = -tap_lo / 2
let n_hi_new = -tap_hi / 2
set p_lo_set = $&p_lo_new
set p_hi_set = $&p_hi_new
set n_lo_set = $&n_lo_new
set n_hi_set = $&n_hi_new

* DIRECT RUN, NORMAL MODE
alterparam tm_level = 0
alterparam clk_level = 0
alterparam with_counter = 0
alterparam p_lo = $p_lo_set
alterparam p_hi = $p_hi_set
alterparam n_lo = $n_lo_set
alterparam n_hi = $n_hi_set
reset
save v(inp) v(inn) v(out) v(xcomp.vo)
tran 0.5n 480n
let vin = v(inp) - v(inn)
meas tran in_r when vin=0 rise=1 td=319n
meas tran out_r when v(out)=$vhalf_set rise=1 td=$&in_r
meas tran in_f when vin=0 fall=1 td=419n
meas tran out_f when v(out)=$vhalf_set fall=1 td=$&in_f
meas tran vo_clamp_lo find v(xcomp.vo) at=319n
meas tran vo_clamp_hi find v(xcomp.vo) at=419n

* FIGURES
let tpd_r_ns = (out_r - in_r) * 1e9
let tpd_f_ns = (out_f - in_f) * 1e9
let t_direct_ns = (tpd_r_ns + tpd_f_ns) / 2
let err_pct = 100 * ($t_inferred_set - t_direct_ns) / t_direct_ns
let vo_clamp_hi_mv = vo_clamp_hi * 1000
let vo_clamp_lo_mv = vo_clamp_lo * 1000
let vo_short_hi_mv = vo_clamp_hi_mv - $vo_max_set
let vo_short_lo_mv = $vo_min_set - vo_clamp_lo_mv
echo "tpd_rise_ns = $&tpd_r_ns"
echo "tpd_fall_ns = $&tpd_f_ns"
echo "t_direct_ns = $&t_direct_ns"
echo "vo_clamp_hi_mv = $&vo_clamp_hi_mv"
echo "vo_clamp_lo_mv = $&vo_clamp_lo_mv"
echo "vo_short_hi_mv = $&vo_short_hi_mv"
echo "vo_short_lo_mv = $&vo_short_lo_mv"
echo "err_pct = $&err_pct"

.endc

.end
