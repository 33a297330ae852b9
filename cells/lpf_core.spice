* Tow-Thomas R-MOSFET-C biquad
.subckt lpf_core inp inn outp outn vc vcm ib1 ib2 vdd vss

* lossy integrator
xa1 s1p s1n o1p o1n vcm ib1 vdd vss opamp
xrin1 inp s1n vc vss rmos_branch
xrin2 inn s1p vc vss rmos_branch
xrq1 o1p s1n vc vss rmos_q
xrq2 o1n s1p vc vss rmos_q
* 11.6 pF, bottom plate on the opamp output; sized so the typical search ends near code 16
xc11 s1n o1p cap_cmim w=87.82u l=87.82u
xc12 s1p o1n cap_cmim w=87.82u l=87.82u

* feedback crossed for the sign inversion
xrf1 outn s1n vc vss rmos_branch
xrf2 outp s1p vc vss rmos_branch

* integrator
xa2 s2p s2n outp outn vcm ib2 vdd vss opamp
xr21 o1p s2n vc vss rmos_branch
xr22 o1n s2p vc vss rmos_branch
xc21 s2n outp cap_cmim w=87.82u l=87.82u
xc22 s2p outn cap_cmim w=87.82u l=87.82u

* wire loads
xw1 s1p vss cparasitic c=20f
xw2 s1n vss cparasitic c=20f
xw3 s2p vss cparasitic c=20f
xw4 s2n vss cparasitic c=20f
xw5 o1p vss cparasitic c=20f
xw6 o1n vss cparasitic c=20f
xw7 outp vss cparasitic c=20f
xw8 outn vss cparasitic c=20f
xw9 vc vss cparasitic c=50f
.ends lpf_core
