* Master tuning loop
.subckt master vc ph1 ph1b ph2 ph2b trim0 trim1 trim2 trim3 trim4 vcm ib vdd vddh vss

* references
* The divider centres va and vref on vdd/2 itself, so vcm is not loaded and is left unconnected here.
xref va vref vdd vss master_ref

* replica
* Two chains of two unit branches, the triode devices of each chain facing each other.
* Each pair acts as one device of twice the length whose ends sit symmetric about vcm
* at any MOSFET share, as the slave's do at rest. The four together give one branch, 66.3 kOhm.
xrep1 va mid1 vcraw vss rmos_branch
xrep2 sum mid1 vcraw vss rmos_branch
xrep3 va mid2 vcraw vss rmos_branch
xrep4 sum mid2 vcraw vss rmos_branch

* switched-capacitor resistor
xsc sum va vref ph1 ph1b ph2 ph2b trim0 trim1 trim2 trim3 trim4 vdd vss master_sc

* sampled reference
* The bank sees vref only at the ends of the phases, where its sawtooth is lowest, while an
* amplifier on vref itself would hold the summing node at its mean. That put the replica 6.5 %
* low, so the amplifier's reference is vref sampled at the end of phase 1 and passed on in phase 2.
xh1n vsample ph1 vref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small for little charge injection
xh1p vsample ph1b vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xch1 vsample vss cap_cmim w=36.5u l=36.5u ; 2 pF, settles within phase 1
xh2n vheld ph2 vsample vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xh2p vheld ph2b vsample vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xch2 vheld vss cap_cmim w=77.5u l=77.5u ; 9 pF, so the held level moves 0.2 of a step a clock
xwsample vsample vss cparasitic c=10f
xwheld vheld vss cparasitic c=10f

* integrator
xamp vcraw sum vheld ib vdd vddh vss master_amp
xcint sum vcraw cap_cmim w=81.6u l=81.6u ; 10 pF, loop time constant near 2 us at typical; bottom plate on the driven side
* The SC charge packet lands on this capacitor first, so the summing node dips about
* 15 mV and the output stage never slews. It is referred to vss, because a capacitor to
* vddh put the rail on the virtual ground. MIM capacitors hold it, because an lv MOS
* capacitor leaked 148 nA at fast, 85 C, 2.9 % of the replica's current.
xcsum0 sum vss cap_cmim w=81.6u l=81.6u ; 10 pF, ten give 100 pF
xcsum1 sum vss cap_cmim w=81.6u l=81.6u ; 10 pF, ten give 100 pF
xcsum2 sum vss cap_cmim w=81.6u l=81.6u ; 10 pF, ten give 100 pF
xcsum3 sum vss cap_cmim w=81.6u l=81.6u ; 10 pF, ten give 100 pF
xcsum4 sum vss cap_cmim w=81.6u l=81.6u ; 10 pF, ten give 100 pF
xcsum5 sum vss cap_cmim w=81.6u l=81.6u ; 10 pF, ten give 100 pF
xcsum6 sum vss cap_cmim w=81.6u l=81.6u ; 10 pF, ten give 100 pF
xcsum7 sum vss cap_cmim w=81.6u l=81.6u ; 10 pF, ten give 100 pF
xcsum8 sum vss cap_cmim w=81.6u l=81.6u ; 10 pF, ten give 100 pF
xcsum9 sum vss cap_cmim w=81.6u l=81.6u ; 10 pF, ten give 100 pF
xwsum sum vss cparasitic c=30f
xwraw vcraw vss cparasitic c=30f

* ripple filter
xflt vcraw vc vss master_filter
.ends master
