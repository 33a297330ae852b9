Master loop trim steps

* supplies
* Ramped from zero with uic, because the clock generator's cross-coupled gates leave the
* operating point without a solution.
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupplyh vddh 0 pwl(0 0 100n {vddh})
ibias vdd ib 10u
vmid vcm 0 {vdd/2}

* reference clock, 3.2 MHz
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 155.25n 312.5n)
rclock clock_source clk 1k
xclock clk ph1 ph1b ph2 ph2b vdd 0 clock_gen

* trim word: code 0, then 31 at 30 us, then 16 at 55 us
vtrim0 trim0_source 0 pwl(0 0 30u 0 30.001u {vdd} 55u {vdd} 55.001u 0)
vtrim1 trim1_source 0 pwl(0 0 30u 0 30.001u {vdd} 55u {vdd} 55.001u 0)
vtrim2 trim2_source 0 pwl(0 0 30u 0 30.001u {vdd} 55u {vdd} 55.001u 0)
vtrim3 trim3_source 0 pwl(0 0 30u 0 30.001u {vdd} 55u {vdd} 55.001u 0)
vtrim4 trim4_source 0 pwl(0 0 30u 0 30.001u {vdd} 80u {vdd})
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

* ripple-free probe for the overshoot
* A buffered 0.5 us RC takes the 3.2 MHz ripple on vc down about tenfold, so the overshoot
* figure shows the loop's settling rather than the ripple. It adds no overshoot of its own.
bprobe probe_in 0 v=v(vc)
rprobe probe_in vc_smooth 50k
cprobe vc_smooth 0 10p

* replica check
* A copy of the replica with its gates on vc and its ends on copies of the master's va and
* summing node gives the resistance that the loop has set. Its current enters vcheck at
* the minus node, so it reads negative.
bcheck_a check_a 0 v=v(xmaster.va)
bcheck_b check_b 0 v=v(xmaster.sum)
vcheck check_b check_sense 0
xcheck1 check_a check_mid1 vc 0 rmos_branch
xcheck2 check_sense check_mid1 vc 0 rmos_branch
xcheck3 check_a check_mid2 vc 0 rmos_branch
xcheck4 check_sense check_mid2 vc 0 rmos_branch

* C_X at this corner
* Copies of the bank's base capacitor and of one unit, driven with a 0.5 V/us ramp.
vbase base 0 pulse(0 0.5 0 1u 1u 0 2u)
xbase base 0 cap_cmim w=53.69u l=53.69u
vunit unit 0 pulse(0 0.5 0 1u 1u 0 2u)
xunit unit 0 cap_cmim w=3.915u l=3.915u

.control
set num_threads=1
set wr_singlescale
save v(vc) v(vddh) v(vc_smooth) v(check_a) v(check_b) i(vcheck) i(vbase) i(vunit)
tran 10n 80u 0 50n uic

* capacitance from the rising ramp
meas tran base_current avg i(vbase) from=0.2u to=0.8u
meas tran unit_current avg i(vunit) from=0.2u to=0.8u
let cx_base = -base_current/5e5
let cx_unit = -unit_current/5e5

* replica check over the last 4 us of each code
meas tran check_a0 avg v(check_a) from=26u to=30u
meas tran check_b0 avg v(check_b) from=26u to=30u
meas tran check_i0 avg i(vcheck) from=26u to=30u
meas tran check_a31 avg v(check_a) from=51u to=55u
meas tran check_b31 avg v(check_b) from=51u to=55u
meas tran check_i31 avg i(vcheck) from=51u to=55u
meas tran check_a16 avg v(check_a) from=76u to=80u
meas tran check_b16 avg v(check_b) from=76u to=80u
meas tran check_i16 avg i(vcheck) from=76u to=80u
meas tran vc_ripple pp v(vc) from=78u to=80u
let ripple_code16_mv = 1e3*vc_ripple
let track_code0_pct = 100*(((check_a0 - check_b0)/(-check_i0))*3.2e6*cx_base - 1)
let track_code31_pct = 100*(((check_a31 - check_b31)/(-check_i31))*3.2e6*(cx_base + 31*cx_unit) - 1)
let track_code16_pct = 100*(((check_a16 - check_b16)/(-check_i16))*3.2e6*(cx_base + 16*cx_unit) - 1)
let cx_code16_pf = 1e12*(cx_base + 16*cx_unit)
print cx_code16_pf ripple_code16_mv track_code0_pct track_code31_pct track_code16_pct
wrdata master_vc.txt v(vc) v(vddh) v(vc_smooth)
.endc

.end
