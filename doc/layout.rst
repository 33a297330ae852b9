Layout of lpf_core
==================

The slave biquad, lpf_core, is drawn with its two opamps by ``layout/lpf_core.py``, a KLayout
Python script that places the kit's PCells one at a time and draws every wire itself. It reads
each device size from ``cells/core_ota.spice``, ``core_cmsense.spice``, ``rmos_branch.spice``,
``rmos_q.spice`` and ``lpf_core.spice``, so a size change in a schematic needs no edit of the
script. Rows are packed from the device widths, so you must still run DRC and LVS after a change.

.. image:: lpf_core_layout.png

The picture is made by ``layout/plot.py`` (``make picture``) from the GDS that ``make layout`` writes, and its
caption names the commit of the script that drew it.

Floorplan
---------

The two opamps sit at the left and right, with the R-MOSFET array between them. A horizontal
routing channel runs above all three, and the slave capacitors are placed above it in two rows of
eight units around a second channel. The block is 684 um by 269 um (184,000 um2, the lvs run's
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

Matching
--------

The input pair is drawn as four halves (w = 30 um, ng = 6 each) in the order m1a, m2a, m0, m2b,
m1b, so both devices share one centroid with the tail source between them. LVS merges the halves
back into the schematic's w = 60 um, ng = 12.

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
   * - rs1 and rs2 drawn as ten 38.5 um rppd segments in series
     - an even count keeps both ends at the top; LVS merges them to 385 um

``benches/loop_gain_core.sp`` copies the core device for device, so its slave capacitors are the
same units. It keeps its own estimated wire loads because it runs on schematics.

Building and checking
---------------------

You build the GDS with ``make layout`` and the picture with ``make picture``. The script needs the KLayout Python module
(``$PYTHON_EXE``) and the PDK's PCells, which it loads from ``$PDK_ROOT``. The GDS is written to
``build/gds/lpf_core.gds`` and is never committed.

``signoff run signoff/lpf_core.toml`` runs the kit's KLayout DRC deck, LVS, the capacitance-only
extraction, the THD row on the extraction at tt, slow and fast, and the planted layout fault. It
takes about a minute on one ngspice thread. In the main configuration, lpf_core's ``layout`` key
makes every bench that lists lpf_core simulate the extraction: thd, thd_lowest, noise,
compression, gain, calibration, startup, drift, stress and the model's bench.

The THD row of this configuration stays open because its bench drives the core through the input
multiplexer and sets vc through the master's ripple filter, and those two blocks are not drawn yet.

The planted fault, ``tests/faults/damping_branch_wire.patch``, wires the second damping branch to
o1p instead of o1n. LVS must report unmatched nets.

Results
-------

Each figure below comes from one ``signoff sim`` run of the named bench on
``signoff/tuned_lowpass.toml`` (the THD rows also on ``signoff/lpf_core.toml``, with the same
values). Extraction figures are from the GDS of the script at commit 75f7468, schematic figures
are from the same schematics with ``--schematic``. The noise row is taken at 85 C at every corner,
as the specification sets it.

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
     - -76.92
     - -76.90
     - -60
   * - THD, dB
     - thd
     - slow
     - -70.35
     - -70.31
     - -60
   * - THD, dB
     - thd
     - fast
     - -80.16
     - -80.24
     - -60
   * - THD at the lowest vc, dB
     - thd_lowest
     - fast, -40 C
     - -60.66
     - -60.64
     - -60
   * - Noise, uVrms
     - noise
     - tt, 85 C
     - 73.87
     - 73.81
     - 150
   * - Noise, uVrms
     - noise
     - slow, 85 C
     - 73.43
     - 73.38
     - 150
   * - Noise, uVrms
     - noise
     - fast, 85 C
     - 74.56
     - 74.50
     - 150
   * - Tone compression, %
     - compression
     - tt
     - 0.2918
     - 0.2917
     - 0.3
   * - Tone compression at the lowest vc, %
     - compression_lowest
     - fast, -40 C
     - 0.0124
     - 0.0132
     - 0.3
   * - Start-up settling, us
     - startup
     - tt
     - 15.1
     - 14.69
     - 50
   * - Calibrated -3 dB frequency, kHz
     - calibration
     - tt
     - 199.40 (code 17)
     - 199.28 (code 17)
     - 192 to 208
   * - Branch gain error, 3 sigma of 30 samples, %
     - gain
     - tt
     - 2.55
     - 2.50
     - 0.5

The extraction costs CPU time because Magic writes one device a finger and adds 720 coupling
capacitors. On one ngspice thread, a THD run took about 48 s against 9 to 14 s on the schematic, a
noise run about 33 s against 6 to 9 s, the 30-sample gain run 917 s against 161 s, and the tt
calibration 1373 s against 807 s.

The extraction holds 3150 fF of wiring (the pex check's ``lpf_core.wiring_fF``), far more than the
20 fF a node that the schematic estimated. Each summing node carries about 285 fF and each opamp
output about 260 to 320 fF, mostly from the long tracks of the upper channel. The largest
couplings between signal nets are s1p to s1n (89 fF), s2p to s2n (84 fF), o1p to o1n (74 fF),
s1p to s2n (45 fF) and s1n to o1p (31 fF, against 12 fF for s1p to o1n). THD and noise move by
less than 0.1 dB and 0.1 % with them, and the calibrated frequency by 0.12 kHz.

The THD at the lowest vc has about 0.6 dB of margin, on the schematic too. The README's table,
from a whole-circuit run on an earlier revision, shows -61.28 dB.

Not done
--------

Wire resistance is not extracted, and antenna and density rules are not run. The block has no
LEF. The opamps are wide (about 250 um) because every row is one line of devices, and the upper
channel's tracks run across the whole block.
