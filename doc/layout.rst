Layout of lpf_core and its neighbours
=====================================

The slave biquad, lpf_core, is drawn with its two opamps by ``layout/lpf_core.py``, a KLayout
Python script that places the kit's PCells one at a time and draws every wire itself. It reads
each device size from ``cells/core_ota.spice``, ``core_cmsense.spice``, ``rmos_branch.spice``,
``rmos_q.spice`` and ``lpf_core.spice``, so a size change in a schematic needs no edit of the
script. Rows are packed from the device widths, so you must still run DRC and LVS after a change.
The core's two neighbours in the THD bench, input_mux and master_filter, are drawn by
``layout/input_mux.py`` and ``layout/master_filter.py``, which import the same drawing functions
and read their sizes the same way.

.. image:: lpf_core_layout.png

Each picture is made by ``layout/plot.py`` (``make picture``) from the GDS that ``make layout`` writes, and its
caption names the commit of the script that drew it.

Floorplan
---------

The two opamps sit at the left and right, with the R-MOSFET array between them. A horizontal
routing channel runs above all three, and the slave capacitors are placed above it in two rows of
eight units around a second channel. The block is 474 um by 283 um (134,090 um2, the lvs run's
``lpf_core.area_um2``).

Each opamp has three transistor rows, a row of poly resistors and a row of MIM capacitors:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices, left to right
   * - First NMOS row
     - m7, mb, m9, m8
   * - Second NMOS row
     - ma, m1a, m2a, m0, m2b, m1b, mr
   * - PMOS row, one n-well
     - m5, m3, md, me, m4, m6
   * - Resistors
     - rz1, ten rs1 segments, ten rs2 segments, rz2
   * - Capacitors
     - cc1, cs1, cs2, cc2

Every transistor has its fingers strapped in Metal1, with the even source-drain strips joined by a
bar above the active area, the odd ones by a bar below it and the gates by a contacted poly bar
under that. A substrate tap runs under each
NMOS row and a well tap above the PMOS row.

Fingers
-------

Magic extracts every finger as a device of its own, and each one is evaluated at every timepoint
of every bench that runs the extraction. The opamps' transistors therefore have the fewest fingers
that keep each finger at most 10 um wide, the widest that the kit's lv model covers (its stated
range is 0.15 to 10 um). Wider fingers are not used, because the model's width terms keep moving
past that range. In an operating-point run of lone devices at tt and 25 C, a 20 um by 4 um NMOS
diode at 10 uA needed 296 mV in 5 um fingers, 280 mV in 10 um fingers and 262 mV in one 20 um
finger, and an 80 um by 0.5 um PMOS diode at 55 uA needed 768, 766 and 734 mV in 5, 10 and
20 um fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L, um
     - Fingers
     - Finger width, um
   * - mb, m9
     - 20 / 4
     - 2
     - 10
   * - m0
     - 40 / 4
     - 4
     - 10
   * - m1, m2
     - 60 / 4
     - 6, as two halves of 3
     - 10
   * - m7, m8
     - 100 / 4
     - 10
     - 10
   * - m5, m6
     - 80 / 0.5
     - 8
     - 10
   * - ma, mr
     - 12 / 1
     - 2
     - 6
   * - m3, m4
     - 4 / 2
     - 1
     - 4
   * - md, me
     - 1.84 / 2
     - 1
     - 1.84

Every device that mirrors ib has 10 um fingers, so its ratio to mb is a whole number of fingers.
The junction areas in ``cells/core_ota.spice`` are those of the drawn strips and equal the sums
that Magic extracts. The extraction (``signoff extract signoff/lpf_core.toml lpf_core``) holds
138 MOS devices: 88 lv NMOS, 40 lv PMOS and 10 hv NMOS, two of which are the shorted dummies. The
schematic has 38.

Matching
--------

The input pair is drawn as four halves (w = 30 um, ng = 3 each) in the order m1a, m2a, m0, m2b,
m1b, so both devices share one centroid with the tail source between them. LVS merges the halves
back into the schematic's w = 60 um, ng = 6.

The eight R-MOSFET branches stand in one row, mirror-symmetric about its centre:

    dummy, rin1, rf1, r21, rq1, rq2, r22, rf2, rin2, dummy

Each branch has its sg13_hv_nmos at the bottom and its rppd above it, joined by a Metal1 strap.
The dummies have every terminal on vss, so LVS drops them. One ThickGateOx region covers the row.

Each slave capacitor is four 43.91 um units (``cells/lpf_core.spice`` holds the same units). The
two rows of units are placed so that every capacitor has one unit in each quarter of the array:

.. list-table::
   :header-rows: 1

   * - Row
     - Units
   * - Upper
     - c22, c21, c12, c11, c11, c12, c21, c22
   * - Lower
     - c11, c12, c21, c22, c22, c21, c12, c11

The bottom plate (Metal5) is on the opamp output and the top plate (TopMetal1) on the summing node,
as in the schematic. Each plate is brought out on a short strap to a via stack in the channel
between the rows.

Wiring
------

Wires follow one scheme throughout. A terminal reaches the channel above its row on a vertical
Metal2 wire, each net has one horizontal Metal3 track in a channel, and the tracks of one net in
different channels are joined by a vertical Metal4 wire at the block's left edge. Capacitor plates
come down on Metal4. The script checks its own wires for two nets that touch or come closer than
the layer's spacing, and stops with an error if any do.

Ports are labelled on Metal3 at the left end of their tracks in the upper channel.

Changes made for the layout
---------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Each 87.82 um slave capacitor split into four 43.91 um units
     - a single MIM may not exceed 5625 um2 (MIM.g); the area is the same
   * - Estimated wire loads removed from lpf_core.spice and core_ota.spice
     - the extraction now gives the wiring, and LVS refuses the cparasitic elements
   * - Input pair drawn as two halves each
     - common centroid; the size is unchanged
   * - Opamp devices in fingers of at most 10 um instead of 5 um
     - fewer devices in the extraction; W and L are unchanged
   * - rs1 and rs2 drawn as ten 38.5 um rppd segments in series
     - an even count keeps both ends at the top; LVS merges them to 385 um
   * - Estimated wire loads removed from input_mux.spice and master_filter.spice
     - as for lpf_core
   * - Junction perimeters of the input mux's switches taken from the drawn strips (ps = 38.12 um,
       pd = 25.52 um)
     - the sums that Magic extracts, as in core_ota.spice; the areas were already those
   * - master_filter's resistors drawn as eight 60 um rppd segments each
     - the cell is 72 um tall instead of about 480 um; LVS merges them to 480 um

``benches/loop_gain_core.sp`` copies the core device for device, so its slave capacitors are the
same units. It keeps its own estimated wire loads because it runs on schematics.

Input multiplexer
-----------------

.. image:: input_mux_layout.png

The four sg13_hv_nmos switches (24 um by 0.6 um in four 6 um fingers) stand in one row under one
ThickGateOx region, with a substrate tap below them and a channel of nine Metal3 tracks below the
tap. Every terminal comes down to its track on Metal2, and the ports are labelled at the left ends
of their tracks. The cell is 32.5 um by 19.9 um (645 um2, the lvs run's ``input_mux.area_um2``).
The row is, left to right:

    dummy, msp, mdp, mdn, msn, dummy

The signal switches are placed outside and the DAC switches inside, so both paths are centred on
the row and a linear gradient across it moves the on-resistance of both paths alike. That is the
match that the calibration needs, because the fully differential core's gain follows the sum of
its two sides' source resistances. A difference between the p and n switches of one path changes
that gain only to second order. The dummies are single 6 um fingers with every terminal on vss,
which LVS drops. They are needed because the signal switches would otherwise be the only ones
with an open side.

In the extraction the wiring adds 4.0 fF to inp, 4.0 fF to dacp, 3.8 fF to inn and 3.9 fF to
dacn, and 7.9 fF to outp and 7.8 fF to outn, each summed over its couplings to every other net.

Ripple filter on vc
-------------------

.. image:: master_filter_layout.png

Each 480 um rppd resistor is drawn as eight 60 um segments, joined at alternate ends so that both
of its ends are at the top. The sixteen segments stand in one row over a substrate tap. c1
(51.6 um) and c2 (36.5 um) are single MIM units to the right, with their top plates on mid and out
and their bottom plates on vss, as in the schematic. A channel of four Metal3 tracks runs above.
The cell is 134.2 um by 71.9 um (9,648 um2, ``master_filter.area_um2``).

Nothing in the filter is matched. It carries no DC current and sits outside the master's loop,
so its values set only the ripple and the delay on vc.

The extraction keeps every segment as a kit rppd device (w = 0.5 um, l = 60 um), so the resistors
keep their resistance, from the kit's model, and LVS merges the segments back into the
schematic's 480 um. Each segment adds two contact heads. In an operating-point run of the kit's
rppd at tt and 25 C, eight 60 um segments gave 244.87 kOhm against 243.89 kOhm for one 480 um
device (0.40 % more).

Magic also gives the body of each segment a node of its own, with about 7 fF to vss and small
couplings to its neighbours. These 16 nodes have no DC path, so signoff ties each of them to ground
through 1e15 Ohm. They hold 117.7 fF of the 155.2 fF of wiring that the pex check reports, and
that capacitance does not load the filter. The kit's rppd model gives the body's capacitance to
the substrate instead, as in lpf_core's branches. The rest of the wiring is 15.4 fF from mid to
vss, 13.6 fF from out to vss and 2.8 fF between mid and out, whose tracks run side by side.

Building and checking
---------------------

You build the three GDS files with ``make layout`` and their pictures with ``make picture``. The
scripts need the KLayout Python module (``$PYTHON_EXE``) and the PDK's PCells, which they load from
``$PDK_ROOT``. Each GDS is written to ``build/gds/CELL.gds`` and is never committed.

``signoff run signoff/lpf_core.toml`` runs the kit's KLayout DRC deck, LVS and the
capacitance-only extraction on all three cells, the THD row on their extractions at tt, slow and
fast, and the planted layout fault. It
takes about a minute on one ngspice thread. In the main configuration, lpf_core's ``layout`` key
makes every bench that lists lpf_core simulate the extraction: thd, thd_lowest, noise,
compression, gain, calibration, startup, drift, stress and the model's bench.

The THD bench drives the core through the input multiplexer and sets vc through the master's
ripple filter. This configuration gives both their layouts, so the bench simulates all three
extractions. The main configuration gives a layout to lpf_core only, so input_mux and
master_filter run there as their schematics, which no longer carry estimated wire loads.

The planted fault, ``tests/faults/damping_branch_wire.patch``, wires the second damping branch to
o1p instead of o1n. LVS must report unmatched nets.

Results
-------

The THD row of ``signoff/lpf_core.toml`` on the extractions of all three cells, from the GDS of
the scripts at commit 656b8ec, is given below. Each corner is one ``signoff sim
signoff/lpf_core.toml thd --corner C -j 1`` run, and the CPU time is ngspice's as the bench prints
it.

.. list-table::
   :header-rows: 1

   * - Corner
     - vc, V
     - THD, dB
     - Limit, dB
     - ngspice CPU time
   * - tt
     - 2.0629
     - -79.00
     - -60
     - 20.6 s
   * - slow
     - 2.0189
     - -72.12
     - -60
     - 21.0 s
   * - fast
     - 2.0978
     - -80.94
     - -60
     - 18.0 s

These agree within 0.01 dB with the figures below, where lpf_core alone was extracted.

Each figure below comes from one ``signoff sim -j 1`` run of the named bench on
``signoff/tuned_lowpass.toml``. Extraction figures are from the GDS of the script at commit
a5f6fe0, and schematic figures are from the same schematics with ``--schematic``. The noise row
is taken at 85 C at every corner, as the specification sets it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Corner
     - Extraction
     - Schematic
     - Limit
   * - THD, dB
     - thd
     - tt
     - -78.99
     - -79.01
     - -60
   * - THD, dB
     - thd
     - slow
     - -72.12
     - -72.08
     - -60
   * - THD, dB
     - thd
     - fast
     - -80.94
     - -81.07
     - -60
   * - THD at the lowest vc, dB
     - thd_lowest
     - fast, -40 C
     - -61.66
     - -61.65
     - -60
   * - Noise, uVrms
     - noise
     - tt, 85 C
     - 73.45
     - 73.41
     - 150
   * - Noise, uVrms
     - noise
     - slow, 85 C
     - 72.98
     - 72.93
     - 150
   * - Noise, uVrms
     - noise
     - fast, 85 C
     - 74.15
     - 74.10
     - 150
   * - Tone compression, %
     - compression
     - tt
     - 0.2947
     - 0.2944
     - 0.3
   * - Tone compression at the lowest vc, %
     - compression_lowest
     - fast, -40 C
     - 0.0126
     - 0.0131
     - 0.3
   * - Start-up settling, us
     - startup
     - tt
     - 19.23
     - 19.22
     - 50
   * - Calibrated -3 dB frequency, kHz
     - calibration
     - tt
     - 201.68 (code 15)
     - not run
     - 192 to 208
   * - Branch gain error, 3 sigma of 30 samples, %
     - gain
     - tt
     - 2.03
     - not run
     - 0.5

The loop-gain bench breaks the opamps' loops in a schematic copy of the core and searches vc on
the extraction. At the same commit its least phase margins were 75.55 degrees for opamp1 and
62.60 for opamp2 (fast), and 65.67 and 59.11 for their common-mode loops (fast), against 55.

Every bench that runs the extraction pays for its devices and its 708 coupling capacitors. The
runs below were made at tt on one ngspice thread, with other runs sharing the machine. The 5 um
fingers are the tree at commit c6317d8, whose extraction held 250 MOS devices (168 lv NMOS, 72 lv
PMOS, 10 hv NMOS) and 720 coupling capacitors. THD figures are ngspice's own CPU time as the
bench prints it, and the others are the user and system time of the whole ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - 5 um fingers
     - 10 um fingers
     - Schematic
   * - thd, ngspice only
     - 26.7 s
     - 16.0 s
     - 5.0 s
   * - loop_gain
     - 50.6 s
     - 38.2 s
     - not run
   * - noise
     - not run
     - 9.6 s
     - 3.5 s
   * - gain, 30 samples
     - 452.7 s
     - 290.0 s
     - not run
   * - calibration
     - 1860.5 s
     - 1158.9 s
     - not run

The thd and loop_gain pairs ran side by side. The two calibrations ran at different times, both
among eight to ten other runs, and the earlier tree's took longer than the 22.6 CPU-minutes
measured on commit ddf5a8c, so only their ratio (0.62) carries over to CI.

The extraction holds 2807 fF of wiring (the pex check's ``lpf_core.wiring_fF``), far more than the
20 fF a node that the schematic estimated. Each summing node carries about 250 fF and each opamp
output about 245 to 290 fF, mostly from the long tracks of the upper channel. The largest couplings between signal nets are s2p to s2n (82 fF),
s1p to s1n (79 fF), o1p to o1n (64 fF), s1p to s2n (46 fF) and s1n to o1p (23 fF, against 12 fF
for s1p to o1n). THD moves by at most 0.13 dB with them and noise by less than 0.1 %.

The THD at the lowest vc has about 1.7 dB of margin, on the schematic too.

Not done
--------

Wire resistance is not extracted, and antenna and density rules are not run. None of the three
cells has a LEF. Each opamp is about 128 um wide because every row is one line of devices, and the upper
channel's tracks run across the whole block.
