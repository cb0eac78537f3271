homrail model: fold output node and input network at mid-rail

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
* vdiff is the differential input at the sources.
vcm cm 0 {vdd/2}
vdiff d 0 dc 0
esp inp_s cm d 0 0.5
esn inn_s cm d 0 -0.5
rsp inp_s inp 1k
rsn inn_s inn 1k

* BLOCKS
xlven en en_hv enb_hv vddl vdd 0 hr_lvlup
xlvtm tm tm_hv tmb_hv vddl vdd 0 hr_lvlup
xbias ibias en_hv enb_hv nbias pbias ncas pcas vdd 0 hr_bias
xtm inp inn gp gn out_hv outb_hv tm_hv tmb_hv en_hv enb_hv vdd 0 hr_tmloop
xcore gp gn ndp ndm pdp pdm tailn tailp loop loop nbias pbias en_hv enb_hv vdd 0 hr_core
xfold ndp ndm pdp pdm vo nbias pbias ncas pcas en_hv enb_hv vdd 0 hr_fcgain
xout vo en en_hv enb_hv out_hv outb_hv out vdd vddl 0 hr_outbuf
xwires gp gn tailn tailp ndp ndm pdp pdm vo out_hv outb_hv 0 hr_wires
cout out 0 100f

* PROBE CURRENT INTO VO
* Zero except in the AC run that reads the node's admittance.
iprobe 0 vo dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save vo xfold.vm inp inn gp gn

* OFFSET
dc vdiff -5m 5m 100u
let vov = v(vo) - v(xfold.vm)
meas dc vos_v when vov=0 cross=1
set vos = "$&vos_v"
echo "vos_v = $vos"
alter vdiff dc = $vos
op
let vov_op = v(vo) - v(xfold.vm)
echo "vov_at_offset_v = $&vov_op"

* LOAD ON VO
* The current that holds vo at each level, with the pairs balanced at the offset.
dc iprobe -100u 100u 1u
let vov = v(vo) - v(xfold.vm)
wrdata model_load.dat vov

* CAPACITANCE OF VO
alter @iprobe[acmag] = 1
ac lin 1 20meg 20meg
let z_high_re = real(v(vo))
let z_high_im = imag(v(vo))
echo "z_high_re = $&z_high_re"
echo "z_high_im = $&z_high_im"

* INPUT NETWORK
* Transfer from the pins to the pair gates, differential.
alter @iprobe[acmag] = 0
alter @vdiff[acmag] = 1
ac lin 1 100meg 100meg
let h_in = (v(gp) - v(gn)) / (v(inp) - v(inn))
let h_in_re = real(h_in)
let h_in_im = imag(h_in)
echo "h_in_re = $&h_in_re"
echo "h_in_im = $&h_in_im"
alter @vdiff[acmag] = 0

.endc

.end
