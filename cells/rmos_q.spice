* R-MOSFET damping branch
.subckt rmos_q a b vc vss
* unit branch length times 0.7071: 23.5 kOhm, half the branch
xr a m vss rppd w=2u l=181u b=0
* unit branch width times 1.4142 at the same L, so one vc tunes both
xm m vc b vss sg13_hv_nmos w=5.09u l=8u ng=1 as=1.731p ad=1.731p ps=10.86u pd=10.86u
.ends rmos_q
