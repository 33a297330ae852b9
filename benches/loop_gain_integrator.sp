* Master loop, broken at the integrator amplifier's output
* The SC resistor is replaced by its average: C_X is held in phase 1 (across va and vref, off
* the summing node), and bench current sources take (sum - 2 vref + va)/66.3 kOhm, 1/(f C_X)
* at code 16, from the summing node and from va and return twice that into vref, as the
* clocked C_X does. The break is at the amplifier's output, so the returned signal passes
* through both the integrating capacitor and the replica, as in the clocked loop.

* supplies and bias
vlgi_vdd lgi_vdd 0 {vdd}
vlgi_vddh lgi_vddh 0 {vddh}
ilgi_ib lgi_vdd lgi_ib 10u
vlgi_on lgi_on 0 {vdd}

* references and replica
xlgi_ref lgi_va lgi_vref lgi_vdd 0 master_ref
xlgi_rep1 lgi_va lgi_mid1 lgi_node 0 rmos_branch
xlgi_rep2 lgi_sum lgi_mid1 lgi_node 0 rmos_branch
xlgi_rep3 lgi_va lgi_mid2 lgi_node 0 rmos_branch
xlgi_rep4 lgi_sum lgi_mid2 lgi_node 0 rmos_branch

* SC resistor held in phase 1, code 16, and its average
xlgi_sc lgi_sum lgi_va lgi_vref lgi_on 0 0 lgi_on 0 0 0 0 lgi_on lgi_vdd 0 master_sc
blgi_scx lgi_sum 0 i=(v(lgi_sum)-2*v(lgi_vref)+v(lgi_va))/66.3k
blgi_sca lgi_va 0 i=(v(lgi_sum)-2*v(lgi_vref)+v(lgi_va))/66.3k
blgi_scr 0 lgi_vref i=2*(v(lgi_sum)-2*v(lgi_vref)+v(lgi_va))/66.3k

* integrating capacitor and summing-node capacitance, as in the master
xlgi_cint lgi_sum lgi_node cap_cmim w=81.6u l=81.6u
xlgi_csum lgi_vddh lgi_sum lgi_vddh lgi_vddh sg13_hv_pmos w=40u l=10u m=13 as=8p ad=8p ps=41u pd=41u
xlgi_wsum lgi_sum 0 cparasitic c=30f

* amplifier with the loop break at its output
xlgi_amp lgi_raw lgi_sum lgi_vref lgi_ib lgi_vdd lgi_vddh 0 master_amp
llgi_break lgi_raw lgi_node 1g
clgi_inject lgi_drive lgi_node 1
vlgi_drive lgi_drive 0 dc 0 ac 1
xlgi_wraw lgi_node 0 cparasitic c=30f

* ripple filter and slave gates
xlgi_flt lgi_node lgi_vc 0 master_filter
clgi_gates lgi_vc 0 2p

.control
set num_threads=1
set wr_singlescale
op
ac dec 20 1 1g
let loop = -v(lgi_raw)/v(lgi_node)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_integrator.txt loop_re loop_im
.endc
