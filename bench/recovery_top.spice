homrail recovery_top: 20 mV decisions after an overload at the high rail, at every common mode

.include ../spice/homrail.spice

.csparam vddc={vdd}

* CASE
* Each case starts from its operating point, which is the state after an infinitely long hold,
* and moves one input at 2 ns.
.param p0=0 p1=0 n0=0 n1=0

* SUPPLIES AND CONTROL
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
ven en_s 0 {vddl}
ren en_s en 50
vtm tm_s 0 0
rtm tm_s tm 50

* BIAS CURRENT
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p

* INPUTS
vsp inp_s 0 pwl(0 {p0} 2n {p0} 2.2n {p1})
vsn inn_s 0 pwl(0 {n0} 2n {n0} 2.2n {n1})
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
save v(inp) v(inn) v(out)

* OVERLOADS AT THE HIGH RAIL
* At each VCM: INP held at VDD then to VCM - 20 mV, INN held at VDD then to VCM - 20 mV, and the
* plain steps of both edges from 100 mV the other way. bench/measure.py reads the files.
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

  alterparam p0 = $&vddc
  alterparam p1 = $&down
  alterparam n0 = $&vcm
  alterparam n1 = $&vcm
  reset
  tran 20p 25n 0 50p
  wrdata recovery_hi_fall_{$k}.dat v(inp) v(inn) v(out)
  destroy all

  alterparam p0 = $&vcm
  alterparam p1 = $&vcm
  alterparam n0 = $&vddc
  alterparam n1 = $&down
  reset
  tran 20p 25n 0 50p
  wrdata recovery_hi_rise_{$k}.dat v(inp) v(inn) v(out)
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
