* Master loop references
.subckt master_ref va vref vdd vss

* divider
* Equal top and bottom legs centre va and vref on vdd/2, so the replica's two triode
* devices sit about vcm. About 13 uA with the replica and SC load of 33 kOhm across the middle.
xrtop vdd va vss rppd w=1u l=115u b=0 ; 30 kOhm
xrmid va vref vss rppd w=1u l=254u b=0 ; 66 kOhm, sets va - vref near vdd/4 loaded
xrbot vref vss vss rppd w=1u l=115u b=0 ; 30 kOhm

* decoupling
* Each reference feeds 1.5 pC a clock into C_X. The sample taken at the end of phase 1
* differs from the replica's average by about (C_X/C_d)^2/8, so C_d is made several times C_X.
* These MOS capacitors have 96 pF of oxide each, but a separate run found the kit's model giving
* only about 30 fF per 40u x 10u device, so the decoupling is far weaker than its area suggests.
xcva vss va vss vss sg13_lv_nmos w=40u l=10u m=20 as=8p ad=8p ps=41u pd=41u ; gate on va, channel at vss
xcvref vdd vref vdd vdd sg13_lv_pmos w=40u l=10u m=20 as=8p ad=8p ps=41u pd=41u ; gate on vref, channel at vdd
.ends master_ref
