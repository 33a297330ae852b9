* vdd to vddh level shifter
.subckt level_shift in out outb vdd vddh vss

* input complement
xinv inb in vdd vss sg13g2_inv_1 ; kit cell, the input comes from a kit buffer

* pull-downs
* Wide and short, because their gates see only vdd against Vth near 0.75 V at slow, cold
xn1 nb in vss vss sg13_hv_nmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xn2 na inb vss vss sg13_hv_nmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* cross-coupled loads
* Narrow and long, so the pull-downs win at every corner
xp1 nb na vddh vddh sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 na nb vddh vddh sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters
* Sized to drive about 1 pF of hv switch gates within a few ns
xn3 out nb vss vss sg13_hv_nmos w=4u l=0.6u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xp3 out nb vddh vddh sg13_hv_pmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xn4 outb na vss vss sg13_hv_nmos w=4u l=0.6u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xp4 outb na vddh vddh sg13_hv_pmos w=8u l=0.6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
.ends level_shift
