* Offset-stored comparator for the calibration decision
.subckt comparator pmax_a pmax_b pmin_a pmin_b store latch en out ib vdd vss

* control logic
* kit cells, minimum size: they only drive switch gates and the latch tail
xinven enb en vdd vss sg13g2_inv_1
xinvst storeb store vdd vss sg13g2_inv_1
xandck clock latch en vdd vss sg13g2_and2_1

* bias
* reference diode for 10 uA at 1 uA/square
xmb0 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* shorts the reference when en is low
xmoff ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4 uA into the PMOS diode
xmb1 pbias ib vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS diode at 4 uA, 0.5 uA/square
xmbp pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* holds the PMOS tail off when en is low
xmpoff pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* maxima pair
* 4 uA tail, copy of the diode
xmta tail_a pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS because the maxima sit one NMOS Vgs below the tone (0.2 to 0.6 V); 8u/1u for low 1/f noise
xma1 xa pmax_a tail_a tail_a sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xma2 ya pmax_b tail_a tail_a sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 100 kOhm loads set a gain near 5 at 2 uA, under 10 at the slow corner
xra1 xa vss vss rppd w=0.5u l=192u b=0
xra2 ya vss vss rppd w=0.5u l=192u b=0

* minima pair
* 4 uA tail
xmtb tail_b ib vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NMOS because the minima sit one PMOS Vgs above the tone (0.8 to 1.0 V)
xmb1n yb pmin_a tail_b vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb2n xb pmin_b tail_b vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 100 kOhm loads to vdd, same gain as the maxima pair
xrb1 yb vdd vss rppd w=0.5u l=192u b=0
xrb2 xb vdd vss rppd w=0.5u l=192u b=0

* first offset storage and summing
* 0.5 pF: charge injection of the store switches stays near 0.5 mV
xcya ya ly cap_cmim w=18.25u l=18.25u
xcyb yb ly cap_cmim w=18.25u l=18.25u
xcxa xa lx cap_cmim w=18.25u l=18.25u
xcxb xb lx cap_cmim w=18.25u l=18.25u

* second stage
* 4 uA tail
xmt2 tail_2 ib vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same pair as the minima pair; its offset is stored behind it
xm21 x2 ly tail_2 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm22 y2 lx tail_2 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 150 kOhm loads to vdd for a gain near 7
xr21 x2 vdd vss rppd w=0.5u l=288u b=0
xr22 y2 vdd vss rppd w=0.5u l=288u b=0
* 0.5 pF coupling to the latch, large against its 70 fF input
xcy2 y2 ly2 cap_cmim w=18.25u l=18.25u
xcx2 x2 lx2 cap_cmim w=18.25u l=18.25u

* reference for the stored nodes
* rppd divider at vdd/2, 2 x 200 kOhm
xrr1 vdd vref vss rppd w=0.5u l=385u b=0
xrr2 vref vref_low vss rppd w=0.5u l=385u b=0
* keeps the divider off when en is low
xmroff vref_low en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcref vref vss cparasitic c=20f

* store switches
* minimum transmission gates to limit charge injection
xmslyn ly store vref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmslyp ly storeb vref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmslxn lx store vref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmslxp lx storeb vref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsly2n ly2 store vref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsly2p ly2 storeb vref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmslx2n lx2 store vref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmslx2p lx2 storeb vref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* strobed latch
* tail switched by the strobe
xmtl tail_l clock vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The latch's offset is not stored and reaches the input divided by the preamps' gain near 6,
* so its pairs are large: 16u/2u at the input and 8u/0.5u cross-coupled.
xml1 d1 ly2 tail_l vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xml2 d2 lx2 tail_l vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* cross-coupled pair
xmln1 s1 s2 d1 vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmln2 s2 s1 d2 vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmlp1 s1 s2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmlp2 s2 s1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* precharge while the strobe is low
xmr1 s1 clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2 s2 clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr3 d1 clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr4 d2 clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* result hold
* equal inverters keep the state-dependent load of the hold latch off the latch nodes
xins1 t1 s1 vdd vss sg13g2_inv_1
xins2 t2 s2 vdd vss sg13g2_inv_1
* NOR latch keeps the decision while the strobed latch precharges
xnq q t2 qb vdd vss sg13g2_nor2_1
xnqb qb t1 q vdd vss sg13g2_nor2_1
xbuf out q vdd vss sg13g2_buf_1
.ends comparator
