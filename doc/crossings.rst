Crossings and mismatch
======================

The five corners of the specification put each process corner at one end of the supply and
temperature ranges. The runs below cross those ranges the other way, once for each bench, outside
CI, on the drawn and extracted core (schematic for the bias, pass array and ladder). The corners are
defined in ``doc/experiments/crossings.toml``; the table comes from

::

   scripts/crossings.py --jobs 3

which runs ``signoff sim doc/experiments/crossings.toml BENCH --corner CORNER`` for each bench and
crossing, the loop bench at 0.5 and 10 mA and the supply-rejection bench at 1.8 V as their rows
ask. The minimum-load runs at ff_1v65_hot, ss_1v95_cold and ss_hot were repeated with
``--benches minload --corners ff_1v65_hot ss_1v95_cold ss_hot --jobs 1``.

.. list-table:: Crossings (each figure the worst of the bench's values at that crossing)
   :header-rows: 1

   * - Crossing
     - Output at 0.5 and 10 mA
     - Lowest load in band
     - Undershoot, overshoot, settling
     - Phase margin at 0.5 and 10 mA
     - Supply rejection
     - Ground current
     - Trim steps, span
     - Output and bias after a 10 us ramp
   * - ff_1v65_hot: ff, 1.65 V, 85 C, passives low
     - 1.3985, 1.3989 V
     - 0.12 mA
     - 73.9, 51.2, 0.06 mV
     - 54.0, 81.1 deg
     - 47.1 dB
     - 90.3 uA
     - 5.03 to 6.88 mV, 85.7 mV
     - 1.3985 V, 2.81 uA
   * - ss_1v95_cold: ss, 1.95 V, -20 C, passives high
     - 1.3990, 1.3994 V
     - 0
     - 45.6, 90.5, 0.13 mV
     - 53.3, 49.7 deg
     - 46.7 dB
     - 50.3 uA
     - 5.05 to 6.90 mV, 85.8 mV
     - 1.3990 V, 1.52 uA
   * - ss_hot: ss, 1.65 V, 85 C, passives high
     - 1.3993, 1.3995 V
     - 0
     - 66.2, 85.2, 0.50 mV
     - 58.7, 83.4 deg
     - 44.3 dB
     - 67.5 uA
     - 5.05 to 6.90 mV, 85.8 mV
     - 1.3993 V, 1.99 uA
   * - ff_cold: ff, 1.95 V, -20 C, passives low
     - 1.3996, 1.3997 V
     - 0
     - 45.1, 48.1, 0.01 mV
     - 49.4, 55.9 deg
     - 50.1 dB
     - 72.9 uA
     - 5.05 to 6.90 mV, 85.9 mV
     - 1.3996 V, 2.11 uA
   * - tt_1v65_cold: tt, 1.65 V, -20 C
     - 1.3992, 1.3993 V
     - 0
     - 41.9, 87.6, 0.04 mV
     - 49.0, 70.3 deg
     - 48.6 dB
     - 57.0 uA
     - 5.05 to 6.90 mV, 85.8 mV
     - 1.3992 V, 1.75 uA
   * - ss_passives_low: ss, 1.65 V, -20 C, passives low
     - 1.3985, 1.3978 V
     - 0
     - 44.9, 55.3, 0.01 mV
     - 53.6, 70.7 deg
     - 48.5 dB
     - 69.9 uA
     - 5.04 to 6.90 mV, 85.8 mV
     - 1.3985 V, 2.15 uA
   * - ff_passives_high: ff, 1.95 V, 85 C, passives high
     - 1.4006, 1.3993 V
     - 0.18 mA
     - 77.3, 70.8, 0.48 mV
     - 57.0, 58.2 deg
     - 44.5 dB
     - 62.5 uA
     - 5.04 to 6.88 mV, 85.7 mV
     - 1.4006 V, 1.99 uA

Every crossing regulates, meets the undershoot, settling, supply-rejection, trim and start-up rows,
and starts from the 10 us ramp. Three miss the phase-margin row, each with the probe at G, by at
most 1 deg: 49.7 deg at ss_1v95_cold and 10 mA, 49.4 deg at ff_cold and 0.5 mA, and 49.0 deg at
tt_1v65_cold and 0.5 mA. They are listed in ``signoff/pending`` as ``crossing_phase_margin``; the
five corners of the specification hold 50.5 deg or more. The ground current reaches 90.3 uA at
ff_1v65_hot; its row is set at tt only, where it is 68.4 uA.

Mismatch of the load shift
--------------------------

The shift of the output from 0.5 to 10 mA over 300 mismatch samples, at code 16 with the nominal
reference, from

::

   signoff sim signoff/nelvo.toml dc --corner CORNER --samples 300 -j 2 --out OUT
   scripts/load_shift.py OUT CORNER

.. list-table:: Load shift, VOUT(10 mA) - VOUT(0.5 mA), 300 samples
   :header-rows: 1

   * - Corner
     - Nominal
     - Least
     - Greatest
     - Mean
     - Sigma
     - Untrimmed output, both loads
   * - ff_hot
     - -0.6 mV
     - -16.0 mV
     - +19.8 mV
     - -0.46 mV
     - 5.60 mV
     - 1.3639 to 1.4396 V
   * - fs_hot
     - -9.0 mV
     - -26.4 mV
     - +10.1 mV
     - -9.00 mV
     - 5.64 mV
     - 1.3754 to 1.4460 V

The first circuit gave -5.7 to +16.4 mV with a sigma of 4.6 mV at ff_hot (schematic). The spread
comes from the mirrors that add IADP/2 to each folding sink: their mismatch is an input offset
that grows with the load, which the trim at 5 mA cannot remove. With the drawn core it is wider,
and at fs_hot the amplifier's low gain at light load adds a nominal -9.0 mV. Both lie far outside
the error budget's ±3 mV for the load. The accuracy row, 30 samples at each corner, is met
(1.3842 to 1.4173 V over the five corners), but a part in the tail of this spread can leave the
±21 mV band after trim; the larger mirror devices or the smaller share of IADP into the sinks that
the review proposed are not built. The miss is listed in ``signoff/pending`` as ``load_budget``.
