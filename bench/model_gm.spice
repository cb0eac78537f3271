homrail model: summed gm and tail currents of the core over VCM

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ib vdd ibias 10u
rib ibias 0 10meg
cib ibias 0 1p
ven en_hv 0 {vdd}
venb enb_hv 0 0

* INPUTS
vcm cm 0 0
vdp pin cm dc 0.5m ac 0.5
vdn cm nin dc 0.5m ac 0.5
rp pin gp 1k
rn nin gn 1k

* FOLD
* Zero-volt sources between the pair drains and the fold nodes read the pair currents.
vndp ndp_p ndp 0
vndm ndm_p ndm 0
vpdp pdp_p pdp 0
vpdm pdm_p pdm 0
xfold ndp ndm pdp pdm vo nbias pbias ncas pcas en_hv enb_hv vdd 0 hr_fcgain

* AC SHORT AT VO
* Leaves vo at its own DC level and takes the fold's output current in the AC run.
vshort vo vo_ac 0
cshort vo_ac 0 1u

* BLOCKS
xbias ibias en_hv enb_hv nbias pbias ncas pcas vdd 0 hr_bias
xcore gp gn ndp_p ndm_p pdp_p pdm_p tailn tailp loop loop nbias pbias en_hv enb_hv vdd 0 hr_core

.control
set wr_singlescale
set wr_vecnames
save vdd cm i(vndp) i(vndm) i(vpdp) i(vpdm) gp gn i(vshort)
op
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"

* SWEEPS AT +1 MV AND -1 MV
dc vcm 0 $vdd_v 0.01
alter vdp dc = -0.5m
alter vdn dc = -0.5m
dc vcm 0 $vdd_v 0.01

* DIFFERENTIAL AND TAIL CURRENTS
let dplus = dc1.i(vndm) - dc1.i(vndp) + dc1.i(vpdm) - dc1.i(vpdp)
let dminus = dc2.i(vndm) - dc2.i(vndp) + dc2.i(vpdm) - dc2.i(vpdp)
let itail = dc1.i(vpdp) + dc1.i(vpdm) - dc1.i(vndp) - dc1.i(vndm)
wrdata model_gm.dat dplus dminus itail
echo "vdd_v = $vdd_v"

* FOLD OUTPUT CURRENT
* Transfer from the gates to the current into vo at seventeen common modes from 0.1 V to
* VDD - 0.1 V, no differential input. Its phase gives the current's delay.
alter vdp dc = 0
alter vdn dc = 0
set k = 0
repeat 17
  let vcm_k = 0.1 + $k * ($vdd_v - 0.2) / 16
  set vcm_k = "$&vcm_k"
  alter vcm dc = $vcm_k
  ac lin 1 10meg 10meg
  let h = i(vshort) / (v(gp) - v(gn))
  let h_re = real(h)
  let h_im = imag(h)
  echo "fold $vcm_k $&h_re $&h_im"
  let next = $k + 1
  set k = "$&next"
end
.endc

.end
