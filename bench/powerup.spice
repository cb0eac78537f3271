homrail powerup: OUT while the supplies ramp in three orders, EN tied high, +-20 mV applied

.include ../spice/homrail.spice

* CASE
* order 0 ramps VDDL first, 1 ramps VDD first, 2 ramps both together.
* slow = 1 brings VDD to vlow in 1 us, then up to VDD at the rate of a full ramp over sramp.
* slow = -1 brings VDD up in 1 us, holds it for 2 us, then lowers it to vlow at that rate.
.param order=0 ramp=1u vidv=-0.02 slow=0 sramp=20u vlow=1.6
.param tvdd={order == 0 ? ramp + 10n : 10n}
.param tvddl={order == 1 ? ramp + 10n : 10n}
.param tslow={(vdd - vlow) * sramp / vdd}
.param t2={slow == 0 ? tvdd + ramp : 1.01u}
.param v2={slow > 0 ? vlow : vdd}
.param t3={slow == 0 ? t2 + 1n : (slow > 0 ? t2 + tslow : 3.01u)}
.param t4={slow < 0 ? t3 + tslow : t3 + 1n}
.param v4={slow < 0 ? vlow : vdd}

* SUPPLIES
vvdd vdd 0 pwl(0 0 {slow == 0 ? tvdd : 10n} 0 {t2} {v2} {t3} {vdd} {t4} {v4})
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
* Both inputs follow VDD/2 +- 10 mV, so the sign is right throughout every ramp.
bsp sp 0 v = v(vdd) / 2 + {vidv / 2}
bsn sn 0 v = v(vdd) / 2 - {vidv / 2}
rsp sp inp 1k
rsn sn inn 1k

* MACRO
xcomp vdd vddl 0 inp inn ibias en tm out hr_comparator
cout out 0 100f

.csparam vddc={vdd}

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

* SLOW RAMPS THROUGH THE FLAG
* +20 mV with both supplies ramped together, then VDD crosses the flag's trip slowly.
alterparam order = 2
alterparam ramp = 1e-6
alterparam vidv = 0.02
foreach sramp 2e-5 4e-5
  let tslow = (vddc - 1.6) * $sramp / vddc
  foreach slow 1 -1
    if $slow > 0
      let tstop = 1.01e-6 + tslow + 1.5e-6
    else
      let tstop = 3.01e-6 + tslow + 1e-6
    end
    alterparam sramp = $sramp
    alterparam slow = $slow
    reset
    tran 1n $&tstop 0 20n
    wrdata powerup_slow_{$slow}_{$sramp}.dat v(vdd) v(vddl) v(out)
    destroy all
  end
end
.endc
.end
