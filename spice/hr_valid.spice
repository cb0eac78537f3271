* hr_valid: bias-valid flag, high once ncas has come up and sits well below VDD

.subckt hr_valid ncas nbias en_hv ok_hv okb_hv vdd vss

* HEADROOM SENSE
* While VDD ramps, ncas rides up with it and would pass the level detector alone. m rises only
* once VDD clears ncas by about a pMOS threshold, which is when the ncas replica regulates.
xmhs m ncas vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ trips near 0.9 V below VDD against xmhk
xmhk m nbias vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ 1.25 uA, an eighth of a unit

* LEVEL DETECTOR
xmdet okb_hv ncas dd vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ trips at about half of ncas against xmpu
xmdm dd m vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ same as xmdet
xmpu okb_hv vss vdd vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ weak, holds the flag clear by default
xcpu okb_hv vdd cap_cmim w=5u l=5u                                                          $ about 37 fF, keeps the flag clear while VDD ramps faster than xmpu
xmrst okb_hv en_hv vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ clears the flag with EN low

* FLAG DRIVER
xmfn ok_hv okb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum, drives the flag into two hv gates
xmfp ok_hv okb_hv vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ twice the n width for a centred threshold

.ends hr_valid
