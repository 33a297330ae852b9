Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and the fix that was
made. Figures are from schematic runs.

Slave filter and opamp
----------------------

Low opamp gain
   The first opamp had 51 dB of open-loop gain. The cause was the low output resistance of short
   sg13_lv NMOS devices. The input pair, tail and current sinks were moved to L = 4 um and the
   output PMOS widened to 80 um, which gave 4 dB more.

Common-mode loop that could not be opened
   With the common-mode sense inside the opamp, the common-mode loop could not be broken at any
   pin, and breaking it at the sense node alone showed -180 degrees at DC from the outer
   common-mode path. The sense was moved to its own cell (core_cmsense), and both common-mode
   loops are now broken at the opamp outputs.

Opamp2 phase margin at fast
   Opamp2 had 58.8 degrees at the fast corner. The Miller zero resistor was raised to about
   4 kOhm and the Miller capacitor cut to 1.3 pF.

Loop-gain shelf at slow
   A 5 kOhm zero resistor flattened opamp1's loop gain near crossover at -40 C and left about
   4 dB of gain margin. The resistor was set to about 4 kOhm (rppd l = 15 um).

Common-mode tail headroom at slow
   The common-mode amplifier's tail had 25 mV beyond Vdsat at 1.08 V. Its input pair was widened
   from 4 um to 12 um.

Tone compression of the triode branches
   With the poly carrying half of each branch, the device's square-law term returned as a cubic
   through the series poly and compressed the calibration tone by 0.99 % at fast, -40 C, code 0.
   The poly was cut to 3 squares (a share near 0.01), which brings every point under 0.3 %.

Operating point short of settling behind the ripple filter
   With master_filter on vc, Newton failed and the transient operating point stopped at 10 us
   with vc about 3 % short, so AC runs disagreed with a settled transient by 1.3 to 12 %. The
   core benches now run a 40 us transient operating point and fail unless vc is within 1 mV of
   its level.

Second common-mode loop through the ADC load
   An ADC load returned to vcm through the bias divider's impedance closed a second common-mode
   loop and cut its phase margin to 32 degrees at tt. The load now returns to the ADC's own
   reference.

Noise sweep short of the band edge
   The first noise sweep ended just below 200 kHz, so the integration failed its band check. The
   sweep now runs from 0.8 to 250 kHz.

Master loop
-----------

Reference ripple
   The switched capacitor sampled the reference difference while the replica averaged it, which
   set the master 14 % low. The reference decoupling was raised.

Summing-node slewing
   Each charge packet dropped the summing node by 0.25 V, and it overshot by 70 mV at the end of
   phase 2. A 20 pF capacitor was added on the summing node and the Miller capacitor cut to 1 pF.
   That capacitor went to vddh at first, which put rail disturbances on the virtual ground with
   a gain near 1 from vddh to vc between 40 and 100 kHz. It now goes to vss.

Master's spread from the integrator's mirror
   Over 30 model draws at tt the master's vc at code 16 had a sigma of 20.8 mV, which put 3.3 %
   of spread on the raw corner against the 2.2 % that the bank can hold at 3 sigma. The
   integrator's 4u/1u hv NMOS mirror gave most of it, the input pair the rest. Both are now
   longer, and the tracking error's sigma fell from 2.3 % to 0.7 % (design notes, Master loop).

Master replica set 6.5 % low
   The amplifier held the summing node's mean at the mean of vref, while the bank sampled vref
   at its sawtooth minimum and the summing node 11 mV above its mean at the end of phase 2, so
   the bank worked on 332.9 mV where the replica saw 311.7 mV. The amplifier now takes vref
   sampled at the end of phase 1, and the replica tracks within 0.3 % at tt.

Trim bits short of charge at slow, -40 C
   The transmission gates that pass va are near threshold at slow, -40 C, so the left plate and
   bit 4 stayed millivolts short and the replica was set up to 2.8 % high at code 31. Wider gates
   fix it but move every other point by about -0.3 % and take 40 mV of vc margin at slow, 85 C,
   so the fix is open.

Integrator phase margin
   The integrator amplifier had 52 to 57 degrees. Its zero resistor was raised from 2.8 to
   10 kOhm, giving at least 60.6 degrees.

Cascoded level shifter
   A cascoded level shifter never switched, because its PMOS loads got only about 1 V of gate
   drive. The plain cross-coupled shifter was restored.

Delay-cell clock generator
   The first clock generator needed 18 delay cells a phase for 5 ns of non-overlap at fast, and
   cost about a minute of CPU for each microsecond of transient. The delays are now RC sections.

Calibration path
----------------

Comparator hold latch
   A NAND hold latch loaded the two nodes of the strobed latch unequally, depending on its state,
   so every decision stuck. Equal inverters now buffer both nodes ahead of a NOR latch.

Comparator gain
   Capacitive summing left a gain of only 1.75 from the hold nodes to the latch. A second
   offset-stored stage raised it to about 5.9.

DAC reference current
   The DAC's PMOS reference ran 34 % high because of DIBL in its NMOS copy at a 0.6 V drain. The
   references are now cascoded.

DAC headroom
   The DAC's PMOS sources kept only 25 mV beyond Vdsat at typical with a 16 kOhm level shift. The
   shift is now 19.5 kOhm.

Comparator offset from the latch
   With the preamplifiers' offsets stored, the trip point still had a sigma of 0.53 mV over 30
   draws at tt (1.6 mV at 3 sigma against the designed 1 mV). Larger latch devices brought it
   to 0.29 mV, which showed the latch's own offset as the main term, and 150 kOhm second-stage
   loads to 0.21 mV at tt and 0.35 mV at fast.

Comparator trip search stopped at slow
   With the larger latch, one slow draw stopped on 'timestep too small' 7 ns after the strobe
   in the last step of the trip search, where the latch is nearly metastable. The trip deck now
   sets a 1 TOhm shunt on every node.

DAC tone shaped by its own common mode
   The DAC's outputs were held only by a slow common-mode loop, so the slave's common-mode input
   current and the cells' switching charge moved the single-ended taps by millivolts, and
   break-before-make switching left cascode drains open for a moment. tapp's peak-to-peak was
   1.039 times its fundamental's against a clean staircase's 1.0064. A fast proportional
   common-mode path and make-before-break gating from kit cells now keep both taps within 0.16 %
   of a clean staircase.

Staircase levels set by finger width
   In weak inversion the current per width follows the finger width, so cells with 7.6 to
   8.7 um fingers put the levels up to 2 % off. Every mirror device now has 2.18 um fingers and
   the weights are whole fingers.

Detector bleed eleven times its design
   A 0.15 um NMOS mirrored from a 1 um diode gave 5.5 nA instead of 0.5 nA, so the hold node
   drooped nearly 1 mV a clock and each latch read the phase of the last crest, which the windows
   shift by a quarter period every bit. Both bleeds now come from identical narrow devices at
   about 0.1 nA.

Comparator operating point
   The comparator's storage nodes had no DC path with storage open, and the operating point
   failed at slow with mismatch. Storage is now held closed whenever the comparator is not
   comparing.

Detector reset switches leaking at fast
   The off lv reset switches leaked 0.6 nA (NMOS) and 2.7 nA (PMOS) into the hold nodes at ff,
   85 C, six to twenty-seven times the bleed, so the minima drooped by up to 1.6 mV/us and each
   reading followed the time since its last crest. The reset switches are now thick-oxide
   devices that leak about 10 pA there. Longer lv devices were no cure, because the long-channel
   lv NMOS has the lower Vth and leaks more.

Output common mode against the tap's
   The core's outputs sat 7.2 mV (tt) to 11.0 mV (fast) above vcm while the tap sat at vcm, and
   the detectors, whose NMOS and PMOS followers read a common-mode shift at different gains, kept
   part of it in the compared difference. The input-stage loads run at a lower Vds than the
   common-mode diode that mirrors into them, and the tail above its reference's Vds. The diodes
   (xmd, xme) were narrowed from 2u to 1.84u, which brings the outputs within 1.3 mV of vcm at
   every corner.

Common-mode loop margin after centring
   With the common-mode pair balanced, opamp2's common-mode loop crossed higher and its phase
   margin fell from 57.9 to 55.7 degrees at fast and from 56.8 to 54.7 degrees at fast, -40 C.
   The sense bypass capacitors in core_cmsense were widened from 8.2u to 10u sides (100 to
   150 fF), which gives 59.0 and 58.3 degrees.

PMOS follower well tied to its source
   Tying the min detector's PMOS well to vmin to match the NMOS's gain made the fast error worse
   (0.84 % and then 1.53 % against 0.24 % without it). The low gain of the minima came from the
   leakage above, not the body effect, and with the well tied a common-mode shift reaches the
   minima at a gain near 1 against the maxima's near 0.8. The well stays on vdd.

Detection bench stopped at iref
   The bench's operating point failed at slow, and once its supply-ramp form also stopped on
   'timestep too small' at the iref pin. The bench starts from a supply ramp with uic and puts
   200 fF of pin wire load on iref.

Model tone run without an operating point at slow
   After the detectors' reset switches and the core's common-mode diodes changed, the model's
   tone run at slow ran out of DC iterations at ib1 (timestep too small, also behind a transient
   operating point), so the calibration bench stopped after its circuit run. Either change alone
   was enough to fail it. The deck now allows 1000 DC iterations (itl1), with which it converges.

Calibration model
-----------------

Master lock drift in the model run
   A 40 us master lock still drifted 1.2 mV at slow, where the integrator first sits at its rail
   for about 5 us. The settled value is extrapolated from three 8-clock averages.

Detector error with a mismatched amplitude
   The detector error measured with the output 13 % above the tap picked up the followers' gain
   below 1. The reference string in that run is now driven so that its tap matches the expected
   output.

Layout of lpf_core
------------------

Slave capacitor over the MIM limit
   One 87.82 um MIM is 7712 um2, over the 5625 um2 that a single MIM may have (MIM.g), and the
   kit's PCell stops at 8 pF. Each slave capacitor was split into four 43.91 um units, in the
   schematic too.

Wire loads refused by LVS
   LVS stopped on the cparasitic wire loads in lpf_core.spice and core_ota.spice, which no layout
   can hold. They were removed once the block was drawn, because the extraction now gives the
   wiring.

Five-nanometre notch at the damping devices
   DRC found an M1.b notch at each rq device. The script took the finger height as w/ng
   (3.733 um), while the PCell draws 3.73 um, so the strip extensions started 5 nm off the strips.
   The script now takes the strip ends from the PCell's own Metal1.

Port label off its track
   Pin.f_M3 flagged the ib1 label, which sat 0.2 um past a track that has a single connection
   point. Labels are now placed on the track's end point.

Noise bench stopped on the extraction
   The noise bench's plausibility check stopped on two rppd bodies with no thermal noise. They
   were the dummy branches' resistors, whose ends are both on vss. The bench now leaves out
   resistors shorted in the core's own netlist and still fails on any other silent body.

THD row judged on the schematic
   In lpf_core's own configuration, the opamp's subcells were listed as cells with no layout, so
   the THD row counted as met on their schematics although the flat extraction already holds
   them. They are now part of lpf_core's schematic, and only the bench's undrawn neighbours remain.

Metal1 notch beside a drop's via pad
   With 10 um fingers, a source drop of m6 landed 0.04 um beside a source strip's extension, and
   DRC found an M1.b notch, because the 0.4 um via pad overhangs the 0.3 um strap bar by 0.05 um.
   A drop that would land 0.28 to 0.46 um from a strip of its own bar is now centred on that
   strip.

Whole circuit
-------------

Whole-circuit run too slow
   The first whole-circuit transient took about 15 CPU minutes for 40 us, which would have been
   over two hours for the calibration. The delay-cell clock generator was replaced by RC delays,
   the DAC's gate logic moved into the controller, and the truncation tolerances were loosened
   after a master run showed 0.8 mV of difference in the settled Vc. The calibration at typical
   now takes about 31 minutes of CPU.

Singular matrix at the master's operating point
   With its supplies on from the start, the master's lock run in the model stopped on a singular
   matrix in 11 of 30 draws, at the clock generator's cross-coupled gates. The supplies now ramp
   up from zero, as in the whole-circuit run.

Clock edges counted twice by the logic
   The logic's input bridge had an unknown band from 0.35 to 0.65 of vdd. A timepoint inside it on
   a clock edge gave Icarus 0, X, 1, which it counts as two rising edges, so a run at reltol 1e-4
   and trtol 7 ran each bit in half its time and ended at code 15. Both thresholds now sit at
   vdd/2, and the calibration bench fails unless cal_done rises exactly at the designed count (982
   clocks then, 790 since the search was shortened) after the
   first edge after reset.

Silent wrong values in the benches
   The log reader dropped a SPICE suffix (3m read as 3.0), and a trim bit between the rails read
   as 0. The reader now scales suffixes and fails on any other text, and every trim bit must lie
   within 10 % of vdd of a rail when the bench reads it.

Gate-oxide leakage in the master's capacitors
   The lv NMOS capacitors on the master's summing node and held reference leak through the gate
   oxide, 148 nA and 15 nA at fast, 85 C in operating-point runs on the schematic, which set the
   replica 1.5 % low there. The references' lv capacitors leaked 2.3 and 0.65 uA. The summing
   node, the held reference and vref now take MIM capacitors and va an hv NMOS, and fast, 85 C
   reads 0.14 %.

Thick-oxide varactors too slow to simulate
   The kit's sg13_hv_svaricap gives 0.68 to 0.79 pF in 138 um2 and does not leak, but m= on it is
   dropped silently, and 409 repeated cells made the master bench seven times slower per
   timepoint (136 s against 19 s for 8 us). MIM and an hv NMOS are used instead.

Weak vref capacitor at slow, -40 C
   An hv PMOS from vref to vdd gives only 42 pF at slow, -40 C, because vref sits 0.68 V below
   vdd. The larger sawtooth set the replica 3.6 % low at every code. vref now takes 100 pF of MIM.

Right plate's switch charge on the summing node
   Widening all four transmission gates of the bank to 12 um set the replica 1.1 % low at slow,
   -40 C and 0.45 % low at tt, because the right plate's channel charge lands on the summing
   node. Only the left plate's gates are widened now.

References still settling at code 0
   With 30 kOhm legs and about 200 pF on each reference, the references settled with about
   5.5 us after power-up, and code 0 still moved 0.4 % in its last 3 us at slow, -40 C. The legs
   are halved and code 0 is held until 36 us.

Tracking figure moved by the rail tone
   At code 16 the vddh tone moved the slopes that the post script takes from single clock
   periods, and the figure moved 0.19 % in 3 us at fast, 85 C. The slopes now come from two
   windows of one tone period each.

Full vddh across the level shifter's gates
   The first level shifter swung every hv gate between vss and vddh, so at fast (vddh 3.6 V) its
   devices saw up to 3.89 V across gate and source or drain, with the latch nodes ringing below
   vss, against the 3.3 V rating. The shifter is now cascoded, with gates at vddh/3 and 2 vddh/3
   from a 600 kOhm string, and its worst pair is 2.65 V in the stress bench at fast (schematic,
   signoff sim stress --corner fast).

Timestep too small at the iref pin
   In the clean-clone CI of ddf5a8c the slow corner's calibration and detection runs stopped on
   'timestep too small' at iref, at 5.9 us and 140.6 us, where the pin had only the reference
   diode behind the bench's current source. The benches now drive iref into 1 pF of pin
   capacitance, and the slow detection run completes. The slow calibration then stopped at
   5.90 us at node inp, which the next entry explains.

Slave handed to an unpowered DAC
   cal_en and sel_dac rose on the same clock, so the mux joined the slave to DAC outputs that sat
   at 0.08 V. At slow the slave's inputs fell toward 0.24 V, where the first opamp's tail leaves
   saturation (0.300 V of room), and the run stopped on 'timestep too small' at 5.90 us. sel_dac
   now rises 16 clocks after cal_en and falls 16 clocks before it. The slow calibration completes
   (code 13, 199.99 kHz on the 790-clock search), and the hand-over bench reads at most 18.7 and
   54.7 mV of input common-mode excursion at slow.

Detection bench stopped at slow after the fingers changed
   With the core's opamps drawn in 10 um fingers, the detection bench at slow stopped on
   'timestep too small' at iref at 10.94 us, on a step of the tone, with the old and the new tap
   alike. The bench now drives iref into 2 pF of pad and wire capacitance instead of 1 pF, and the
   slow run completes (0.267 %). The whole-circuit decks keep 1 pF, with which every corner
   completes.

Tone ripple in the hand-over bench's settling read
   The first slow run of the hand-over bench failed its own settling check, because while the
   tone runs the output common mode carries about 0.5 mV peak-to-peak at the tone and its second
   harmonic, more than the 0.2 mV band. Settling is now read on the mean over one tone period
   while the tone runs.

DAC common-mode loop short of margin at fast
   The first loop-gain run of the DAC's common-mode loop, broken where the sense node meets both
   amplifiers' gates, gave 58.2, 62.3 and 54.6 deg at tt, slow and fast. The 0.1 pF feed-forward
   capacitors across the 200 kOhm sense resistors left a pole and a zero of the divider at about
   4 and 8 MHz, under the loop's 9 MHz unity. With 0.4 pF each the margin is 68.9, 70.1 and
   67.3 deg (signoff sim dac_loop), and the DAC bench's rows move by less than 0.01 of their
   limits.


trim_sel high from power-up started the search for two clocks
   The trim_sel synchroniser and the trim_ext delay flops were cleared by the synchronised reset,
   so for the first two clocks after the reset release the sequencer saw trim_sel low. cal_done
   stayed low, cal_en rose and one DAC cell was steered, and on the whole circuit at tt cal_en
   reached full level. Those flops are now cleared by rst_n itself and fill during the reset
   synchroniser's clocks. The logic testbench checks this case, and the planted fault
   select_sync_reset undoes the fix.

Powered-down DAC outputs left floating
   With cal_en low every DAC source and sink is off and the load string's centre is open, so the
   4 pF output capacitors held the common mode that the DAC last had. In the external-trim run
   with the old logic, dacp and dacn still sat at 0.461 V about 39 us after two clocks of cal_en,
   against 0.058 V when the DAC was never enabled. Two small NMOS switches now pull dacp and dacn
   to vss while en is low.

Mux closed on both paths while vdd was down
   With vddh up first and vdd still at 0, both of the level shifter's pull-downs were off and its
   latch settled with both outputs at vddh, so the mux joined the signal pins to the DAC outputs.
   The pins' 0.66 V then forward-biased the DAC's PMOS drains into their unpowered n-well by
   0.53 V (stress bench at fast, the new forward-bias figure). A weak pull-up on the latch node
   that drives the DAC switch's pull-up, a weak pull-down on that output and 0.15 pF from vddh to
   the latch node now hold the DAC switch open until vdd is up. The worst forward bias is 0.27 V,
   at a kit cell's internal node on its own edges. The hand-over bench's excursions moved to
   85.8 mV (hand-over) and 27.2 mV (hand-back) at slow, against 16.7 and 58.2 mV before, because
   the DAC switch now closes a little later.

DAC switch held open at slow by its own safe-state pull-down
   The clean-clone CI of cbaea20 gave 1.9e15 Ohm for the DAC-path switches at slow, and with
   them open the slow calibration ended at 217.94 kHz and the detection bench read 100 %. The
   level shifter's new pull-down on the DAC switch's gate had its gate on vcasn, which is two
   thirds of vddh (2.0 V at slow), not one third as its comment read, so it drew more than the
   output PMOS could give with 0.93 V of drive at ss, -40 C: the switch's gate stopped at 0.64 V.
   Its gate is now on vcasp (vddh/3). In `signoff sim dac --corner slow` the switches read
   90.7 Ohm, the slow calibration ends at code 12, 198.71 kHz, and the stress bench's forward
   bias at fast is unchanged at 0.266 V. The fix and the fault came in one commit with only the
   hand-over bench run at slow, which does not read the switch's resistance.

DAC loop-gain bench without an operating point at tt
   The same CI run's DAC loop-gain bench stopped at tt: gmin and source stepping failed and the
   transient fallback gave 'timestep too small'. The level shifter's latch and the DAC's outputs,
   whose common mode the broken loop no longer sets, had no starting point. The bench now sets
   the latch in the calibration position and the DAC outputs at vdd/2 with .nodeset.

Model tone run without an operating point at slow
   The model's tone run, which drives the slave from the real DAC, dac_load and input_mux, found
   no operating point at slow. It now starts from a supply ramp with uic and takes steps of at
   most 10 ns. A draw whose tone run still stops on 'timestep too small' is run again at the
   default truncation, and the model bench says so in its log.

Slave drawn differently in each model deck of one draw
   ngspice draws each instance's mismatch in netlist order, so the slave's draw in the tone run,
   the master run and the AC runs of one draw depended on what each deck placed ahead of it.
   Every model deck that holds lpf_core and input_mux now instantiates them first, so the slave
   has the same mismatch in all runs of one draw.

Calibrated response overwritten by the model's runs
   Every AC run of the slave wrote slave_response.txt, and the calibration bench calls the model
   after its own AC run of the calibrated slave, so the file it left held the model's last run at
   the tone's balance. The first response plot showed 200.0 kHz at all three corners. Each run's
   table is now kept under its run's name (response.txt for the calibrated slave).

vcraw's headroom at code 31 too small at a high core supply
   At slow, 85 C with vddh at 3.0 V and vdd at 1.32 V, vc at code 31 reaches 2.585 V, because the
   triode channels sit at vdd/2, and the integrator's output source needs 0.24 V to stay saturated,
   so vcraw's margin to vddh beyond it is 0.166 V against 0.3 V. The slow corner pairs vddh 3.0 V
   with vdd 1.08 V only, so no run had reached the case. A lower-density output source with 5 %
   wider triode devices gave 0.329 V but broke the tone's compression row at tt and the detection
   row at fast in the whole CI, so it was taken out, and the case is open.
