Master tracking
===============

The project row holds the resistance that the master loop sets its replica to within 1 % of
1/(f C_X) at codes 0, 16 and 31, at every corner and at -40 and 85 C. The master bench takes the
replica's mean voltage and current over the last 12 clocks of each code, adds the current that
still charges C_int, and compares the result with C_X measured on copies of the bank's capacitors
at the same corner.

Attempt 1
---------

Run: ``signoff sim signoff/tuned_lowpass.toml master`` at tt, 25 C, on the first cut (summing
amplifier referred to vref itself, 23 pF of hv PMOS from the summing node to vddh), schematic.

Result: -6.42, -6.45 and -6.52 % at codes 0, 31 and 16.

Cause: the bank sees vref only at the ends of the phases, where its 13 mVpp sawtooth is lowest,
and the summing node only at the end of phase 2, 11 mV above its mean, while the amplifier holds
the node's mean at the mean of vref. A waveform run at code 16 put the bank's sampled difference
at 332.9 mV against 311.7 mV across the replica.

Next: refer the amplifier to vref sampled at the end of phase 1, and move the summing-node
capacitor to vss as 20 lv NMOS devices, so the charge packet no longer slews the output stage.

Attempt 2
---------

Run: the master bench with the sampled reference, at tt, 25 C and -40 C and 85 C, slow, -40 C
and 85 C, and fast, -40 C and 85 C, schematic.

Result: within 1 % at five points (worst 0.75 % at fast, -40 C) and missed at two. This is
the cut in use. At codes 0, 31 and 16:

=================  =========================
Point              Tracking (%)
=================  =========================
tt, 25 C           -0.24, -0.05, -0.10
tt, -40 C          -0.24, -0.06, -0.10
tt, 85 C           -0.29, -0.08, -0.17
slow, -40 C        +0.59, +2.79, +1.65
slow, 85 C         +0.09, +0.65, +0.32
fast, -40 C        -0.75, -0.65, -0.66
fast, 85 C         -1.55, -1.38, -1.49
=================  =========================

Cause at slow, -40 C: both halves of the transmission gates that pass va are near threshold. A
waveform run at code 31 left bit 4's plate 3.3 mV short of the left plate at the end of phase 1
and 1.5 mV at the end of phase 2, so the trim bits carried too little charge, more so at higher
codes. The fast, 85 C error is the same at every code and was not traced.

Next: widen the left plate's switches to 12 um and bit 4's and bit 3's to eight and four times
bit 0's.

Attempt 3
---------

Run: the master bench with the wider switches at slow, -40 C and 85 C, tt, 25 C, and fast, -40 C
and 85 C, schematic.

Result: -0.77, -0.37 and -0.58 % at slow, -40 C, but -1.74 % at fast, 85 C (every code within
0.2 % of that), -0.57 % at tt, 25 C and 0.97 % at fast, -40 C, so the wider gates moved every
point by about -0.3 %. At slow, 85 C, code 31 the replica then needed 34 mV more of vc, and the
locked vc_margin row fell to 0.280 V against 0.3 V. The wider switches were taken out again.

Cause: the shift that follows the gates' width points to charge injection or clock feedthrough
of the left plate's switches, which open on the same edge as the right plate's. The fast, 85 C
error was not traced further.

Next: open the right plate's switches before the left plate's (bottom-plate sampling with an
advanced phase from clock_gen), widen only the trim bits' gates, and give vc_margin room at
slow, 85 C with a lower saturation voltage in the integrator's output PMOS.

Attempt 4
---------

Run: the master bench at slow, -40 C with only the trim bits' select gates widened (bit 4 eight
times, bit 3 four times and bit 2 twice bit 0's), schematic.

Result: +0.62, +2.12 and +1.24 % at codes 0, 31 and 16, against +0.59, +2.79 and +1.65 % in
attempt 2. The change was taken out again, because the other points were not run with it.

Cause: most of the error that grows with the code comes from the left plate itself, whose
settling time grows with C_X, and only a third from the bits' gates.

Next: as in attempt 3, bottom-plate sampling first, then wider left-plate gates.

Attempt 5
---------

Run: ``signoff sim signoff/tuned_lowpass.toml master --corner C`` at slow, fast and tt, each at
its bare corner, -40 C and 85 C, schematic. Scratch runs of the same deck at slow, -40 C and fast,
85 C located the causes below.

Changes:

- Every thin-oxide MOS capacitor is gone. The summing node takes ten 10 pF MIM capacitors, the
  held reference one 9 pF MIM capacitor, vref ten 10 pF MIM capacitors, and va an hv NMOS
  (m=64, 78 to 108 pF over the corners).
- The left plate's transmission gates are three times wider, in fingers of 6 um. The right
  plate's gates stay at 4 and 8 um. The trim bits' select gates scale with the bit (bit 4 eight
  times bit 0's).
- The reference divider's legs are 15, 16.5 and 15 kOhm instead of 30, 66 and 30 kOhm, which
  keeps the loaded ratio and halves the references' settling time. The divider now draws about
  27 uA instead of 13 uA.
- The bench holds code 0 until 36 us and code 31 until 58 us. The post script counts the current
  that still charges the summing node, takes its slopes from two windows of one vddh tone period
  each, and fails a code whose figure moves by more than 0.15 % over its last 3 us.

Result: within 1 % at every point. Worst of codes 0, 31 and 16:

=================  =================  =================  =================
Point              Tracking (%)       Sawtooth (mV)      Time constant (us)
=================  =================  =================  =================
tt, 25 C           0.196              37.4               1.15
tt, -40 C          0.323              42.5               0.86
tt, 85 C           0.075              32.9               1.58
slow, -40 C        0.307              26.7               1.18
slow, 85 C         0.223              22.5               2.28
fast, -40 C        0.419              65.5               0.65
fast, 85 C         0.135              48.8               1.13
=================  =================  =================  =================

Every code reads low. At tt, -40 C codes 0, 31 and 16 read -0.32, -0.31 and -0.31 %, and at
fast, -40 C -0.42, -0.40 and -0.40 %. Every code's figure moved by 0.015 % or less over its last
3 us at tt. vc_margin is 0.333 V at slow, 85 C, against 0.3 V, and the sawtooth at fast, -40 C is
65.5 mV against 70 mV. Each run took 169 to 193 CPU-seconds. master_rail at tt gives 79.3 to
81.4 dB and loop_gain at tt 70.0 degrees for the integrator (schematic).

Causes found on the way:

- With only thin-oxide capacitors replaced by an hv PMOS to vdd on vref, the slow, -40 C
  corner read -3.6 % at every code. The PMOS gave 42 pF there, and the bank samples the
  plates' difference at the ends of the phases while vref, va and the summing node are still
  ramping. MIM on vref moved it to -1.1 %.
- The remaining -1.1 % followed the right plate's gates. At 12 um their channel charge lands on
  the summing node, so the bank removes more charge than C_X (va - vref). Back at 4 um, slow,
  -40 C reads +0.25 and -0.05 % at codes 31 and 16.
- Doubling va's capacitor made slow, -40 C worse (-1.55 %), so va's sawtooth is not the cause.
- With the 30 kOhm legs the references settled with about 5.5 us, and code 0 still moved 0.4 %
  in its last 3 us at slow, -40 C.
- Half the summing node's MIM (50 pF) in a scratch run at fast, -40 C read -1.7 % at every code
  and a 132 mV sawtooth, so the 100 pF stays.

The startup bench, which includes the master, settles in 19.2 us at tt and 11.8 us at slow
(schematic, row startup). The calibration, model and drift benches were not rerun with this
master, so the divider's extra 14 uA is not yet in the supply_current figure.
