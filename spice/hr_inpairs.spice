* hr_inpairs: complementary input pairs

.subckt hr_inpairs gp gn tailn tailp ndp ndm pdp pdm vdd vss

* N PAIR
* Bulk at vss, since the hv nMOS has no isolated well here.
xmn1 ndp gp tailn vss sg13_hv_nmos w=25u l=1u as=8.5p ad=8.5p ps=50.68u pd=50.68u   $ 25 um2 for offset, 2I/gm = 0.18 V at 30 uA
xmn2 ndm gn tailn vss sg13_hv_nmos w=25u l=1u as=8.5p ad=8.5p ps=50.68u pd=50.68u   $ same as xmn1

* P PAIR
* Bulk at tailp in its own well, which removes body effect and keeps VT low near the monitor reference.
xmp1 pdp gp tailp tailp sg13_hv_pmos w=46u l=0.5u as=15.64p ad=15.64p ps=92.68u pd=92.68u   $ gm equal to the n pair at 60 uA, 2I/gm = 0.18 V
xmp2 pdm gn tailp tailp sg13_hv_pmos w=46u l=0.5u as=15.64p ad=15.64p ps=92.68u pd=92.68u   $ same as xmp1

.ends hr_inpairs
