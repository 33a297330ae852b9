Master loop locked at one trim word, then stepped to two more

* trim words and timing in clocks, set by the model
* The lock ends at lock_end with three 8-clock averages lock_spacing apart. With phases = 3 the
* word then steps to code_second and code_third, each held for step_clocks with its averages
* ending step_spacing apart at the end of its hold.
.param code_lock = 16
.param code_second = 31
.param code_third = 0
.param phases = 3
.param lock_end = 96
.param lock_spacing = 16
.param step_clocks = 32
.param step_spacing = 8
.param clk = 312.5n
.param average_clocks = 8
.param second_start = {lock_end*clk}
.param third_start = {(lock_end + step_clocks)*clk}
.param stop = {(lock_end + (phases - 1)*step_clocks + 0.5)*clk}
.csparam phases = {phases}
.csparam clk = {clk}
.csparam average_clocks = {average_clocks}
.csparam lock_end = {lock_end}
.csparam lock_spacing = {lock_spacing}
.csparam step_clocks = {step_clocks}
.csparam step_spacing = {step_spacing}
.csparam stop = {stop}

* supplies ramp up, so the clock generator's latch starts from a defined state
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddh vddh 0 pwl(0 0 1u {vddh})
vcm vcm 0 {vdd/2}
iib vdd ib 10u

* 3.2 MHz clock through the master's own phase generator
vclk clk_source 0 pulse(0 {vdd} {clk/2} 1n 1n {clk/2 - 1n} {clk})
rclk clk_source clk 50
xclock clk ph1 ph1b ph2 ph2b vdd 0 clock_gen

* trim word through 1 kOhm
.param lock0 = {floor(code_lock/1) - 2*floor(code_lock/2)}
.param lock1 = {floor(code_lock/2) - 2*floor(code_lock/4)}
.param lock2 = {floor(code_lock/4) - 2*floor(code_lock/8)}
.param lock3 = {floor(code_lock/8) - 2*floor(code_lock/16)}
.param lock4 = {floor(code_lock/16) - 2*floor(code_lock/32)}
.param second0 = {floor(code_second/1) - 2*floor(code_second/2)}
.param second1 = {floor(code_second/2) - 2*floor(code_second/4)}
.param second2 = {floor(code_second/4) - 2*floor(code_second/8)}
.param second3 = {floor(code_second/8) - 2*floor(code_second/16)}
.param second4 = {floor(code_second/16) - 2*floor(code_second/32)}
.param third0 = {floor(code_third/1) - 2*floor(code_third/2)}
.param third1 = {floor(code_third/2) - 2*floor(code_third/4)}
.param third2 = {floor(code_third/4) - 2*floor(code_third/8)}
.param third3 = {floor(code_third/8) - 2*floor(code_third/16)}
.param third4 = {floor(code_third/16) - 2*floor(code_third/32)}
vtrim0 trim0_source 0 pwl(0 {lock0*vdd} {second_start} {lock0*vdd} {second_start + 1n} {second0*vdd}
+ {third_start} {second0*vdd} {third_start + 1n} {third0*vdd})
vtrim1 trim1_source 0 pwl(0 {lock1*vdd} {second_start} {lock1*vdd} {second_start + 1n} {second1*vdd}
+ {third_start} {second1*vdd} {third_start + 1n} {third1*vdd})
vtrim2 trim2_source 0 pwl(0 {lock2*vdd} {second_start} {lock2*vdd} {second_start + 1n} {second2*vdd}
+ {third_start} {second2*vdd} {third_start + 1n} {third2*vdd})
vtrim3 trim3_source 0 pwl(0 {lock3*vdd} {second_start} {lock3*vdd} {second_start + 1n} {second3*vdd}
+ {third_start} {second3*vdd} {third_start + 1n} {third3*vdd})
vtrim4 trim4_source 0 pwl(0 {lock4*vdd} {second_start} {lock4*vdd} {second_start + 1n} {second4*vdd}
+ {third_start} {second4*vdd} {third_start + 1n} {third4*vdd})
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k

xmaster vc ph1 ph1b ph2 ph2b trim0 trim1 trim2 trim3 trim4 vcm ib vdd vddh 0 master

* slave's triode gates with their channels at vcm, and the vc wire
xgate0 vcm vcm vc 0 rmos_branch
xgate1 vcm vcm vc 0 rmos_branch
xgate2 vcm vcm vc 0 rmos_branch
xgate3 vcm vcm vc 0 rmos_branch
xgate4 vcm vcm vc 0 rmos_branch
xgate5 vcm vcm vc 0 rmos_branch
xgateq0 vcm vcm vc 0 rmos_q
xgateq1 vcm vcm vc 0 rmos_q
xwire vc 0 cparasitic c=200f

* copies of the bank's base capacitor and one unit on a 0.5 V/us ramp, for C_X at this corner
vbase base 0 pulse(0 0.5 0 1u 1u 0 2u)
xbase base 0 cap_cmim w=53.69u l=53.69u
vunit unit 0 pulse(0 0.5 0 1u 1u 0 2u)
xunit unit 0 cap_cmim w=3.915u l=3.915u

* looser truncation tolerances, as in the whole-circuit run
.option reltol=1e-3 trtol=50

.control
set num_threads=1
save v(vc) v(xmaster.va) v(xmaster.sum) i(vbase) i(vunit)
save @n.xmaster.xrep2.xm.nsg13_hv_nmos[ids] @n.xmaster.xrep4.xm.nsg13_hv_nmos[ids]
tran 20n $&stop 0 50n
meas tran base_current avg i(vbase) from=0.2u to=0.8u
meas tran unit_current avg i(vunit) from=0.2u to=0.8u

* The replica's current is the drain current of the device next to the summing node in each chain.
let across = v(xmaster.va) - v(xmaster.sum)
let replica = @n.xmaster.xrep2.xm.nsg13_hv_nmos[ids] + @n.xmaster.xrep4.xm.nsg13_hv_nmos[ids]

* averages of each phase, latest last
let stage = 0
while stage < phases
  if stage = 0
    let last = lock_end
    let spacing = lock_spacing
  else
    let last = lock_end + stage * step_clocks
    let spacing = step_spacing
  end
  let window = 0
  while window < 3
    let end_time = (last - (2 - window) * spacing) * clk
    let start_time = end_time - average_clocks * clk
    meas tran vc_average avg v(vc) from=$&start_time to=$&end_time
    meas tran across_average avg across from=$&start_time to=$&end_time
    meas tran replica_average avg replica from=$&start_time to=$&end_time
    echo "phase $&stage window $&window: vc $&vc_average across $&across_average replica $&replica_average"
    let window = window + 1
  end
  let stage = stage + 1
end
.endc
.end
