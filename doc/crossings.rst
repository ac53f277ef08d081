Crossings and mismatch
======================

The five corners of the specification put each process corner at one end of the supply and
temperature ranges. The runs below cross those ranges the other way, once for each bench, outside
CI, on the drawn and extracted core (schematic for the bias, pass array, ladder and clamp). The
corners are defined in ``doc/experiments/crossings.toml``; the table comes from

::

   scripts/crossings.py --jobs 3 --out build/crossings

run at commit 439bd44, which runs ``signoff sim doc/experiments/crossings.toml BENCH --corner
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
     - 1.3983, 1.3988 V
     - 1.4388 V
     - 0.12 mA
     - 75.6, 51.7, 0.02 mV
     - 55.9, 80.8, 54.6 deg
     - 45.0 dB
     - 91.6 uA
     - 5.03 to 6.88 mV, 85.6 mV
     - 1.3983 V, 2.81 uA, 1.4398 V
   * - ss_1v95_cold: ss, 1.95 V, -20 C, passives high
     - 1.3993, 1.3994 V
     - 1.3998 V
     - 0
     - 93.2, 102.1, 1.01 mV
     - 75.1, 47.1, 60.9 deg
     - 46.3 dB
     - 31.5 uA
     - 5.05 to 6.90 mV, 85.8 mV
     - 1.3993 V, 1.52 uA, 1.4055 V
   * - ss_hot: ss, 1.65 V, 85 C, passives high
     - 1.3997, 1.3995 V
     - 1.4052 V
     - 0
     - 119.3, 129.3, 1.14 mV
     - 74.3, 83.2, 76.0 deg
     - 44.0 dB
     - 38.2 uA
     - 5.05 to 6.90 mV, 85.8 mV
     - 1.3995 V, 1.99 uA, 1.4051 V
   * - ff_cold: ff, 1.95 V, -20 C, passives low
     - 1.3999, 1.3997 V
     - 1.4026 V
     - 0
     - 84.7, 86.0, 0.08 mV
     - 66.5, 54.5, 64.9 deg
     - 49.6 dB
     - 42.9 uA
     - 5.05 to 6.90 mV, 85.9 mV
     - 1.3997 V, 2.11 uA, 1.4094 V
   * - tt_1v65_cold: tt, 1.65 V, -20 C
     - 1.3995, 1.3993 V
     - 1.4002 V
     - 0
     - 89.5, 95.6, 0.16 mV
     - 73.2, 69.1, 69.0 deg
     - 48.2 dB
     - 36.6 uA
     - 5.05 to 6.90 mV, 85.8 mV
     - 1.3993 V, 1.75 uA, 1.4079 V
   * - ss_passives_low: ss, 1.65 V, -20 C, passives low
     - 1.3989, 1.3980 V
     - 1.3996 V
     - 0
     - 84.8, 88.7, 0.08 mV
     - 70.0, 69.6, 70.1 deg
     - 48.1 dB
     - 42.0 uA
     - 5.04 to 6.90 mV, 85.8 mV
     - 1.3980 V, 2.15 uA, 1.4059 V
   * - ff_passives_high: ff, 1.95 V, 85 C, passives high
     - 1.4004, 1.3992 V
     - 1.4286 V
     - 0.18 mA
     - 76.8, 95.9, 0.19 mV
     - 62.8, 59.6, 64.5 deg
     - 42.8 dB
     - 63.7 uA
     - 5.03 to 6.88 mV, 85.6 mV
     - 1.3992 V, 1.99 uA, 1.4286 V

Every crossing regulates, meets the undershoot, settling, supply-rejection, trim and start-up rows,
and starts from the 10 us ramp. The phase margin is 54.5 deg or more with both probes at every load
from 0.5 to 10 mA but one: ss_1v95_cold at 10 mA reads 47.1 deg with the probe at G. A pull-up bias
of 1.25 units gave 53.6 deg there but cost trim yield at sf_cold (doc/failures.rst), and the miss
is listed in ``signoff/pending`` as ``crossing_phase_margin``. The undershoot at ss_hot, 119.3 mV,
is the largest of any run and lies under the 150 mV limit, and its overshoot, 129.3 mV, is the
largest falling-edge figure. The ground current at 0.5 mA reaches 91.6 uA at ff_1v65_hot, where the
light-load sense is on; its row is set at tt only, where it is 39.6 uA. With no load the clamp
holds 1.4388 V at ff_1v65_hot and 1.4286 V at ff_passives_high, under the 1.45 V of the no-load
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
(1.3843 to 1.4190 V over the five corners), but a part in the tail of this spread can leave the
±21 mV band after trim; the larger mirror devices or the smaller share of IADP into the sinks that
the review proposed are not built. The miss is listed in ``signoff/pending`` as ``load_budget``.
