* hr_inpairs: complementary input pairs

.subckt hr_inpairs gp gn tailn tailp ndp ndm pdp pdm vdd vss

* N PAIR
* Each device is two units of two 6.25 um fingers in an ABBA row, drain in the middle.
* Bulk at vss, since the hv nMOS has no isolated well here.
xmn1a ndp gp tailn vss sg13_hv_nmos w=12.5u l=1u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u   $ 25 um2 a device for offset, 2I/gm = 0.18 V at 30 uA
xmn2a ndm gn tailn vss sg13_hv_nmos w=12.5u l=1u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u   $ same as xmn1a
xmn2b ndm gn tailn vss sg13_hv_nmos w=12.5u l=1u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u   $ same as xmn1a
xmn1b ndp gp tailn vss sg13_hv_nmos w=12.5u l=1u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u   $ same as xmn1a

* P PAIR
* Each device is two units of four 5.75 um fingers in an ABBA row, tail at both ends.
* Bulk at tailp in its own well, which removes body effect and keeps VT low near the monitor reference.
xmp1a pdp gp tailp tailp sg13_hv_pmos w=23u l=0.5u ng=4 as=6.095p ad=4.37p ps=36.62u pd=24.52u   $ gm equal to the n pair at 60 uA, 2I/gm = 0.18 V
xmp2a pdm gn tailp tailp sg13_hv_pmos w=23u l=0.5u ng=4 as=6.095p ad=4.37p ps=36.62u pd=24.52u   $ same as xmp1a
xmp2b pdm gn tailp tailp sg13_hv_pmos w=23u l=0.5u ng=4 as=6.095p ad=4.37p ps=36.62u pd=24.52u   $ same as xmp1a
xmp1b pdp gp tailp tailp sg13_hv_pmos w=23u l=0.5u ng=4 as=6.095p ad=4.37p ps=36.62u pd=24.52u   $ same as xmp1a

* END DUMMIES
xmdn1 vss vss vss vss sg13_hv_nmos w=6.25u l=1u as=2.125p ad=2.125p ps=13.18u pd=13.18u            $ one n finger, all terminals at vss
xmdn2 vss vss vss vss sg13_hv_nmos w=6.25u l=1u as=2.125p ad=2.125p ps=13.18u pd=13.18u            $ same as xmdn1
xmdp1 tailp vdd tailp tailp sg13_hv_pmos w=5.75u l=0.5u as=1.955p ad=1.955p ps=12.18u pd=12.18u    $ one p finger, gate at vdd holds it off
xmdp2 tailp vdd tailp tailp sg13_hv_pmos w=5.75u l=0.5u as=1.955p ad=1.955p ps=12.18u pd=12.18u    $ same as xmdp1

.ends hr_inpairs
