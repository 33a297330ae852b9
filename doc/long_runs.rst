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

Calibration at the sign-off tolerances
--------------------------------------

The whole-circuit calibration runs at loose truncation tolerances (reltol 1e-3, trtol 50) to save
time. To see what that costs, the tt calibration deck of commit 150eebb (the design before the
DAC's feed-forward capacitors, output pull-downs and level shifter change) was run once more by
ngspice directly with reltol 1e-4, trtol 7 and xtrtol 7, everything else unchanged. The run took
97 minutes of wall time on one thread of a shared machine, against about 18 CPU-minutes at the
loose tolerances. The table gives the trial code
of each bit and the compared difference at its latch, (max_out - max_tap) - (min_out - min_tap);
a negative difference keeps the bit.

.. list-table::
   :header-rows: 1

   * - Bit
     - Trial
     - Loose tolerances
     - Sign-off tolerances
   * - 4
     - 16
     - +1.534 mV, cleared
     - +1.870 mV, cleared
   * - 3
     - 8
     - -4.223 mV, kept
     - -3.877 mV, kept
   * - 2
     - 12
     - -0.838 mV, kept
     - -0.482 mV, kept
   * - 1
     - 14
     - -0.227 mV, kept
     - +0.136 mV, cleared
   * - 0
     - 15 (loose), 13 (sign-off)
     - +0.789 mV, cleared
     - -0.341 mV, kept

The loose run ends at code 14 (vc 2.0651 V, 200.70 kHz), the sign-off run at code 13 (vc
2.0634 V), one code or about 0.5 % lower. The compared differences move by +0.34 to +0.36 mV
between the two, about a third of the 1 mV that one code makes at the hold nodes, and bit 1's
trial sat within that band of its balance, so its decision changed. The model's and the loose
run's codes are therefore good to one code, which the row fc_within_half_code, at 0.6 %, does
not leave room for.

Word of a whole search held at the other temperature end
--------------------------------------------------------

The drift bench of CI holds the word that puts the master and slave nearest 200 kHz at one end
of the temperature range. ``make drift-search`` runs the whole-circuit search instead, at tt with
25 C replaced by -40 C and by 85 C, then holds each word on trim_ext (the external-trim bench) at
the other end and measures the -3 dB frequency there.

.. list-table::
   :header-rows: 1

   * - Search at
     - Word
     - -3 dB frequency after the search
     - Held at
     - -3 dB frequency with the word held
   * - -40 C
     - 14
     - 199.01 kHz
     - 85 C
     - 201.16 kHz
   * - 85 C
     - 14
     - 201.19 kHz
     - -40 C
     - 198.97 kHz

Run: ``make drift-search`` on commit d00edb4, lpf_core and master_filter as their extractions and
the rest as schematics. Both held corners meet the specification's 192 to 208 kHz (rows
drift_search_cold_to_hot and drift_search_hot_to_cold of scripts/drift_search.toml). The word is
the same at both ends, so the held corners equal each end's own result within 0.03 kHz, and the
2.2 kHz between the ends is the master's and slave's own drift at one word. The supply extremes
are covered only by the drift bench of CI.
