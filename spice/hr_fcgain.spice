* hr_fcgain: complementary folded cascode with a vo clamp referred to a replica of the next inverter

* Fingered devices use the one-finger junction rule on their total width
* (as = ad = w*0.34u, ps = pd = 2*(w + 0.34u)), which overstates shared diffusion.

.subckt hr_fcgain ndp ndm pdp pdm vo nbias pbias ncas pcas en_hv enb_hv vdd vss

* TOP FOLD SOURCES
xmpsl ndp pbias vdd vdd sg13_hv_pmos w=56u l=2u ng=8 as=19.04p ad=19.04p ps=112.68u pd=112.68u   $ 80 uA, In max + 20 uA, eight unit fingers, L = 2 um for matching
xmpsr ndm pbias vdd vdd sg13_hv_pmos w=56u l=2u ng=8 as=19.04p ad=19.04p ps=112.68u pd=112.68u   $ same as xmpsl

* TOP CASCODES
xmpcl mg pcas ndp vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ 20 to 80 uA, short to keep vo light
xmpcr vo pcas ndm vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ same as xmpcl

* BOTTOM CASCODES
xmncl mg ncas pdp vss sg13_hv_nmos w=25u l=0.5u ng=5 as=8.5p ad=8.5p ps=50.68u pd=50.68u    $ 20 to 80 uA, wide for a low VDSsat under mg
xmncr vo ncas pdm vss sg13_hv_nmos w=25u l=0.5u ng=5 as=8.5p ad=8.5p ps=50.68u pd=50.68u    $ same as xmncl

* BOTTOM MIRROR
xmnsl pdp mg vss vss sg13_hv_nmos w=80u l=1.5u ng=8 as=27.2p ad=27.2p ps=160.7u pd=160.7u   $ 20 to 140 uA, saturated at 0.27 V under the p pair, 120 um2 trades offset against the mg pole
xmnsr pdm mg vss vss sg13_hv_nmos w=80u l=1.5u ng=8 as=27.2p ad=27.2p ps=160.7u pd=160.7u   $ same as xmnsl

* INVERTER REPLICA
* These three must stay equal to xm1p, xm1n and xm1en in hr_outbuf, so vm is that inverter's threshold.
xmrp vm vm vdd vdd sg13_hv_pmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ copy of xm1p
xmrn vm vm rs vss sg13_hv_nmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u     $ copy of xm1n
xmren rs en_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ copy of xm1en

* CLAMP LEVELS
xmlp vgn pbias vdd vdd sg13_hv_pmos w=1.75u l=4u as=0.595p ad=0.595p ps=4.18u pd=4.18u   $ 1.25 uA, an eighth of a unit
xmln vgn vgn vm vss sg13_hv_nmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u   $ four times xmcln, so the clamp idles at 0.3 uA
xmhp vm vgp vgp vdd sg13_hv_pmos w=48u l=0.5u ng=8 as=16.32p ad=16.32p ps=96.68u pd=96.68u   $ four times xmclp, so the clamp idles at 0.3 uA
xmhn vgp nbias vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ 1.25 uA, an eighth of a unit

* OUTPUT CLAMPS
xmcln vdd vgn vo vss sg13_hv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ sources 60 uA about 0.2 V below vm
xmclp vss vgp vo vdd sg13_hv_pmos w=12u l=0.5u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ sinks 60 uA about 0.25 V above vm

* ENABLE
xmvoff vo enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ holds vo low with EN low, switch only
xmgnoff vgn enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ keeps xmcln off, switch only
xmgpoff vgp en_hv vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ keeps xmclp off, switch only

* WIRE LOADS
cmg mg vss 5f
cvm vm vss 5f

.ends hr_fcgain
