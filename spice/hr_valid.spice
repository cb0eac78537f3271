* hr_valid: bias-valid flag, set once ncas has come up well below VDD, held until EN falls or VDD browns out

.subckt hr_valid ncas nbias pbias en_hv enb_hv ok_hv okb_hv vdd vss

* NCAS COPY
* The headroom senses and the latch read a copy of the ncas generator in hr_bias. ncas carries
* the bottom cascode gates, and a step on vo couples through them and once dipped it by 0.16 V.
xmcs nc pbias vdd vdd sg13_hv_pmos w=1.75u l=4u as=0.595p ad=0.595p ps=4.18u pd=4.18u          $ 1.25 uA, an eighth of a unit
xmcd nc nc nr vss sg13_hv_nmos w=0.63u l=0.5u as=0.214p ad=0.214p ps=1.94u pd=1.94u            $ xmcn2 at a quarter of its width and current
xmcr nr vss vss nr sg13_hv_pmos w=23u l=0.5u as=7.82p ad=7.82p ps=46.68u pd=46.68u             $ xmcn3 at a quarter, own well, sits 57 mV above ncas
xmcoff nc enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ grounds the copy with EN low, as xmcnoff grounds ncas

* HEADROOM SENSE
* m rises only once VDD clears the copy by about a pMOS threshold, which is when the ncas
* replica regulates. It reads the copy rather than ncas, because ncas stays low while its sink
* starves it early in a ramp, and a sense on ncas then passed at VDD = 1.65 V.
xmhs m nc vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ trips near 0.9 V below VDD against xmhk
xmhk m nbias vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ 1.25 uA, an eighth of a unit

* LEVEL DETECTOR
xmdet okb_hv ncas dd vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ trips at about half of ncas against xmpu
xmdm dd m dk vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ same as xmdet
xmpu okb_hv vss vdd vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ weak, holds the flag clear by default
xcpu okb_hv vdd cap_cmim w=5u l=5u                                                                $ about 37 fF, keeps the flag clear while VDD ramps faster than xmpu
xmrst okb_hv en_hv vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ clears the flag with EN low

* LATCH
* Once set, the flag holds itself through a second path on the copy, whose headroom sense m2
* trips 0.4 to 0.8 V of VDD lower. The flag then clears with EN low, which grounds the copy, or
* once VDD falls below that lower level, and a dip of ncas can no longer set it again.
xmhl m2 nc vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=17.36u pd=17.36u               $ 32 times the W/L of xmhs at half its current
xmhl1 m2 nbias hl vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ two eighth units in series, about 0.6 uA
xmhl2 hl nbias vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u             $ second of the series pair
xmlat okb_hv nc dl vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ same as xmdet
xmlok dl ok_hv dk vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u               $ closes the latch through the flag
xmlm dk m2 vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ same as xmdm, shared by both paths

* FLAG DRIVER
xmfn ok_hv okb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ minimum, drives the flag into two hv gates and xmlok
xmfp ok_hv okb_hv vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ twice the n width for a centred threshold

.ends hr_valid
