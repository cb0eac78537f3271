homrail recovery: 20 mV decisions after an overload at every common mode, and after common-mode jumps

.include ../spice/homrail.spice

.param vl=0.1 vh={vdd-0.1}
.csparam vddc={vdd}

* CASE
* jump = 1 runs the common-mode jumps from a supply ramp. jump = 0 runs one overload case from its
* operating point, which is the state after an infinitely long hold, and moves one input at 2 ns.
.param jump=1 p0=0 p1=0 n0=0 n1=0

* SUPPLIES AND CONTROL
vvdd vdd 0 pwl(0 {jump > 0.5 ? 0 : vdd} 100n {vdd})
vvddl vddl 0 pwl(0 {jump > 0.5 ? 0 : vddl} 100n {vddl})
ven en_s 0 pwl(0 {jump > 0.5 ? 0 : vddl} 100n {jump > 0.5 ? 0 : vddl} 100.2n {vddl})
ren en_s en 50
vtm tm_s 0 0
rtm tm_s tm 50

* BIAS CURRENT
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p

* COMMON-MODE JUMPS
* 100 mV held at 0.1 V until 600 ns, then jumps between 0.1 V and VDD - 0.1 V with 100 mV held,
* and 20 mV the other way 30 ns after each jump.
vjp jp 0 pwl(0n {vl-0.05} 600n {vl-0.05} 600.2n {vh-0.05} 630n {vh-0.05} 630.2n {vh+0.01}
+ 670n {vh+0.01} 670.2n {vl+0.05} 820n {vl+0.05} 820.2n {vh+0.05} 850n {vh+0.05} 850.2n {vh-0.01}
+ 890n {vh-0.01} 890.2n {vh-0.05} 1040n {vh-0.05} 1040.2n {vl-0.05} 1070n {vl-0.05}
+ 1070.2n {vl+0.01} 1110n {vl+0.01} 1110.2n {vh+0.05} 1260n {vh+0.05} 1260.2n {vl+0.05}
+ 1290n {vl+0.05} 1290.2n {vl-0.01} 1330n {vl-0.01})
vjn jn 0 pwl(0n {vl+0.05} 600n {vl+0.05} 600.2n {vh+0.05} 630n {vh+0.05} 630.2n {vh-0.01}
+ 670n {vh-0.01} 670.2n {vl-0.05} 820n {vl-0.05} 820.2n {vh-0.05} 850n {vh-0.05} 850.2n {vh+0.01}
+ 890n {vh+0.01} 890.2n {vh+0.05} 1040n {vh+0.05} 1040.2n {vl+0.05} 1070n {vl+0.05}
+ 1070.2n {vl-0.01} 1110n {vl-0.01} 1110.2n {vh-0.05} 1260n {vh-0.05} 1260.2n {vl-0.05}
+ 1290n {vl-0.05} 1290.2n {vl+0.01} 1330n {vl+0.01})

* INPUTS
* Each pin source is the jump waveform, scaled by jump, in series with the overload case.
ejp jpx 0 jp 0 {jump}
ejn jnx 0 jn 0 {jump}
vcp inp_s jpx pwl(0 {p0} 2n {p0} 2.2n {p1})
vcn inn_s jnx pwl(0 {n0} 2n {n0} 2.2n {n1})
rsp inp_s inp 1k
rsn inn_s inn 1k

* COMPARATOR
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

* The level-ups and the bias-valid flag are bistable, so the operating point is steered to EN high.
* A 100 GOhm shunt on every node lets the operating points converge at ff_cold, where cases
* failed every stepping method with none or with 1 TOhm. It draws tens of picoamperes.
.nodeset v(xcomp.en_hv)={vdd}
.nodeset v(xcomp.ok_hv)={vdd}
.options rshunt=1e11

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(out) v(vddl)

* COMMON-MODE JUMPS
tran 0.1n 1330n
let vin = v(inp) - v(inn)
meas tran vddl_set find v(vddl) at=300n
let vhalf = vddl_set / 2
meas tran in_cm_up_rise when vin=0 rise=1 td=629n
meas tran out_cm_up_rise when v(out)=$&vhalf rise=1 td=629n
meas tran in_cm_up_fall when vin=0 fall=1 td=849n
meas tran out_cm_up_fall when v(out)=$&vhalf fall=1 td=849n
meas tran in_cm_down_rise when vin=0 rise=1 td=1069n
meas tran out_cm_down_rise when v(out)=$&vhalf rise=1 td=1069n
meas tran in_cm_down_fall when vin=0 fall=1 td=1289n
meas tran out_cm_down_fall when v(out)=$&vhalf fall=1 td=1289n
let cm_up_rise = (out_cm_up_rise - in_cm_up_rise) * 1e9
let cm_up_fall = (out_cm_up_fall - in_cm_up_fall) * 1e9
let cm_down_rise = (out_cm_down_rise - in_cm_down_rise) * 1e9
let cm_down_fall = (out_cm_down_fall - in_cm_down_fall) * 1e9
compose cm values $&cm_up_rise $&cm_up_fall $&cm_down_rise $&cm_down_fall
let cm_jump_max = vecmax(cm)
echo "cm_up_rise_ns = $&cm_up_rise"
echo "cm_up_fall_ns = $&cm_up_fall"
echo "cm_down_rise_ns = $&cm_down_rise"
echo "cm_down_fall_ns = $&cm_down_fall"
echo "cm_jump_max_ns = $&cm_jump_max"
destroy all

* OVERLOADS AT THE LOW RAIL
* At each VCM: INP held at 0 V then to VCM + 20 mV, INN held at 0 V then to VCM + 20 mV, and the
* plain steps of both edges from 100 mV the other way. bench/measure.py reads the files.
alterparam jump = 0
let top = vddc - 0.1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let vcm = 0.1 + 0.2 * $k
  let last = 0
  if vcm > top - 0.01
    let vcm = top
    let last = 1
  end
  let up = vcm + 0.02
  let down = vcm - 0.02
  let under = vcm - 0.1
  let over = vcm + 0.1

  alterparam p0 = 0
  alterparam p1 = $&up
  alterparam n0 = $&vcm
  alterparam n1 = $&vcm
  reset
  tran 20p 25n 0 50p
  wrdata recovery_lo_rise_{$k}.dat v(inp) v(inn) v(out)
  destroy all

  alterparam p0 = $&vcm
  alterparam p1 = $&vcm
  alterparam n0 = 0
  alterparam n1 = $&up
  reset
  tran 20p 25n 0 50p
  wrdata recovery_lo_fall_{$k}.dat v(inp) v(inn) v(out)
  destroy all

  alterparam p0 = $&under
  alterparam p1 = $&up
  alterparam n0 = $&vcm
  alterparam n1 = $&vcm
  reset
  tran 20p 25n 0 50p
  wrdata recovery_pl_rise_{$k}.dat v(inp) v(inn) v(out)
  destroy all

  alterparam p0 = $&over
  alterparam p1 = $&down
  reset
  tran 20p 25n 0 50p
  wrdata recovery_pl_fall_{$k}.dat v(inp) v(inn) v(out)
  destroy all

  if last > 0.5
    break
  end
end
.endc

.end
