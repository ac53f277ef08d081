Crossings and mismatch
======================

The five corners of the specification put each process corner at one end of the supply and
temperature ranges. The runs below cross those ranges the other way, once for each bench, outside
CI, on the drawn and extracted core (schematic for the bias, pass array, ladder and clamp). The
corners are defined in ``doc/experiments/crossings.toml``; the table comes from

::

   scripts/crossings.py --jobs 3 --out build/crossings

run at commit 32983c5, which runs ``signoff sim doc/experiments/crossings.toml BENCH --corner
CORNER --samples 0`` for each bench and crossing, the loop bench at 0.5, 1, 2, 5 and 10 mA and the
supply-rejection bench at 1.8 V as their rows ask.

.. list-table:: Crossings (each figure the worst of the bench's values at that crossing)
   :header-rows: 1

   * - Crossing
     - Output at 0.5 and 10 mA
     - Output at no load
     - Lowest load in band
     - Undershoot, overshoot, settling
     - Phase margin at 0.5 mA, 10 mA and worst of 1, 2, 5 mA (both probes)
     - Supply rejection
     - Ground current
     - Trim steps, span
     - After a 10 us ramp: output, bias, highest output on any ramp
   * - ff_1v65_hot: ff, 1.65 V, 85 C, passives low
     - 1.3982, 1.3988 V
     - 1.4389 V
     - 0.12 mA
     - 77.2, 52.0, 0.02 mV
     - 56.1, 81.1, 55.3 deg
     - 45.0 dB
     - 96.2 uA
     - 5.03 to 6.88 mV, 85.6 mV
     - 1.3982 V, 2.81 uA, 1.4403 V
   * - ss_1v95_cold: ss, 1.95 V, -20 C, passives high
     - 1.3992, 1.3994 V
     - 1.3997 V
     - 0
     - 93.3, 102.5, 1.01 mV
     - 75.6, 53.8, 65.3 deg
     - 46.2 dB
     - 35.3 uA
     - 5.05 to 6.90 mV, 85.8 mV
     - 1.3992 V, 1.52 uA, 1.4054 V
   * - ss_hot: ss, 1.65 V, 85 C, passives high
     - 1.3996, 1.3994 V
     - 1.4046 V
     - 0
     - 119.4, 129.8, 1.13 mV
     - 74.3, 83.4, 78.7 deg
     - 43.9 dB
     - 42.7 uA
     - 5.05 to 6.90 mV, 85.8 mV
     - 1.3994 V, 1.99 uA, 1.4050 V
   * - ff_cold: ff, 1.95 V, -20 C, passives low
     - 1.3999, 1.3997 V
     - 1.4023 V
     - 0
     - 84.8, 86.3, 0.09 mV
     - 66.4, 58.8, 67.6 deg
     - 49.5 dB
     - 47.8 uA
     - 5.05 to 6.90 mV, 85.9 mV
     - 1.3997 V, 2.11 uA, 1.4094 V
   * - tt_1v65_cold: tt, 1.65 V, -20 C
     - 1.3994, 1.3993 V
     - 1.4002 V
     - 0
     - 89.5, 95.9, 0.15 mV
     - 73.2, 73.6, 72.6 deg
     - 48.1 dB
     - 40.8 uA
     - 5.05 to 6.90 mV, 85.8 mV
     - 1.3993 V, 1.75 uA, 1.4079 V
   * - ss_passives_low: ss, 1.65 V, -20 C, passives low
     - 1.3989, 1.3974 V
     - 1.3995 V
     - 0
     - 84.8, 89.1, 0.09 mV
     - 70.0, 74.2, 73.6 deg
     - 47.9 dB
     - 47.2 uA
     - 5.04 to 6.90 mV, 85.8 mV
     - 1.3974 V, 2.15 uA, 1.4059 V
   * - ff_passives_high: ff, 1.95 V, 85 C, passives high
     - 1.4003, 1.3992 V
     - 1.4287 V
     - 0.18 mA
     - 78.6, 96.6, 0.20 mV
     - 62.9, 63.3, 64.9 deg
     - 42.8 dB
     - 66.7 uA
     - 5.03 to 6.88 mV, 85.6 mV
     - 1.3992 V, 1.99 uA, 1.4287 V

Every crossing regulates, meets the undershoot, settling, supply-rejection, trim and start-up rows,
and starts from the 10 us ramp. The phase margin is 53.8 deg or more with both probes at every load
from 0.5 to 10 mA (ss_1v95_cold, 10 mA, probe at G). The undershoot at ss_hot, 119.4 mV, is the
largest of any run and lies under the 150 mV limit, and its overshoot, 129.8 mV, is the largest
falling-edge figure. The ground current at 0.5 mA reaches 96.2 uA at ff_1v65_hot, where the
light-load sense is on; its row is set at tt only, where it is 44.2 uA. With no load the clamp
holds 1.4389 V at ff_1v65_hot and 1.4287 V at ff_passives_high, under the 1.45 V of the no-load
row.

Mismatch of the load shift
--------------------------

The shift of the output from 0.5 to 10 mA over 300 mismatch samples, at code 16 with the nominal
reference, was run on the circuit before the output clamp and the present gate drive and has not
been repeated since. It came from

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
