* R-MOSFET unit branch
.subckt rmos_branch a b vc vss
* 3 squares, 2 um wide: about 0.8 kOhm, a share near 0.01 of the 66.3 kOhm branch
* The poly share is kept small for the tone's compression. With a share of 0.5 the device runs
* at 0.19 V of overdrive at fast, -40 C, code 0 and its square-law term returns through the
* series poly; the device alone keeps its even-order term, which the differential core cancels.
xr a m vss rppd w=2u l=6u b=0
* W/L = 2.64u/16u gives 65 kOhm near vc = 2.1 V at typical and leaves vc_margin 0.34 V at slow,
* 85 C, code 31; the long L is for Vth matching
xm m vc b vss sg13_hv_nmos w=2.64u l=16u ng=1 as=0.898p ad=0.898p ps=5.96u pd=5.96u
.ends rmos_branch
