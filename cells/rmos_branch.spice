* R-MOSFET unit branch
.subckt rmos_branch a b vc vss
* 3 squares, 2 um wide: about 0.8 kOhm, a share near 0.01 of the 66.3 kOhm branch
* The poly share is kept small for the tone's compression. With a share of 0.5 the device runs
* at 0.19 V of overdrive at fast, -40 C, code 0 and its square-law term returns through the
* series poly; the device alone keeps its even-order term, which the differential core cancels.
xr a m vss rppd w=2u l=6u b=0
* 2.775u is 5 % wider than the first cut's 2.64u, which lowers vc at slow, 85 C, code 31 by
* 61 mV so that the integrator's output keeps its margin to vddh at vdd 1.32 V. It costs 0.9 dB
* of THD at fast, -40 C, code 0. The long L is for Vth matching.
xm m vc b vss sg13_hv_nmos w=2.775u l=16u ng=1 as=0.9435p ad=0.9435p ps=6.23u pd=6.23u
.ends rmos_branch
