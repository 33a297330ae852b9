Master loop trim steps

* supplies through 1 Ohm onto 200 pF of decoupling
* Ramped from zero with uic, because the clock generator's cross-coupled gates leave the
* operating point without a solution. From 58 us vddh carries a 100 mVpp tone at 200 kHz,
* which the post script follows to vc. It starts after codes 0 and 31, so their margins
* see the corner's own rail.
vsupply vdd_source 0 pwl(0 0 100n {vdd})
rsupply vdd_source vdd 1
csupply vdd 0 200p
vsupplyh vddh_ramp 0 pwl(0 0 100n {vddh})
vtone vddh_source vddh_ramp sin(0 50m 200k 58u 0 0)
rsupplyh vddh_source vddh 1
csupplyh vddh 0 200p
ibias vdd ib 10u
xcm1 vdd vcm 0 rppd w=1u l=100u b=0
xcm2 vcm 0 0 rppd w=1u l=100u b=0

* reference clock, 3.2 MHz
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 155.25n 312.5n)
rclock clock_source clk 1k
xclock clk ph1 ph1b ph2 ph2b vdd 0 clock_gen

* trim word: code 0, then 31 at 36 us, then 16 at 58 us
vtrim0 trim0_source 0 pwl(0 0 36u 0 36.001u {vdd} 58u {vdd} 58.001u 0)
vtrim1 trim1_source 0 pwl(0 0 36u 0 36.001u {vdd} 58u {vdd} 58.001u 0)
vtrim2 trim2_source 0 pwl(0 0 36u 0 36.001u {vdd} 58u {vdd} 58.001u 0)
vtrim3 trim3_source 0 pwl(0 0 36u 0 36.001u {vdd} 58u {vdd} 58.001u 0)
vtrim4 trim4_source 0 pwl(0 0 36u 0 36.001u {vdd} 80u {vdd})
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k

* master loaded by the slave's triode gates and the vc wire
xmaster vc ph1 ph1b ph2 ph2b trim0 trim1 trim2 trim3 trim4 vcm ib vdd vddh 0 master
xgate0 vcm vcm vc 0 rmos_branch
xgate1 vcm vcm vc 0 rmos_branch
xgate2 vcm vcm vc 0 rmos_branch
xgate3 vcm vcm vc 0 rmos_branch
xgate4 vcm vcm vc 0 rmos_branch
xgate5 vcm vcm vc 0 rmos_branch
xgateq0 vcm vcm vc 0 rmos_q
xgateq1 vcm vcm vc 0 rmos_q
xwire vc 0 cparasitic c=200f

* C_X, C_int and the summing node's capacitor at this corner
* Copies of the bank's base capacitor, of one unit, of the integrating capacitor and of the
* ten summing-node capacitors, driven with a 0.5 V/us ramp.
vbase base 0 pulse(0 0.5 0 1u 1u 0 2u)
xbase base 0 cap_cmim w=53.69u l=53.69u
vunit unit 0 pulse(0 0.5 0 1u 1u 0 2u)
xunit unit 0 cap_cmim w=3.915u l=3.915u
vint int 0 pulse(0 0.5 0 1u 1u 0 2u)
xint int 0 cap_cmim w=81.6u l=81.6u
vsumcap sumcap 0 pulse(0 0.5 0 1u 1u 0 2u)
xsumcap0 sumcap 0 cap_cmim w=81.6u l=81.6u
xsumcap1 sumcap 0 cap_cmim w=81.6u l=81.6u
xsumcap2 sumcap 0 cap_cmim w=81.6u l=81.6u
xsumcap3 sumcap 0 cap_cmim w=81.6u l=81.6u
xsumcap4 sumcap 0 cap_cmim w=81.6u l=81.6u
xsumcap5 sumcap 0 cap_cmim w=81.6u l=81.6u
xsumcap6 sumcap 0 cap_cmim w=81.6u l=81.6u
xsumcap7 sumcap 0 cap_cmim w=81.6u l=81.6u
xsumcap8 sumcap 0 cap_cmim w=81.6u l=81.6u
xsumcap9 sumcap 0 cap_cmim w=81.6u l=81.6u

.control
set num_threads=1
set wr_singlescale
unset wr_vecnames
save v(vc) v(vddh) v(xmaster.vcraw) v(xmaster.va) v(xmaster.sum) i(vbase) i(vunit) i(vint) i(vsumcap)
save @n.xmaster.xrep2.xm.nsg13_hv_nmos[ids] @n.xmaster.xrep4.xm.nsg13_hv_nmos[ids]
save @n.xmaster.xamp.xsrc.nsg13_hv_pmos[vdss] @n.xmaster.xamp.xdrv.nsg13_hv_nmos[vdss]
tran 10n 80u 0 50n uic

* one table for the post script
* Replica current is the drain current of the device next to the summing node in each chain.
let chain1 = @n.xmaster.xrep2.xm.nsg13_hv_nmos[ids]
let chain2 = @n.xmaster.xrep4.xm.nsg13_hv_nmos[ids]
let source_sat = @n.xmaster.xamp.xsrc.nsg13_hv_pmos[vdss]
let driver_sat = @n.xmaster.xamp.xdrv.nsg13_hv_nmos[vdss]
wrdata master_vc.txt v(vc) v(vddh) v(xmaster.vcraw) v(xmaster.va) v(xmaster.sum) chain1 chain2 source_sat driver_sat i(vbase) i(vunit) i(vint) i(vsumcap)
.endc

.end
