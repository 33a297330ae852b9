* Master loop broken by double injection at the integrator amplifier's output
* It must follow cells/master.spice device for device. The SC resistor stands still in phase 1,
* so its bank loads va and vref as in that phase, and an rppd of 1/(f C_X) at code 16 from the
* summing node to a divider tap near 2 vref - va carries its average current. The held reference
* is a DC level in this analysis, so the amplifier's reference input sits on vref. Two more
* rppd carry the average charge that the bank draws from va and returns into vref, so the
* references and vc sit near their clocked levels.

* supplies and bias
vlgi_vdd lgi_vdd 0 {vdd}
vlgi_vddh lgi_vddh 0 {vddh}
ilgi_ib lgi_vdd lgi_ib 10u
vlgi_on lgi_on 0 {vdd}

* references and replica
xlgi_ref lgi_va lgi_vref lgi_vdd 0 master_ref
xlgi_rep1 lgi_va lgi_mid1 lgi_raw 0 rmos_branch
xlgi_rep2 lgi_sum lgi_mid1 lgi_raw 0 rmos_branch
xlgi_rep3 lgi_va lgi_mid2 lgi_raw 0 rmos_branch
xlgi_rep4 lgi_sum lgi_mid2 lgi_raw 0 rmos_branch

* SC resistor held in phase 1, code 16, and its average
xlgi_sc lgi_sum lgi_va lgi_vref lgi_on 0 0 lgi_on 0 0 0 0 lgi_on lgi_vdd 0 master_sc
xlgi_avg lgi_sum lgi_vb 0 rppd w=1u l=255u b=0
xlgi_vbtop lgi_vdd lgi_vb 0 rppd w=1u l=100u b=0
xlgi_vbbot lgi_vb 0 0 rppd w=1u l=14u b=0
xlgi_avgva lgi_va lgi_vref 0 rppd w=1u l=255u b=0
xlgi_avgret lgi_vdd lgi_vref 0 rppd w=1u l=620u b=0

* integrator as in the master
xlgi_amp lgi_out lgi_sum lgi_vref lgi_ib lgi_vdd lgi_vddh 0 master_amp
xlgi_cint lgi_sum lgi_raw cap_cmim w=81.6u l=81.6u
xlgi_csum0 lgi_sum 0 cap_cmim w=81.6u l=81.6u
xlgi_csum1 lgi_sum 0 cap_cmim w=81.6u l=81.6u
xlgi_csum2 lgi_sum 0 cap_cmim w=81.6u l=81.6u
xlgi_csum3 lgi_sum 0 cap_cmim w=81.6u l=81.6u
xlgi_csum4 lgi_sum 0 cap_cmim w=81.6u l=81.6u
xlgi_csum5 lgi_sum 0 cap_cmim w=81.6u l=81.6u
xlgi_csum6 lgi_sum 0 cap_cmim w=81.6u l=81.6u
xlgi_csum7 lgi_sum 0 cap_cmim w=81.6u l=81.6u
xlgi_csum8 lgi_sum 0 cap_cmim w=81.6u l=81.6u
xlgi_csum9 lgi_sum 0 cap_cmim w=81.6u l=81.6u
xlgi_wsum lgi_sum 0 cparasitic c=30f
xlgi_wraw lgi_raw 0 cparasitic c=30f

* break: voltage in series, current into the loaded side
vlgi_z lgi_raw lgi_out dc 0 ac 1
ilgi_z 0 lgi_raw dc 0 ac 0

* ripple filter and the slave's gates
xlgi_flt lgi_raw lgi_vc 0 master_filter
xlgi_gate0 lgi_vcm lgi_vcm lgi_vc 0 rmos_branch
xlgi_gate1 lgi_vcm lgi_vcm lgi_vc 0 rmos_branch
xlgi_gate2 lgi_vcm lgi_vcm lgi_vc 0 rmos_branch
xlgi_gate3 lgi_vcm lgi_vcm lgi_vc 0 rmos_branch
xlgi_gate4 lgi_vcm lgi_vcm lgi_vc 0 rmos_branch
xlgi_gate5 lgi_vcm lgi_vcm lgi_vc 0 rmos_branch
xlgi_gateq0 lgi_vcm lgi_vcm lgi_vc 0 rmos_q
xlgi_gateq1 lgi_vcm lgi_vcm lgi_vc 0 rmos_q
xlgi_cm1 lgi_vdd lgi_vcm 0 rppd w=1u l=100u b=0
xlgi_cm2 lgi_vcm 0 0 rppd w=1u l=100u b=0

.control
set num_threads=1
set wr_singlescale
unset wr_vecnames
save lgi_out lgi_raw lgi_sum lgi_vref vlgi_z#branch
op
print v(lgi_raw) v(lgi_sum) v(lgi_vref)

* voltage injection
ac dec 20 100 1g
set injv = $curplot

* current injection
alter vlgi_z acmag = 0
alter ilgi_z acmag = 1
ac dec 20 100 1g

* combine the two injections: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -{$injv}.v(lgi_out) / {$injv}.v(lgi_raw)
let ir = i(vlgi_z)
let ti = ir / (1 - ir)
let loop = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_integrator.txt loop
.endc
