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

* integrator
xamp vcraw sum vref ib vdd vddh vss master_amp
xcint sum vcraw cap_cmim w=81.6u l=81.6u ; 10 pF, loop time constant near 2 us at typical; bottom plate on the driven side
* The SC charge packet lands on this capacitor first, so the summing node dips about
* 60 mV instead of slewing the output stage, and is settled again by the end of phase 2.
* Its oxide area gives 20 pF; the model's value for this MOS capacitor has not been checked.
xcsum vddh sum vddh vddh sg13_hv_pmos w=40u l=10u m=13 as=8p ad=8p ps=41u pd=41u ; channel at vddh, gate on sum
xwsum sum vss cparasitic c=30f
xwraw vcraw vss cparasitic c=30f

* ripple filter
xflt vcraw vc vss master_filter
.ends master
