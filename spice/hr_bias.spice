* hr_bias: IBIAS reference, unit mirror gates and fold cascode gates
*
* Unit devices for every mirror fed from nbias and pbias:
*   sg13_hv_nmos w=2u l=2u   10 uA
*   sg13_hv_pmos w=7u l=2u   10 uA
* Junctions: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u) for one finger.

.subckt hr_bias ibias en_hv enb_hv nbias pbias ncas pcas vdd vss

* REFERENCE DIODE
xmref ibias ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 10 uA at about 1.05 V, unit device

* NBIAS SWITCHES
xmpass ibias en_hv nbias vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ passes about 1 V with a 3.3 V gate
xmnoff nbias enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ holds every sink off with EN low

* PBIAS DIODE
xmnp pbias nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ 10 uA, unit device
xmpd pbias pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u  $ unit device
xmpoff pbias en_hv vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ holds every source off with EN low

* CASCODE GATES
xmcn1 ncas pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ 10 uA, unit device
xmcn2 ncas ncas vss vss sg13_hv_nmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ ncas about 1.6 V, puts the bottom fold nodes near 0.5 V
xmcnoff ncas enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcp1 pcas nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ 10 uA, unit device
xmcp2 pcas pcas vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ pcas about 1.9 V below VDD, puts the top fold nodes near VDD - 0.55 V
xmcpoff pcas en_hv vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends hr_bias
