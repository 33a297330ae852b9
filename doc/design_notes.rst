Design notes
============

The filter follows the power-up mismatch minimization of Vemulapalli's thesis (*Accurately Tunable
Low-voltage Continuous-time Filters*, Oregon State University, 2003): an R-MOSFET-C biquad
(Section 4.1.1), a switched-capacitor master that sets the triode devices' gate voltage
(Section 4.1.2), and a power-up search driven by a quarter-sine current DAC, peak detectors and a
differential-difference comparator (Sections 3 and 4.2). The coarse digital search ahead of a
continuous analog loop also follows Cracan, Cojan and Brinzoi (*Mixed-Signal Automatic Tuning
Circuit for Integrated Analog Filters*, Bulletin of the Polytechnic Institute of Iasi, 2011,
Section 3). This page records where the design departs from those sources, and why.

Search and logic
----------------

Binary search instead of an up/down counter
   The thesis steps a counter one code at a time. A 5-bit binary search needs five comparisons,
   so the whole calibration fits in 788 clocks (246 us): 128 of lock and 132 a bit.

Trial code settled through the tap window
   A bit waits only 10 clocks after its trial code before the tap reset. The tap's reset and
   offset storage do not depend on the trial code, so the master and the slave settle through
   them too, and the output window opens 66 clocks (about nine of the master's time constants)
   after the trial code.

Detectors reset twice in every bit
   All four detectors are reset after they are switched to the tap, before offset storage, and
   again after the output detectors are switched to the filter output. A single reset would carry
   the previous bit's peaks into the storage window.

DAC steering decoded in the logic
   The controller drives each DAC cell with an up and a down signal instead of a cell enable and a
   common sign. The DAC then needs only kit inverter pairs at its inputs instead of sixteen AND and
   NAND gates, which took 80 of the 460 transistors of the whole-circuit run.

Offset storage held outside the search
   The comparator's storage switches stay closed during reset and lock, because its stored nodes
   have no other DC path and an operating point with them open was not found at slow with
   mismatch.

Trim select synchronised from the raw reset
   The two flops that synchronise trim_sel, and the two that delay trim_ext alike, are cleared by
   rst_n itself rather than by the synchronised reset. They fill during the reset synchroniser's
   two clocks, so with trim_sel high from power-up the sequencer starts in its done state. Cleared
   by the synchronised reset, they let the search run for the first two clocks after the release,
   which raised cal_en and steered one DAC cell.

Co-simulated logic
   In the whole-circuit run the SystemVerilog controller runs in Icarus through ngspice's
   d_cosim, and every control reaches the analog blocks through a kit buffer (sg13g2_buf_1).

Slave filter
------------

Opamp in two leaf cells
   The opamp's amplifier (core_ota) and its resistive common-mode sense (core_cmsense) are separate
   cells, so the loop-gain testbench can open the differential loop and both common-mode loops at
   the opamp outputs. The opamp takes about 150 uA with a 1.3 pF Miller capacitor and about
   4 kOhm of zero resistor.

Damping branch
   The damping branch (rmos_q) scales the unit branch's rppd length by 0.7071 and its MOSFET width
   by 1.4142 at the same length, so one control voltage tunes every branch.

Branches with a small poly share
   The published R-MOSFET branch splits its resistance between poly and a triode device. Here the
   poly is 3 squares (about 0.8 kOhm) and the hv NMOS (2.64u/16u) carries about 0.99 of each
   66.3 kOhm branch. In series with poly, the device's square-law term returns as a cubic that
   compressed the calibration tone by about 1 % at fast, -40 C, code 0; alone, its even-order
   term cancels in the balanced core. The tone's compression is now under 0.3 % at every point
   run (compression benches, schematic). The cost is a vc range of 1.89 to 2.43 V at the corners'
   supplies (2.59 V at slow, 85 C with vdd at 1.32 V), 1.73 pF of gate on vc against 1.18 pF
   before, a passband gain that moves by 0.20 to 0.34 % per mV of the second opamp's output
   common mode against the input's, and even-order distortion that only the halves' matching
   cancels. The design review of this change is in the design review findings, Review of the
   branch share.

Master loop
-----------

Replica of four unit branches
   The replica is two series pairs of unit branches in parallel, with the MOSFET sides of each pair
   facing. Each pair acts as one device of twice the length whose ends sit symmetric about the
   common mode at any MOSFET share, as the slave's devices do at rest. The four together equal one
   66.3 kOhm branch.

Sampled reference for the integrator
   The switched-capacitor resistor sees vref and the summing node only at the ends of its
   phases, where the sawtooths sit away from their means, while the replica sees the means. The
   integrator's reference is therefore vref sampled at the end of phase 1 onto 2 pF and passed
   on in phase 2, so the loop balances the same samples that the bank works on. The
   summing-node capacitor is 100 pF of MIM to vss, which keeps the tuning rail off the virtual
   ground.

No thin oxide on the master's capacitors
   lv MOS capacitors leak through the gate oxide at fast, 85 C (148 nA from the summing node,
   2.9 % of the replica's current), so the master holds its nodes on MIM and va on an hv NMOS.
   The kit's thick-oxide varactor would take a quarter of the area, but 409 repeated cells made
   the master bench seven times slower. The MIM capacitors (209 pF) take about 140,000 um2 and
   the hv NMOS about 26,000 um2, against about 24,000 um2 for the lv capacitors they replace.
   The references' divider legs are 15, 16.5 and 15 kOhm (about 27 uA), so the references settle
   within the 36 us that the bench gives code 0.

Left plate's gates only are wide
   The left plate's transmission gates pass va, where the nmos is near threshold at slow, -40 C,
   so they are 12 and 24 um in fingers of 6 um. The right plate's gates stay at 4 and 8 um,
   because their channel charge lands on the summing node and set the replica 1.1 % low at slow,
   -40 C when they were widened too.

Long integrator input pair and mirror
   The loop holds the replica at the integrator's input offset against the 0.33 V across it, so
   each millivolt of offset moves the corner by about 0.3 %. ``make master-spread`` runs the
   master at code 16 over 20 draws at tt with the mismatch of one block at a time (every other
   kit device gets mm_ok=0) and prints vc and the replica's tracking error. Before the change the
   whole master gave a tracking sigma of 2.32 % and vc a sigma of 17.3 mV. The amplifier's
   4u/1u mirror gave 2.60 % and its 20u/1u input pair 0.84 %, while the references (0.03 %), the
   bank (0.03 %), the sampling switches (0.06 %), the replica's devices (0.02 %) and the clock
   generator (0.02 %) gave almost nothing. The mirror is now 8u/4u and the pair 40u/2u, with the
   output sink at 12u/2u and the zero resistor at 20 kOhm for the integrator's phase margin.
   After the change the master gave 0.71 % (vc 5.4 mV), the mirror 0.68 % and the pair 0.41 %.
   These are schematic runs (``signoff sim scripts/master_spread.toml master_split --corner tt
   --samples 20``, the second with MASTER_SPREAD_BLOCKS=all,amp_pair,amp_load). One draw of the
   first run, with the clock generator's mismatch alone, stopped on 'timestep too small' at the
   clock pin during the supply ramp and has no value. The model bench prints the same tracking
   error for each of its 30 draws, and the row master_spread holds its sigma.

Clock generator with RC delays
   The non-overlap of the two phases is set by rppd and cap_cmim RC sections between kit gates
   rather than by chains of delay cells. A first version with 36 delay cells met the 5 ns
   non-overlap but made the whole-circuit transient several times longer. The RC version gives
   7.2 ns at fast, 85 C.

Calibration path
----------------

DAC cells steer rather than dump
   An idle DAC cell steers both halves of its current into dacp instead of an internal dump, so
   the current circulates locally and the common-mode loop sees every cell's mismatch at every
   step. The DAC senses its common mode with 2 x 200 kOhm of rppd across dacp and dacn, which
   costs 1.2 % of the tone, and corrects it with a PMOS trim pair against fixed 3 uA sinks. Its
   bias input is a cascoded diode behind 19.5 kOhm.

DAC common mode held by a fast path
   The slave's inputs draw a common-mode current at twice the tone, and the switching cells
   inject charge at each step, so a slow common-mode loop alone let the taps move by millivolts.
   A proportional path (sense with feed-forward capacitors, a weak-inversion pair and PMOS
   sources against cascoded sinks, 4 pF on each output) holds the common mode through each
   step, and the slow loop trims the rest. Each cell's switches are driven make-before-break
   from kit gates, because an open cascode drain dumped its charge into the output. Every mirror
   device uses 2.18 um fingers and the quarter-sine weights are whole fingers (35, 30, 20, 7),
   because in weak inversion the current per width follows the finger width. The DAC draws
   about 175 uA during calibration and nothing with en low.

Two-stage comparator preamplifier
   The comparator has two output-offset-storage stages, each with a gain of about 5, ahead of the
   latch. One stage alone gave a gain of 1.75 from the hold nodes to the latch, too low against
   the latch's own offset.

Detector bleed
   The detectors bleed about 0.1 nA into 2 pF hold capacitors from identical 0.15u/30u devices,
   and the PMOS follower's bulk is tied to vdd. The reset switches are thick-oxide devices,
   because off lv switches leak several times the bleed at fast, 85 C.

Latch sized for its unstored offset
   Offset storage removes the preamplifiers' offsets but not the strobed latch's, which reaches
   the input divided by the preamplifiers' gain. The latch has a 16u/2u input pair and 8u/0.5u
   cross-coupled devices, and the second stage 150 kOhm loads. The latch's own offset moves the
   trip about 0.2 mV (one sigma) at the hold nodes from the latch input's zero at tt, and more at
   fast (comparator bench, 30 draws a corner, schematic).

Simulation settings
-------------------

Logic input thresholds
   The co-simulation's input bridge switches at vdd/2 with no unknown band, as a standard cell
   does. The analog levels that the logic samples are judged instead by the calibration bench,
   which prints the comparator decision's distance from its rail and its settling time at each
   sampling edge, and checks that cal_done rises exactly 790 clocks after the first edge after
   reset.

Whole-circuit deck
   Every whole-circuit bench runs the deck in benches/whole.sp. Its lines of the form ``*@ name``
   are slots that the bench fills with its own lines (corner header, logic model, supply ramps,
   reset release, trim_sel source, trim word, short steps, probes and stop time), and every other
   line reaches ngspice as written.

Whole-circuit transient
   The whole-circuit runs set reltol to 1e-3 and the truncation tolerance trtol (and xtrtol for
   the XSPICE bridges) to 50, with a 100 ns maximum step. ngspice otherwise cuts trtol to 1 when
   XSPICE devices are present. A 40 us master run at these settings settled within 0.8 mV of
   the run at reltol 1e-4 and trtol 7, in a sixth of the CPU time. Device evaluation dominates: about 9.5 us per
   PSP transistor and Newton iteration, against 1.5 us for an rppd resistor.

   After the logic's input bridge lost its unknown band, the tt calibration was run once at
   reltol 1e-4 and trtol 7 on the revision with the first-cut blocks. It was stopped after
   108 CPU-minutes, past the decisions of bits 4 and 3: its trial codes (16, 8, 12)
   matched those of the run at the loose settings (16, 8, 12, 10, 9, final 8). The later bits
   were not reached.
