homrail powerup: OUT while the supplies ramp in three orders, EN tied high, +-20 mV applied

.include ../spice/homrail.spice

* CASE
* order 0 ramps VDDL first, 1 ramps VDD first, 2 ramps both together.
.param order=0 ramp=1u vidv=-0.02
.param tvdd={order == 0 ? ramp + 10n : 10n}
.param tvddl={order == 1 ? ramp + 10n : 10n}

* SUPPLIES
vvdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd + ramp} {vdd})
vvddl vddl 0 pwl(0 0 {tvddl} 0 {tvddl + ramp} {vddl})

* BIAS REFERENCE
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p

* CONTROLS
* EN is strapped to VDDL, so it rises with that supply.
ren vddl en 50
vtm tm_s 0 0
rtm tm_s tm 50

* INPUTS
* Both inputs follow VDD up to VDD/2 +- 10 mV, so the sign is right throughout the ramp.
vsp sp 0 pwl(0 0 {tvdd} 0 {tvdd + ramp} {vdd/2 + vidv/2})
vsn sn 0 pwl(0 0 {tvdd} 0 {tvdd + ramp} {vdd/2 - vidv/2})
rsp sp inp 1k
rsn sn inn 1k

* MACRO
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddl) v(out)

* Each run lasts two ramps and 1.5 us, enough for the enable time after the last supply.
foreach ramp 1e-6 1e-4
  foreach order 0 1 2
    foreach mv -20 20
      let tstop = 2 * $ramp + 1.5e-6
      let tmax = $ramp / 200
      if tmax > 20e-9
        let tmax = 20e-9
      end
      let vid = $mv / 1000
      alterparam ramp = $ramp
      alterparam order = $order
      alterparam vidv = $&vid
      reset
      tran 1n $&tstop 0 $&tmax
      wrdata powerup_{$order}_{$ramp}_{$mv}.dat v(vdd) v(vddl) v(out)
      destroy all
    end
  end
end
.endc
.end
