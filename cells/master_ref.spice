* Master loop references
.subckt master_ref va vref vdd vss

* divider
* Equal top and bottom legs centre va and vref on vdd/2, so the replica's two triode
* devices sit about vcm. About 27 uA with the replica and SC load of 33 kOhm across the middle.
* Low legs for start-up: the references' 180 to 210 pF settle with about 2.5 us, so the
* loop has locked 36 us after power-up at slow, -40 C.
xrtop vdd va vss rppd w=1u l=57.5u b=0 ; 15 kOhm
xrmid va vref vss rppd w=1u l=63.5u b=0 ; 16.5 kOhm, sets va - vref near vdd/4 loaded
xrbot vref vss vss rppd w=1u l=57.5u b=0 ; 15 kOhm

* decoupling
* Each reference takes or returns C_X (va - vref) in packets once or twice a clock, so both
* carry a sawtooth of about 13 mVpp and the bank samples them near its lowest point. The
* summing amplifier's reference is therefore a sampled copy of vref, taken in the master.
* lv MOS capacitors leaked 2.3 uA from va at fast, 85 C and pulled the replica's midpoint
* 24 mV under vcm, so va takes a thick-oxide NMOS, 1.2 to 1.7 pF a device in AC runs.
* vref takes MIM, because a thick-oxide PMOS to vdd gave only 42 pF at slow, -40 C, and its
* larger sawtooth set the replica 2.5 % lower there.
xcva vss va vss vss sg13_hv_nmos w=40u l=10u m=64 as=8p ad=8p ps=41u pd=41u ; gate on va, 78 to 108 pF
xcvref0 vref vss cap_cmim w=81.6u l=81.6u ; 10 pF, ten give 100 pF
xcvref1 vref vss cap_cmim w=81.6u l=81.6u ; 10 pF
xcvref2 vref vss cap_cmim w=81.6u l=81.6u ; 10 pF
xcvref3 vref vss cap_cmim w=81.6u l=81.6u ; 10 pF
xcvref4 vref vss cap_cmim w=81.6u l=81.6u ; 10 pF
xcvref5 vref vss cap_cmim w=81.6u l=81.6u ; 10 pF
xcvref6 vref vss cap_cmim w=81.6u l=81.6u ; 10 pF
xcvref7 vref vss cap_cmim w=81.6u l=81.6u ; 10 pF
xcvref8 vref vss cap_cmim w=81.6u l=81.6u ; 10 pF
xcvref9 vref vss cap_cmim w=81.6u l=81.6u ; 10 pF
.ends master_ref
