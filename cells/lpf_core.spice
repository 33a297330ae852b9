* Tow-Thomas R-MOSFET-C biquad
.subckt lpf_core inp inn outp outn vc vcm ib1 ib2 vdd vss

* lossy integrator
xa1 s1p s1n o1p o1n vcm ib1 vdd vss opamp
xrin1 inp s1n vc vss rmos_branch
xrin2 inn s1p vc vss rmos_branch
xrq1 o1p s1n vc vss rmos_q
xrq2 o1n s1p vc vss rmos_q
* 11.6 pF, bottom plate on the opamp output; sized so the typical search ends near code 16
* Four 43.91 um units each, because one MIM may not exceed 5625 um2.
xc11a s1n o1p cap_cmim w=43.91u l=43.91u
xc11b s1n o1p cap_cmim w=43.91u l=43.91u
xc11c s1n o1p cap_cmim w=43.91u l=43.91u
xc11d s1n o1p cap_cmim w=43.91u l=43.91u
xc12a s1p o1n cap_cmim w=43.91u l=43.91u
xc12b s1p o1n cap_cmim w=43.91u l=43.91u
xc12c s1p o1n cap_cmim w=43.91u l=43.91u
xc12d s1p o1n cap_cmim w=43.91u l=43.91u

* feedback crossed for the sign inversion
xrf1 outn s1n vc vss rmos_branch
xrf2 outp s1p vc vss rmos_branch

* integrator
xa2 s2p s2n outp outn vcm ib2 vdd vss opamp
xr21 o1p s2n vc vss rmos_branch
xr22 o1n s2p vc vss rmos_branch
xc21a s2n outp cap_cmim w=43.91u l=43.91u
xc21b s2n outp cap_cmim w=43.91u l=43.91u
xc21c s2n outp cap_cmim w=43.91u l=43.91u
xc21d s2n outp cap_cmim w=43.91u l=43.91u
xc22a s2p outn cap_cmim w=43.91u l=43.91u
xc22b s2p outn cap_cmim w=43.91u l=43.91u
xc22c s2p outn cap_cmim w=43.91u l=43.91u
xc22d s2p outn cap_cmim w=43.91u l=43.91u

.ends lpf_core
