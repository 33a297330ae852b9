* R-MOSFET damping branch
.subckt rmos_q a b vc vss
* unit branch length times 0.7071
xr a m vss rppd w=2u l=4.24u b=0
* unit branch width times 1.4142 at the same L, so one vc tunes both
xm m vc b vss sg13_hv_nmos w=3.925u l=16u ng=1 as=1.3345p ad=1.3345p ps=8.53u pd=8.53u
.ends rmos_q
