Runs outside CI
===============

Some runs take too long for CI. Each is a make target, and its last result is recorded here with
the commit it ran on. The crossings of the corners have their own page (doc/crossings.rst), and
the model's residual over many draws is in doc/model.rst.

THD with the clocked master
---------------------------

The THD bench of CI sets vc through master_filter from a searched DC level, so the master's
ripple does not reach the core there. ``make thd-master`` runs the whole circuit in external-trim
mode instead (trim_sel high from power-up, the word on trim_ext), with the clocked master setting
vc and an antiphase 10 kHz tone of 0.2 V peak a side (800 mVpp differential) on inp and inn
through 100 Ohm. THD is taken over two whole periods after 40 us, with lpf_core as its extraction
and every other block as its schematic. The whole-circuit deck keeps its loose truncation
tolerances (reltol 1e-3, trtol 50).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - vc, mean and ripple over the window
     - THD
     - CI's THD bench at the same point
   * - tt
     - 14
     - 2.0650 V, 1.29 mVpp
     - -90.35 dB
     - -79.0 dB (vc 2.0629 V)
   * - fast, -40 C
     - 0
     - 1.8876 V, 2.12 mVpp
     - -61.04 dB
     - -61.66 dB

Run: ``make thd-master`` on commit 74fd367 (``signoff sim scripts/thd_master.toml``), 791 and
880 CPU-seconds of ngspice. Both meet the specification's -60 dB. At the lowest code the two
benches agree within 0.7 dB. At tt the whole circuit reads 11 dB lower than CI's bench. That
difference was not traced; the loose truncation of the whole-circuit deck is one candidate, so
read the tt figure as the less certain of the two.
