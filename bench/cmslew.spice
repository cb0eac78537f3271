homrail cmslew: 1 V/ns common-mode ramps with 20 mV held across the inputs, and the input charge

.include ../spice/homrail.spice

.param vl=0.1 vh={vdd-0.1} vid=0.02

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
* +20 mV: up at 500 ns, down at 653 ns. The sign flips at 806 ns at VCM = 0.1 V, the one
* intended OUT edge. -20 mV: up at 906 ns, down at 1059 ns. Each ramp spans VDD - 0.2 V at 1 V/ns.
vsp sp 0 pwl(0 {vl+vid/2} 500n {vl+vid/2} {500e-9+(vh-vl)*1e-9} {vh+vid/2} 653n {vh+vid/2} {653e-9+(vh-vl)*1e-9} {vl+vid/2}
+ 806n {vl+vid/2} 806.2n {vl-vid/2} 906n {vl-vid/2} {906e-9+(vh-vl)*1e-9} {vh-vid/2} 1059n {vh-vid/2} {1059e-9+(vh-vl)*1e-9} {vl-vid/2})
vsn sn 0 pwl(0 {vl-vid/2} 500n {vl-vid/2} {500e-9+(vh-vl)*1e-9} {vh-vid/2} 653n {vh-vid/2} {653e-9+(vh-vl)*1e-9} {vl-vid/2}
+ 806n {vl-vid/2} 806.2n {vl+vid/2} 906n {vl+vid/2} {906e-9+(vh-vl)*1e-9} {vh+vid/2} 1059n {vh+vid/2} {1059e-9+(vh-vl)*1e-9} {vl+vid/2})
rsp sp inp 1k
rsn sn inn 1k

* COMPARATOR
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

.control
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(inp) v(inn) v(out) v(vdd)
tran 0.05n 1210n

* INPUT CHARGE
* Each input draws no DC current, so the charge through its source resistor over a ramp and the
* settling after it, divided by the swing, is its large-signal capacitance.
let ip = (v(sp) - v(inp)) / 1k
let in = (v(sn) - v(inn)) / 1k
meas tran qp_up integ ip from=499n to=560n
meas tran qn_up integ in from=499n to=560n
meas tran qp_down integ ip from=652n to=713n
meas tran qn_down integ in from=652n to=713n
meas tran vdd_set find v(vdd) at=400n
let swing = vdd_set - 0.2
let cin_inp = (qp_up - qp_down) / (2 * swing) * 1e15
let cin_inn = (qn_up - qn_down) / (2 * swing) * 1e15
let cin_diff = cin_inn - cin_inp
let cin_diff_pct = abs(cin_diff) / (0.5 * (cin_inp + cin_inn)) * 100

wrdata cmslew.dat v(sp) v(sn) v(out)

echo "cin_inp_ff = $&cin_inp"
echo "cin_inn_ff = $&cin_inn"
echo "cin_diff_ff = $&cin_diff"
echo "cin_diff_pct = $&cin_diff_pct"
.endc
.end
