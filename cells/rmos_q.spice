* R-MOSFET damping branch
.subckt rmos_q a b vc vss
* unit branch length times 0.7071
xr a m vss rppd w=2u l=4.24u b=0
* unit branch width times 1.4142 at the same L, so one vc tunes both
xm m vc b vss sg13_hv_nmos w=3.733u l=16u ng=1 as=1.269p ad=1.269p ps=8.146u pd=8.146u
.ends rmos_q
