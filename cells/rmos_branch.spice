* R-MOSFET unit branch
.subckt rmos_branch a b vc vss
* 128 squares, 2 um wide for 15 nm um matching: 33.2 kOhm, half the branch
xr a m vss rppd w=2u l=256u b=0
* L = 8 um keeps the hv gate rating and lowers Vth mismatch; W sets 33 kOhm at Vov 0.45 V
xm m vc b vss sg13_hv_nmos w=3.6u l=8u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
.ends rmos_branch
