* hr_bias: IBIAS reference, unit mirror gates and fold cascode gates
*
* Unit devices for every mirror fed from nbias and pbias:
*   sg13_hv_nmos w=2u l=2u   10 uA
*   sg13_hv_pmos w=7u l=2u   10 uA
* Junctions: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u) for one finger.

.subckt hr_bias ibias en_hv enb_hv nbias pbias ncas pcas vdd vss

* REFERENCE DIODE
xmref ibias ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 10 uA at about 1.05 V, the unit every nbias mirror copies

* NBIAS SWITCHES
xmpass ibias en_hv nbias vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ passes about 1 V with a 3.3 V gate
xmnoff nbias enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ holds every sink off with EN low

* PBIAS DIODE
xmnp pbias nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 10 uA, the nbias unit, so pbias carries IBIAS
xmpd pbias pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ the pbias unit: 10 uA at the size every pbias source copies
xmpoff pbias en_hv vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ holds every source off with EN low

* CASCODE GATES
* ncas is built on a replica of the p pair with its gate at VSS, so the bottom fold nodes follow
* the pair's VT over process and temperature. The rppd drop moves them below the replica's source
* by a fixed 57 mV, which leaves the pair 0.1 V past VDSsat at VCM = 0.1 V and the sinks saturated.
xmcn1 ntop pbias vdd vdd sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ 10 uA from one pbias unit: 5 uA down xmcn2, 5 uA through xrcn
xmcn2 ntop ntop nrep vss sg13_hv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u     $ 5 uA, xmncl's current density at mid-range
xmcn3 nrep vss vss nrep sg13_hv_pmos w=92u l=0.5u ng=4 as=31.28p ad=31.28p ps=184.7u pd=184.7u   $ p pair replica at a twelfth of its density, own well like the pair
xrcn ntop ncas vss rppd w=0.5u l=22u                                                        $ 11.5 kOhm, 57 mV at 5 uA
xmcn4 ncas nbias ncs vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ two unit sinks in series, 5 uA through xrcn
xmcn5 ncs nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ second of the two series units that give 5 uA
xmcnoff ncas enb_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum, a switch that grounds ncas with EN low
xmcp1 pcas nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 10 uA, one nbias unit
xmcp2 pcas pcas vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ pcas about 1.9 V below VDD, puts the top fold nodes near VDD - 0.55 V
xmcpoff pcas en_hv vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum, a switch that lifts pcas to VDD with EN low

.ends hr_bias
