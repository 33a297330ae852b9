* Master loop references
.subckt master_ref va vref vdd vss

* divider
* Equal top and bottom legs centre va and vref on vdd/2, so the replica's two triode
* devices sit about vcm. About 13 uA with the replica and SC load of 33 kOhm across the middle.
xrtop vdd va vss rppd w=1u l=115u b=0 ; 30 kOhm
xrmid va vref vss rppd w=1u l=254u b=0 ; 66 kOhm, sets va - vref near vdd/4 loaded
xrbot vref vss vss rppd w=1u l=115u b=0 ; 30 kOhm

* decoupling
* Each reference takes or returns C_X (va - vref) in packets once or twice a clock, so both
* carry a sawtooth of about 13 mVpp and the bank samples them near its lowest point. The
* summing amplifier's reference is therefore a sampled copy of vref, taken in the master.
* Both lv MOS capacitors are inverted, 4.5 to 4.9 pF a device in AC runs (about 95 pF with m=20).
xcva vss va vss vss sg13_lv_nmos w=40u l=10u m=20 as=8p ad=8p ps=41u pd=41u ; gate on va, channel at vss
xcvref vdd vref vdd vdd sg13_lv_pmos w=40u l=10u m=20 as=8p ad=8p ps=41u pd=41u ; gate on vref, channel at vdd
.ends master_ref
