* R-MOSFET damping branch
.subckt rmos_q a b vc vss
* unit branch length times 0.7071
xr a m vss rppd w=2u l=7.07u b=0
* unit branch width times 1.4142 at the same L, so one vc tunes both
xm m vc b vss sg13_hv_nmos w=3.39u l=16u ng=1 as=1.153p ad=1.153p ps=7.46u pd=7.46u
.ends rmos_q
