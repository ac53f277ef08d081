nelvo datasheet
===============

nelvo is a trimmed 1.40 V linear regulator hard macro on SKY130 (sky130A) for the core supply of an
accelerator tile. It runs from a 1.65 to 1.95 V rail at -20 to 85 C, delivers 0.5 to 10 mA and has
no capacitor of its own. The tile's 1 nF of on-chip decoupling is its only load capacitance. A
PMOS-input folded-cascode amplifier with Miller compensation drives a 1600 um PMOS pass device
through a source follower, and a current-mirror slew-rate enhancer sinks four times the follower's
excess current from the pass gate during a load step. An adaptive bias raises the amplifier's
current with the load. An output clamp returns the pass's leakage at the hot corners, so the output
is held down to no load. A 5-bit code on TRIM4 to TRIM0 selects the tap of the feedback ladder and
corrects the reference and offset spread once, in production.

Block diagram
-------------

::

            VIN ──────────────┬──────────────────────────┬───────────────┐
                              │                          │               │
  VREF ──► nelvo_ea ── A ──► nelvo_buf ── G ──────► nelvo_pass ── VOUT ──┼──► tile (1 nF, 0.5..10 mA)
             ▲    ▲     │     │ SNS        ▲              │   │          │
             │    └─────┼ Cc ─┼────────────┼──────────────┤   └──► nelvo_clamp ── shunt to VSS
             │          │     ▼            │              ▼            ▲ (A at its top, START low)
             │          │ nelvo_sre ── sinks 4·I(SNS) from G  nelvo_ladder ◄── TRIM[4:0]
             │          └──────────────────────────────────────────────┘
             └──────────────────────── FB ◄───────────────┘
  nelvo_bias ── PBIAS PCAS NBIAS NCAS START ──► ea, buf, sre, clamp   nelvo_pass ── IADP (1:800 replica) ──► ea
  RET ──► nelvo_mode ── RSG ──► ladder's retention switch;  PEA NEA ──► ea, clamp;  PBU NBU ──► buf, sre

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - VIN
     - supply
     - 1.65 to 1.95 V
   * - VSS
     - ground
     - 0 V, the only substrate tie
   * - VOUT
     - output
     - 1.400 V after trim, 0.5 to 10 mA, 1 nF of load capacitance
   * - VREF
     - input
     - 0.600 V ±3 %, gate load only
   * - TRIM4 to TRIM0
     - input
     - binary code, 0 V or VIN, 16 is midscale and a higher code gives a higher VOUT
   * - RET
     - input
     - 0 V or VIN, gate load only, no timing requirement on its edge; high selects the retention
       range, 435/553 of the active output at the same code (1.10 V), 0 to 1 mA

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Max
     - Unit
   * - Supply VIN
     - 1.65
     - 1.95
     - V
   * - Temperature
     - -20
     - 85
     - C
   * - Load current
     - 0.5
     - 10
     - mA
   * - Load capacitance (the tile's decoupling)
     - 1
     - 1
     - nF
   * - Reference VREF
     - 0.582
     - 0.618
     - V

The reference is held constant over supply and temperature in every figure below. The ±21 mV of
accuracy after trim therefore excludes the drift of a real bandgap, which the SoC must add.

Every figure is taken at the five corners of the specification. Extracted means that the drawn core
(nelvo_ea, nelvo_buf, nelvo_sre) is simulated as extracted from its layout, and the bias, pass
array, ladder and clamp from their schematics with estimated wire loads.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.65 V
     - -20 C
     - high
   * - ff_hot
     - ff
     - 1.95 V
     - 85 C
     - low
   * - sf_cold
     - sf
     - 1.65 V
     - -20 C
     - low
   * - fs_hot
     - fs
     - 1.95 V
     - 85 C
     - high

Electrical characteristics
--------------------------

The rows of the specification, each over the five corners on the extracted core, are judged by
``signoff run signoff/nelvo.toml`` in CI and are listed with their worst figures in the README. The
table below adds what published SKY130 regulators quote, measured here by ``make datasheet``
(``scripts/datasheet.py``), which runs each bench through ``signoff sim`` at the five corners.

.. include:: datasheet_figures.rst

Supply rejection falls at the corners' own supplies where the pass device nears dropout. At
sf_cold (1.65 V) and 10 mA the input is only about 40 mV above the dropout input of that corner,
the pass leaves saturation, and the rejection is about 14 dB. The specification's row is taken at
1.8 V, where it is 41.9 dB or more at every corner (fs_hot).

Output before and after trim
----------------------------

Before trim the output at midscale spreads with the amplifier's offset and the mismatch of the
ladder and bias, and the reference adds its ±3 % (±42 mV at the output). One trim at 27 C, 1.80 V
and 5 mA brings every part within the band at tt, ss_cold, ff_hot and sf_cold. At fs_hot a part in
the high tail of the mismatch spread fails it at 85 C, 1.95 V and 0.5 mA, where the pass runs at
its leakage floor.
Both columns come from the 30 mismatch samples of the accuracy row at each corner, from the trim
bench of ``signoff run signoff/nelvo.toml`` in a clean clone at commit 439bd44 (the reading at code
16 scaled to the nominal 0.600 V reference, and the eighteen conditions after trim). Extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Midscale before trim, nominal reference
     - Sigma before trim
     - After trim, reference ±3 %
   * - tt
     - 1.3800 to 1.4175 V
     - 8.01 mV
     - 1.3860 to 1.4114 V
   * - ss_cold
     - 1.3795 to 1.4176 V
     - 8.19 mV
     - 1.3843 to 1.4126 V
   * - ff_hot
     - 1.3803 to 1.4176 V
     - 7.89 mV
     - 1.3857 to 1.4111 V
   * - sf_cold
     - 1.3789 to 1.4185 V
     - 8.45 mV
     - 1.3858 to 1.4138 V
   * - fs_hot
     - 1.3805 to 1.4167 V
     - 7.76 mV
     - 1.3881 to 1.4190 V

Light load and no load
----------------------

The dynamic figures are specified from 0.5 mA. Below it the output holds its level down to no load
at every corner. At tt and the cold corners the pass regulates the ladder's 3.4 uA by itself. At
ff_hot and fs_hot the pass leaks more than that with its gate near VIN, and the clamp
(doc/clamp.rst) returns the leakage through its shunt, about 160 uA at ff_hot and 450 uA at
fs_hot. The output at no load, the gate's distance from VIN and the clamp's level are in the table
above (dc and clamp benches). With no load the output is 1.4345 V at ff_hot and 1.4148 V at fs_hot,
inside the 1.379 to 1.45 V of the no-load row, and below 0.18 mA at ff_hot it stands above the
1.421 V of the regulation band (minload bench).

Phase margin thins below 0.5 mA. With no load the probe at FB reads 20.6 deg at tt, 15.8 deg at
ss_cold and 13.3 deg at sf_cold, where the pass carries only the ladder's current; at ff_hot and
fs_hot, where the clamp holds the output, it reads 69.1 and 92.1 deg (``signoff sim
signoff/nelvo.toml loop --corner CORNER --samples 0 --at iload=0.0``, extracted). A step from no
load to 10 mA in 1 us undershoots by 340 mV at tt, 265 mV at ff_hot and 137 mV at fs_hot (a scratch
deck on the extracted core, outside the project's benches), and 0.5 mA to no load in four steps
40 us apart lifts the output to 1.549 V at ff_hot and 1.639 V at fs_hot for a few microseconds
while the clamp turns on (clamp bench). A single fall from 0.5 mA to no load lifts the output
further, because the clamp starts from rest. A tile that idles below 0.5 mA and must keep the
dynamic figures should keep a bleed load of 0.5 mA on VOUT.


Retention range
---------------

RET high selects the retention range: 435/553 of the active output at the same trim code, 1.10 V
for 1.400 V, for loads of 0 to 1 mA (doc/retention.rst). Figures from ``signoff run
signoff/nelvo.toml`` in a clean clone at commit 8669a55, amplifier, buffer and enhancer extracted,
the rest schematic; the rows marked missed are open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Row
     - Limit
     - Worst, where
   * - output at midscale, no load and 1 mA (ret_regulation)
     - 1.067 to 1.133 V
     - 1.1002 to 1.107 V (tt)
   * - output after the active trim, 30 parts a corner (ret_accuracy)
     - 1.067 to 1.133 V
     - 1.0803 to 1.1317 V (ff_hot)
   * - ground current with no load, tt and cold corners (ret_ground_current)
     - 20 uA
     - 16.29 uA (sf_cold)
   * - phase margin at 1 mA (ret_phase_margin)
     - 45 deg
     - 58.8 deg (ff_hot)
   * - phase margin with no load, tt and cold corners (ret_phase_margin_noload)
     - 45 deg
     - 59.4 deg (sf_cold)
   * - undershoot and overshoot, 0 to 1 mA and back in 10 us (ret_undershoot, ret_overshoot)
     - 100 mV
     - 185.1 mV (tt), 236.1 mV (ss_cold), missed; undershoot met at ff_hot and fs_hot (9.6 mV), overshoot at fs_hot (31.1 mV)
   * - distance from final 20 us after each edge (ret_settling)
     - 5 mV
     - 184.6 mV (ss_cold), missed; met at ff_hot and fs_hot
   * - lowest output after RET rises (ret_entry_low)
     - 1.00 V
     - 0.9909 V (sf_cold, no load), missed
   * - output 20 us after RET rises (ret_entry)
     - 1.067 to 1.133 V
     - 1.0811 V (ss_cold) to 1.1227 V (tt)
   * - highest output after RET falls (ret_exit_high)
     - 1.45 V
     - 1.433 V (ff_hot)
   * - output 10 us after RET falls (ret_exit)
     - 1.379 to 1.45 V
     - 1.3986 to 1.4307 V

With no load at ff_hot and fs_hot the retention ground current is the pass's leakage returned by
the clamp, 457 uA and 871 uA (``signoff sim signoff/nelvo.toml iq --samples 0`` at f7d23d5).

Overshoots and start-up
-----------------------

On the falling edge of the load step (10 to 0.5 mA in 1 us) the output overshoots by 31.7 mV at
ff_hot to 107.0 mV at tt (step bench). On supply ramps of 1 us and 10 us from zero, at no load and
at 0.5 mA, the output never exceeds its own no-load level: 1.4348 V at ff_hot and 1.4147 V at fs_hot
(startup bench, startup_peak row). While the bias is not yet running, the clamp holds the
amplifier output and the pass gate at VIN, so the output stays at zero until the loop can control
it. On the bias block alone every ramp from 1 us to 100 ms and a 20 us dip to 0.9 V start the core
(doc/bias.rst); a brown-out of the whole regulator has not been simulated.

.. image:: img/datasheet_step.png

.. image:: img/datasheet_startup.png

.. image:: img/datasheet_loop.png

.. image:: img/datasheet_rejection.png

.. image:: img/datasheet_trim.png

.. image:: img/datasheet_noise.png

.. image:: img/datasheet_load.png

Each plot names the run that made it in its title. The drawn cells are shown in doc/layout.rst.

Trim
----

The production procedure (``nelvo/trim.py``, doc/trim.rst) reads midscale and one step, solves the
code on the 1/VOUT law, solves again over the long baseline, reads the code and both neighbours and
keeps the nearest. It rejects a part whose best reading is more than 4.5 mV from 1.400 V or whose
code is clipped. A part takes at most six readings.

Model
-----

The Verilog-A model (``model/nelvo.va``, compiled with OpenVAF by ``make model``) has the same pins
as the macro. It reads the trim code from the TRIM levels through a continuous threshold, sets the
output at (VREF + Vos)/beta(code) with beta from the ladder's unit counts, adds line, load and
temperature terms and a dropout limit, and answers a load step through a loop transconductance into
the external 1 nF. doc/model.rst gives its equations and parameters. The model bench fits it at
each corner from transistor runs of the whole regulator and compares the two at all 32 codes at
0.5 and 10 mA, at the line and temperature points and at the dropout point.

.. list-table:: Model against transistors (model bench of ``signoff run signoff/nelvo.toml`` at commit 439bd44)
   :header-rows: 1

   * - Corner
     - Largest difference, any code
     - Undershoot, transistors
     - Undershoot, model
   * - tt
     - 0.06 mV
     - 102.2 mV
     - 100.3 mV
   * - ss_cold
     - 0.19 mV
     - 94.2 mV
     - 93.6 mV
   * - ff_hot
     - 0.55 mV
     - 81.9 mV
     - 81.9 mV
   * - sf_cold
     - 0.80 mV
     - 82.2 mV
     - 82.2 mV
   * - fs_hot
     - 0.79 mV
     - 113.6 mV
     - 115.2 mV

Yield on the model
------------------

The yield bench runs the procedure on 500 model parts at each corner, with the reference uniform
within ±3 %, offset and load shift drawn with sigmas measured at that corner on the transistors
with the kit's mismatch, and ±1 mV of reading error (doc/trim.rst). A part counts when it is
accepted and stays within 1.400 V ±21 mV over 1.65 to 1.95 V, -20 to 85 C and 0.5 to 10 mA.

.. list-table:: Trim yield (yield bench of ``signoff run signoff/nelvo.toml`` at commit 439bd44, model)
   :header-rows: 1

   * - Corner
     - Within ±21 mV
     - Rejected
     - Worst error
     - Offset sigma, input-referred
     - Load shift sigma, input-referred
   * - tt
     - 100 %
     - 0
     - 16.7 mV
     - 5.49 mV
     - 4.04 mV
   * - ss_cold
     - 100 %
     - 0
     - 18.1 mV
     - 5.65 mV
     - 4.44 mV
   * - ff_hot
     - 100 %
     - 0
     - 14.9 mV
     - 5.39 mV
     - 3.67 mV
   * - sf_cold
     - 99.2 %
     - 0
     - 23.6 mV
     - 5.94 mV
     - 4.41 mV
   * - fs_hot
     - 100 %
     - 0
     - 20.6 mV
     - 5.13 mV
     - 3.69 mV
