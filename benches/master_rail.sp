Master rail rejection, vddh to vc
* Averaged master as in benches/loop_gain_integrator.sp, with no break and with an AC tone on
* vddh through 1 Ohm. It covers 1 kHz to 1 MHz at ten points a decade. A transient on the
* clocked master cannot reach 1 kHz within its CPU time, so the master bench checks the
* clocked circuit at 200 kHz only, near the loop's own bandwidth.

* supplies and bias
vrr_vdd rr_vdd 0 {vdd}
vrr_vddh rr_rail 0 dc {vddh} ac 1
rrr_rail rr_rail rr_vddh 1
irr_ib rr_vdd rr_ib 10u
vrr_on rr_on 0 {vdd}

* references and replica
xrr_ref rr_va rr_vref rr_vdd 0 master_ref
xrr_rep1 rr_va rr_mid1 rr_raw 0 rmos_branch
xrr_rep2 rr_sum rr_mid1 rr_raw 0 rmos_branch
xrr_rep3 rr_va rr_mid2 rr_raw 0 rmos_branch
xrr_rep4 rr_sum rr_mid2 rr_raw 0 rmos_branch

* SC resistor held in phase 1, code 16, and its average
xrr_sc rr_sum rr_va rr_vref rr_on 0 0 rr_on 0 0 0 0 rr_on rr_vdd 0 master_sc
xrr_avg rr_sum rr_vb 0 rppd w=1u l=255u b=0
xrr_vbtop rr_vdd rr_vb 0 rppd w=1u l=100u b=0
xrr_vbbot rr_vb 0 0 rppd w=1u l=14u b=0
xrr_avgva rr_va rr_vref 0 rppd w=1u l=255u b=0
xrr_avgret rr_vdd rr_vref 0 rppd w=1u l=620u b=0

* integrator as in the master
xrr_amp rr_raw rr_sum rr_vref rr_ib rr_vdd rr_vddh 0 master_amp
xrr_cint rr_sum rr_raw cap_cmim w=81.6u l=81.6u
xrr_csum0 rr_sum 0 cap_cmim w=81.6u l=81.6u
xrr_csum1 rr_sum 0 cap_cmim w=81.6u l=81.6u
xrr_csum2 rr_sum 0 cap_cmim w=81.6u l=81.6u
xrr_csum3 rr_sum 0 cap_cmim w=81.6u l=81.6u
xrr_csum4 rr_sum 0 cap_cmim w=81.6u l=81.6u
xrr_csum5 rr_sum 0 cap_cmim w=81.6u l=81.6u
xrr_csum6 rr_sum 0 cap_cmim w=81.6u l=81.6u
xrr_csum7 rr_sum 0 cap_cmim w=81.6u l=81.6u
xrr_csum8 rr_sum 0 cap_cmim w=81.6u l=81.6u
xrr_csum9 rr_sum 0 cap_cmim w=81.6u l=81.6u
xrr_wsum rr_sum 0 cparasitic c=30f
xrr_wraw rr_raw 0 cparasitic c=30f

* ripple filter and the slave's gates
xrr_flt rr_raw rr_vc 0 master_filter
xrr_gate0 rr_vcm rr_vcm rr_vc 0 rmos_branch
xrr_gate1 rr_vcm rr_vcm rr_vc 0 rmos_branch
xrr_gate2 rr_vcm rr_vcm rr_vc 0 rmos_branch
xrr_gate3 rr_vcm rr_vcm rr_vc 0 rmos_branch
xrr_gate4 rr_vcm rr_vcm rr_vc 0 rmos_branch
xrr_gate5 rr_vcm rr_vcm rr_vc 0 rmos_branch
xrr_gateq0 rr_vcm rr_vcm rr_vc 0 rmos_q
xrr_gateq1 rr_vcm rr_vcm rr_vc 0 rmos_q
xrr_cm1 rr_vdd rr_vcm 0 rppd w=1u l=100u b=0
xrr_cm2 rr_vcm 0 0 rppd w=1u l=100u b=0

.control
set num_threads=1
save rr_vc rr_vddh
op
ac dec 10 1k 1meg
let gain_db = db(v(rr_vc) / v(rr_vddh))
let rail_rejection_db = -vecmax(gain_db)
print rail_rejection_db
.endc

.end
