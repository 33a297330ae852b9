* Two-phase non-overlapping clock
.subckt clock_gen clk ph1 ph1b ph2 ph2b vdd vss

* input complement
xin clkb clk vdd vss sg13g2_inv_1

* cross-coupled gates
xnand1 n1 clk fb2 vdd vss sg13g2_nand2_1
xnand2 n2 clkb fb1 vdd vss sg13g2_nand2_1

* RC delays set the non-overlap
* rppd and cap_cmim instead of a chain of delay cells: 36 delay cells made the whole-circuit
* transient several times longer, and an RC tracks the corners no worse than gate delays.
* 70 kOhm with 150 fF: 0.69 RC is 7 ns at typical and still 5.5 ns at fast
xr1 n1 d1 vss rppd w=0.5u l=134u b=0
xc1 d1 vss cap_cmim w=10u l=10u
xr2 n2 d2 vss rppd w=0.5u l=134u b=0
xc2 d2 vss cap_cmim w=10u l=10u

* square the delayed edges
xsq1 d1b d1 vdd vss sg13g2_inv_1
xsq2 d2b d2 vdd vss sg13g2_inv_1
xfb1 fb1 d1b vdd vss sg13g2_inv_1
xfb2 fb2 d2b vdd vss sg13g2_inv_1

* output drivers for the switch gates, about 60 fF each
xo1 ph1 fb1 vdd vss sg13g2_inv_4
xo1b ph1b d1b vdd vss sg13g2_inv_4
xo2 ph2 fb2 vdd vss sg13g2_inv_4
xo2b ph2b d2b vdd vss sg13g2_inv_4

* wire loads
xw1 ph1 vss cparasitic c=20f
xw2 ph1b vss cparasitic c=20f
xw3 ph2 vss cparasitic c=20f
xw4 ph2b vss cparasitic c=20f
.ends clock_gen
