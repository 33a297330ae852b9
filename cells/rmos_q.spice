* R-MOSFET damping branch
.subckt rmos_q a b vc vss
* unit branch length times 0.7071
xr a m vss rppd w=2u l=4.24u b=0
* unit branch width times 1.4142 at the same L, so one vc tunes both
xm m vc b vss sg13_hv_nmos w=3.394u l=16u ng=1 as=1.154p ad=1.154p ps=7.468u pd=7.468u
.ends rmos_q
