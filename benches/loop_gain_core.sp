* Biquad built from its leaf cells with both opamps open at their outputs.
* It must follow cells/lpf_core.spice and cells/opamp.spice device for device.
.subckt loop_biquad inp inn vc vcm ib1 ib2 vdd vss r1p r1n f1p f1n r2p r2n f2p f2n
xa1 s1p s1n r1p r1n cm1 vcm ib1 vdd vss core_ota
xs1 f1p f1n cm1 vss core_cmsense
xrin1 inp s1n vc vss rmos_branch
xrin2 inn s1p vc vss rmos_branch
xrq1 f1p s1n vc vss rmos_q
xrq2 f1n s1p vc vss rmos_q
xc11a s1n f1p cap_cmim w=43.91u l=43.91u
xc11b s1n f1p cap_cmim w=43.91u l=43.91u
xc11c s1n f1p cap_cmim w=43.91u l=43.91u
xc11d s1n f1p cap_cmim w=43.91u l=43.91u
xc12a s1p f1n cap_cmim w=43.91u l=43.91u
xc12b s1p f1n cap_cmim w=43.91u l=43.91u
xc12c s1p f1n cap_cmim w=43.91u l=43.91u
xc12d s1p f1n cap_cmim w=43.91u l=43.91u
xrf1 f2n s1n vc vss rmos_branch
xrf2 f2p s1p vc vss rmos_branch
xa2 s2p s2n r2p r2n cm2 vcm ib2 vdd vss core_ota
xs2 f2p f2n cm2 vss core_cmsense
xr21 f1p s2n vc vss rmos_branch
xr22 f1n s2p vc vss rmos_branch
xc21a s2n f2p cap_cmim w=43.91u l=43.91u
xc21b s2n f2p cap_cmim w=43.91u l=43.91u
xc21c s2n f2p cap_cmim w=43.91u l=43.91u
xc21d s2n f2p cap_cmim w=43.91u l=43.91u
xc22a s2p f2n cap_cmim w=43.91u l=43.91u
xc22b s2p f2n cap_cmim w=43.91u l=43.91u
xc22c s2p f2n cap_cmim w=43.91u l=43.91u
xc22d s2p f2n cap_cmim w=43.91u l=43.91u
xw1 s1p vss cparasitic c=20f
xw2 s1n vss cparasitic c=20f
xw3 s2p vss cparasitic c=20f
xw4 s2n vss cparasitic c=20f
xw5 f1p vss cparasitic c=20f
xw6 f1n vss cparasitic c=20f
xw7 f2p vss cparasitic c=20f
xw8 f2n vss cparasitic c=20f
xw9 vc vss cparasitic c=50f
.ends loop_biquad

* ADC and peak detector load, returned to the ADC's own reference
.subckt loop_load outp outn ref
cadc1 outp ref 2p
cadc2 outn ref 2p
radc1 outp ref 100k
radc2 outn ref 100k
cpd1 outp ref 100f
cpd2 outn ref 100f
.ends loop_load

* source impedance and input multiplexer, DAC side idle on its string's impedance
.subckt loop_input srcp srcn inp inn vcm vddh
rsp srcp sp 1k
rsn srcn sn 1k
xmux sp sn dacp dacn inp inn g_sig g_dac 0 input_mux
rgon vddh g_sig 1k
rgoff g_dac 0 1k
ridle1 dacp vcm 10k
ridle2 dacn vcm 10k
xcp inp 0 cparasitic c=50f
xcn inn 0 cparasitic c=50f
.ends loop_input

* supplies and references
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vcmref vcmref 0 {vdd/2}
rcm vcmref vcm 10k
vadc adcref 0 {vdd/2}
vsp sp 0 {vdd/2} ac 0.5
vsn sn 0 {vdd/2} ac 0.5 180
vsq sq 0 {vdd/2}

* vc for every copy through its own ripple filter from one searched level
vraw vcraw 0 1.9
xflt0 vcraw vc0 0 master_filter
xflt1 vcraw vc1 0 master_filter
xflt2 vcraw vc2 0 master_filter
xflt3 vcraw vc3 0 master_filter
xflt4 vcraw vc4 0 master_filter

* trim reference: the real core at the searched vc
iref1 vdd ib01 10u
iref2 vdd ib02 10u
xin0 sp sn inp inn vcm vddh loop_input
xtrim inp inn outp outn vc0 vcm ib01 ib02 vdd 0 lpf_core
xloadt outp outn adcref loop_load

* opamp1 differential loop
ia11 vdd ib11 10u
ia12 vdd ib12 10u
xin1 sq sq q1p q1n vcm vddh loop_input
xl1 q1p q1n vc1 vcm ib11 ib12 vdd 0 a1rp a1rn a1fp a1fn a1o2p a1o2n a1o2p a1o2n loop_biquad
xload1 a1o2p a1o2n adcref loop_load
vza1p a1fp a1rp dc 0 ac 1
vza1n a1fn a1rn dc 0 ac 1 180
iza1p 0 a1fp dc 0 ac 0
iza1n 0 a1fn dc 0 ac 0

* opamp2 differential loop
ia21 vdd ib21 10u
ia22 vdd ib22 10u
xin2 sq sq q2p q2n vcm vddh loop_input
xl2 q2p q2n vc2 vcm ib21 ib22 vdd 0 a2o1p a2o1n a2o1p a2o1n a2rp a2rn a2fp a2fn loop_biquad
xload2 a2fp a2fn adcref loop_load
vza2p a2fp a2rp dc 0 ac 1
vza2n a2fn a2rn dc 0 ac 1 180
iza2p 0 a2fp dc 0 ac 0
iza2n 0 a2fn dc 0 ac 0

* opamp1 common-mode loop, the same break driven in phase
ic11 vdd ib31 10u
ic12 vdd ib32 10u
xin3 sq sq q3p q3n vcm vddh loop_input
xl3 q3p q3n vc3 vcm ib31 ib32 vdd 0 c1rp c1rn c1fp c1fn c1o2p c1o2n c1o2p c1o2n loop_biquad
xload3 c1o2p c1o2n adcref loop_load
vzc1p c1fp c1rp dc 0 ac 1
vzc1n c1fn c1rn dc 0 ac 1
izc1p 0 c1fp dc 0 ac 0
izc1n 0 c1fn dc 0 ac 0

* opamp2 common-mode loop
ic21 vdd ib41 10u
ic22 vdd ib42 10u
xin4 sq sq q4p q4n vcm vddh loop_input
xl4 q4p q4n vc4 vcm ib41 ib42 vdd 0 c2o1p c2o1n c2o1p c2o1n c2rp c2rn c2fp c2fn loop_biquad
xload4 c2fp c2fn adcref loop_load
vzc2p c2fp c2rp dc 0 ac 1
vzc2n c2fn c2rn dc 0 ac 1
izc2p 0 c2fp dc 0 ac 0
izc2n 0 c2fn dc 0 ac 0

.control
set num_threads=1
* Newton fails with the ripple filters in place; a 40 us transient op from zero lets vc settle
* behind them, where the default 10 us leaves it 3 % short.
optran 0 0 0 100n 40u 0
set wr_singlescale
unset wr_vecnames
save outp outn vc0 inp inn a1rp a1rn a1fp a1fn a2rp a2rn a2fp a2fn c1rp c1rn c1fp c1fn c2rp c2rn c2fp c2fn
save vza1p#branch vza1n#branch vza2p#branch vza2n#branch vzc1p#branch vzc1n#branch vzc2p#branch vzc2n#branch

* bisect the level behind the filters for a 200 kHz corner on the real core
let vlow = 1.3
let vhigh = 3.0
let step = 0
while step < 14
  let vmid = (vlow + vhigh) / 2
  alter vraw = vmid
  ac dec 40 10k 1meg
  let hdb = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
  let f3 = -1
  meas ac g0 find hdb at=10k
  let level = g0 - 3.0103
  meas ac f3 when hdb=level
  if f3 < 0
    echo "trim search: no -3 dB point at vc = $&vmid"
    quit 1
  end
  if f3 > 200k
    let vhigh = vmid
  else
    let vlow = vmid
  end
  let step = step + 1
end
let vcx = (vlow + vhigh) / 2
alter vraw = vcx
set level = "$&vcx"
op
let vc_op = v(vc0)
echo "loop gain at vc = $&vc_op V, level $level V"
if abs(vc_op - $level) > 1m
  echo "vc did not settle at the operating point"
  quit 1
end

* voltage injection
ac dec 40 1k 1g
set injv = $curplot

* current injection
foreach source vza1p vza1n vza2p vza2n vzc1p vzc1n vzc2p vzc2n
  alter $source acmag = 0
end
foreach source iza1p iza1n iza2p iza2n izc1p izc1n izc2p izc2n
  alter $source acmag = 1
end
alter iza1n acphase = 180
alter iza2n acphase = 180
ac dec 40 1k 1g

* combine the two injections: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv1 = -({$injv}.v(a1rp) - {$injv}.v(a1rn)) / ({$injv}.v(a1fp) - {$injv}.v(a1fn))
let ir1 = (i(vza1p) - i(vza1n)) / 2
let ti1 = ir1 / (1 - ir1)
let loop1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -({$injv}.v(a2rp) - {$injv}.v(a2rn)) / ({$injv}.v(a2fp) - {$injv}.v(a2fn))
let ir2 = (i(vza2p) - i(vza2n)) / 2
let ti2 = ir2 / (1 - ir2)
let loop2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let tv3 = -({$injv}.v(c1rp) + {$injv}.v(c1rn)) / ({$injv}.v(c1fp) + {$injv}.v(c1fn))
let ir3 = (i(vzc1p) + i(vzc1n)) / 2
let ti3 = ir3 / (1 - ir3)
let loop3 = (tv3 * ti3 - 1) / (tv3 + ti3 + 2)
let tv4 = -({$injv}.v(c2rp) + {$injv}.v(c2rn)) / ({$injv}.v(c2fp) + {$injv}.v(c2fn))
let ir4 = (i(vzc2p) + i(vzc2n)) / 2
let ti4 = ir4 / (1 - ir4)
let loop4 = (tv4 * ti4 - 1) / (tv4 + ti4 + 2)
wrdata loop_opamp1.txt loop1
wrdata loop_opamp2.txt loop2
wrdata loop_cmfb1.txt loop3
wrdata loop_cmfb2.txt loop4
.endc
