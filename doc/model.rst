Verilog-A model
===============

The module ``nelvo`` in ``model/nelvo.va`` stands in for the regulator in system and yield
simulations. It has the ports of the macro and takes the same pins: a supply, a reference, five
trim levels, the retention pin and the tile's load on VOUT. OpenVAF compiles it with
``make model`` into ``build/model/nelvo.osdi``, which ngspice loads with ``pre_osdi`` before the
netlist is read. The model is fitted at each corner to the transistor circuit by the model bench,
and the yield bench runs the trim procedure on it.

Every parameter is an instance parameter. A model card sets the fixed ones, and each instance
line carries the fitted ones, so that one deck can hold many parts with their own reference and
offset. An instance name starts with N.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Use in the model
   * - VIN, VSS
     - Supply. The pass current flows from VIN to VOUT.
   * - VOUT
     - Output, with the ladder's 408 kOhm to VSS (321 kOhm in retention)
   * - VREF
     - Reference, read as a voltage, no current
   * - TRIM4..TRIM0
     - Trim levels, read against half the supply, no current
   * - RET
     - Retention range when high, read against half the supply, no current

Equations
---------

Each trim level becomes a bit through a steep threshold at half the supply, and the bits make the
code::

    bit_k = (1 + tanh((V(TRIMk) - V(VIN)/2) / trim_width)) / 2
    code  = 16*bit_4 + 8*bit_3 + 4*bit_2 + 2*bit_1 + bit_0

The ladder ratio follows the unit counts of the feedback ladder (Feedback ladder, Trim law), with
``beta_mid = 237/553`` and ``dbeta = 1/553``::

    beta(code) = beta_mid - (code - 16) * dbeta

RET becomes a bit through the same threshold. In retention the switch shorts the top 118 units of
the string (``shorted_units``), and the trim section lies below it (Retention range, One trim for
both ranges). The ratio and the ladder's resistance therefore follow from the units that are kept::

    ret    = (1 + tanh((V(RET) - V(VIN)/2) / trim_width)) / 2
    kept   = (553 - 118*ret) / 553
    beta   = beta(code) / kept
    ladder = 408 kOhm * kept

With RET high the ratio is beta(code)·553/435, so the output is 435/553 of the active output at
every code (1.1013 V at midscale with VREF at 0.600 V). With RET at VSS, ``kept`` is exactly 1 and
the model gives the active output unchanged.

The output settles at the target

.. math::

   V_{OUT} = \frac{V_{REF} + v_{os} + line\,(V_{IN} - 1.8) + tc_1\,\Delta T + tc_2\,\Delta T^2
             - r_{load}\,I_{LOAD} + e_{rail}}{\beta}

where :math:`\Delta T` is ``$temperature`` less 27 C and :math:`I_{LOAD}` is the pass current less
the ladder current. Every term of the numerator is referred to the amplifier input, so a drift
scales with the trim code and the range as it does in the circuit.

The last term is the gain that the error amplifier loses near either rail of its output A. In the
transistors the input error grows by a factor e for every 40 to 60 mV that A comes closer to VSS at
heavy load and cold, or to VIN at light load and hot. The model computes how far A lies below VIN
from the load, the voltage across the pass device and the temperature:

.. math::

   V_{IN} - A = d_0 + d_{log}\,x + d_{load}\,I + (d_{vsd} + d_{vsd,log}\,x)\,V_{SD}
              + (d_{temp} + d_{temp,log}\,x)\,\Delta T + d_{line}\,(V_{IN} - 1.8)
              + \frac{I_{LOAD}}{k_{pass}\,V_{SD}}

with :math:`x = \ln(I/1\,mA)`, :math:`V_{SD} = V_{IN} - V_{OUT}`, and :math:`I` the load held
smoothly within 0.4 to 12 mA, since the law is fitted from 0.5 to 10 mA. The last term is the gate
drive that the pass device needs in triode. The rail term is then

.. math::

   e_{rail} = rail_{top}\,e^{-(V_{IN} - A)/w} - rail_{bottom}\,e^{-A/w}

Each exponential is bounded smoothly at 2 V (``rail_ceiling``), which keeps the target finite in
deep dropout.

The dropout follows from the same terms. As the output approaches VIN the triode term drives A to
its lower rail, and the output stops where the pass device carries the load with the gate drive
that is left, so that :math:`V_{OUT} \le V_{IN} - I_{LOAD}\,r_{on}` with

.. math::

   r_{on} \approx \frac{1}{k_{pass}\,(V_{IN} - A_{low} - d_{sat})}

where :math:`A_{low}` is the level at which the rail term takes over and :math:`d_{sat}` the rest
of the drive law. The on-resistance therefore rises as VIN falls, as it does in the transistors, and
a single fixed value does not fit the knee.

Load response
~~~~~~~~~~~~~

The pass device is a transconductor from VIN to VOUT driven by an internal gate node:

.. math::

   I_{pass} = i_{spec} \ln^2\!\left(1 + e^{V_G / v_{slope}}\right)

With ``ispec`` 0.4 mA and ``vslope`` 70 mV the pass runs at gm/ID 17 at 0.5 mA and 5.7 at 10 mA,
as the transistors do (Core, Pass device and adaptive bias). The gate follows
``gate_gain * (X + e)`` through one pole at ``fgate``, where e is the target less VOUT and the
integrator X rises at :math:`2\pi f_u\,e`. The loop gain is then

.. math::

   T(s) = \frac{2\pi f_u}{s} \cdot \frac{1}{1 + s\,C_L / (gate_{gain}\,g_m)}

so ``fu`` is the unity-gain frequency, which rises with the load from 0.35 to 1.05 MHz as the
adaptive tail makes it do in the circuit. ``gate_gain`` is the share of an output dip that reaches
the pass gate at once through the Miller capacitor, the follower and the enhancer. It sets the
mid-band output resistance and so the undershoot. The integrator has a DC gain of 10^6, which keeps
the DC output within a microvolt of the target.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Parameter
     - Meaning
     - Source
   * - vos
     - Input offset at 1.8 V, 27 C and no load
     - Fit, output terms
   * - vos_ret
     - Input offset added in retention, where the amplifier runs on its low-power lines
     - Fit, retention point at midscale
   * - line
     - Input-referred change with VIN
     - Fit, output terms
   * - tc1, tc2
     - Input-referred drift, linear and square in temperature
     - Fit, output terms
   * - rload
     - Input-referred change with load current
     - Fit, output terms
   * - drive0 to drive_line
     - Terms of the level of A below VIN
     - Fit, amplifier output
   * - kpass
     - Transconductance factor of the pass device in triode
     - Fit, amplifier output
   * - rail_top, rail_bottom
     - Input error with A at VIN and at VSS
     - Fit, output terms
   * - rail_width
     - Distance from a rail over which the error falls by e
     - Fit, scan
   * - gate_gain
     - Mid-band gain from an output dip to the pass gate
     - Fit, load step
   * - ladder_units, midscale_units
     - 553 and 237 units
     - Fixed
   * - shorted_units
     - 118 units, shorted in retention
     - Fixed
   * - ladder_ohm
     - 408 kOhm, the ladder at 27 C
     - Fixed
   * - trim_width
     - 10 mV, width of the trim threshold
     - Fixed
   * - vin_nom, tnom
     - 1.8 V and 27 C, origin of the line and drift terms
     - Fixed
   * - i_ref, i_min, i_max
     - 1 mA, and the 0.4 to 12 mA within which the load enters the drive law
     - Fixed
   * - vsd_min
     - 10 mV, the smallest voltage across the pass that the triode term uses
     - Fixed
   * - rail_ceiling
     - 2 V, bound of each rail term
     - Fixed
   * - ispec, vslope
     - 0.4 mA and 70 mV, law of the pass device
     - Fixed
   * - fu_light, fu_heavy
     - 0.35 and 1.05 MHz, the unity-gain frequency at i_light and i_heavy (0.5 and 10 mA)
     - Fixed
   * - fgate
     - 15 MHz, pole at the pass gate
     - Fixed
   * - dc_gain
     - 10^6, DC gain of the integrator
     - Fixed
   * - gnode
     - 1 mS, scale of the currents at the internal nodes
     - Fixed

The internal nodes carry currents of the order of ``gnode``. At a much smaller scale the gmin that
ngspice adds while it steps to an operating point outweighs them, and points near dropout then fail
to converge.

Fit
---

The fit takes one reading of VOUT and of the amplifier output A (``xdut.a``) at each point of
the bench, in three steps.

1. The drive law is fitted to VIN less A by least squares. A triode term that comes out zero or
   negative stops the fit, since the model would then have no dropout.
2. For each width from 30 to 70 mV in steps of 2.5 mV, the input error VOUT·beta less VREF is
   fitted by least squares on the offset terms and the two rail exponentials, with A from the law
   of step 1. The lower rail is always kept because it sets the dropout, and the upper rail only
   where it lowers the worst error. Rail amplitudes must come out positive. The width with the
   smallest worst output error is kept.
3. The model's own load step is simulated, and ``gate_gain`` is corrected by the power that the last
   two runs show until the model's undershoot lies within 2 % of the transistors'. The undershoot
   falls about as 1/gate_gain, so two or three runs suffice.

The Python functions of ``nelvo.model`` repeat the DC equations, so that the fit and a quick
``predict`` need no simulator. They agree with ngspice within 2 uV.

Simulation settings
-------------------

A deck of the model should set ``reltol`` to 1e-6. With the default a point in dropout can stop up
to a millivolt short of its solution. The model decks also set ``noopiter``, as the transistor decks
do, and every operating point then starts with gmin stepping.

Model bench
-----------

The sign-off tool runs ``.venv/bin/python -m nelvo.modelbench`` once at each corner, with the
corner's header and netlist. The bench needs ``build/model/nelvo.osdi`` and stops before any
simulation if it is missing. It simulates the transistors at these points, all with VREF at
0.600 V, in one ngspice run:

.. list-table::
   :header-rows: 1
   :widths: 35 20 20 25

   * - Points
     - Code
     - Load
     - Supply and temperature
   * - Trim range
     - 0 to 31
     - 0.5 and 10 mA
     - corner
   * - Line
     - 16
     - 0.5 and 10 mA
     - 1.65, 1.80 and 1.95 V, corner temperature
   * - Temperature
     - 16
     - 0.5 and 10 mA
     - -20, 27 and 85 C, corner supply
   * - Dropout
     - 31
     - 10 mA
     - 1.55 and 1.60 V, corner temperature
   * - Trim condition
     - 16
     - 5 mA
     - 1.80 V and 27 C, and the corner

Points that coincide are simulated once, which leaves 76 points (75 at tt). Code 31 at 10 mA and
the corner supply is the dropout point inside the range. A second run applies the load step of the
step bench (0.5 to 10 mA in 1 us into 1 nF) up to the end of the heavy-load plateau, with a 10 ns
time step, which reads the undershoot within 0.1 mV of the step bench's 2 ns.

A third run reads the transistors in retention at codes 0, 16 and 31, at 1.80 V, 27 C and 1 mA, on
the corner's process. Each of these operating points starts from the retention state of the mode
cell, as in the retention bench, because gmin stepping alone can stall there. The load is 1 mA,
because below 0.4 mA the output clamp holds the output in retention, and the model does not
describe the clamp.

The bench then fits the model to the active points, and ``vos_ret`` to the retention point at
midscale, so that codes 0 and 31 judge the retention ratio. It simulates the model with the same
sources in one ngspice run at the active points and in another at the retention points. It writes
``model.txt`` (the parameters) and ``points.txt`` (each point with both outputs, the step figures,
and the retention points on lines that begin with ``retention``) into its run folder.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Output
     - Meaning
   * - ``err_mv``
     - Thirty-two lines in code order, each the largest difference between model and transistors
       over that code's points
   * - ``undershoot_mv``
     - Undershoot of the transistors for the load step
   * - ``model_undershoot_mv``
     - Undershoot of the fitted model for the same step
   * - ``ret_err_mv``
     - Three lines, for codes 0, 16 and 31 in retention, each the difference between model and
       transistors

The bench exits non-zero and prints no figure when a setting, the netlist or the compiled model is
missing, ngspice fails or reports a failed operating point in either range, a value is missing
or garbled, the fit finds no dropout, or the model's undershoot cannot be matched.

Results
-------

Each column comes from ``signoff sim signoff/nelvo.toml model --corner CORNER`` at its corner, on
the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - worst err_mv
     - 0.12
     - 0.23
     - 0.25
     - 0.95
     - 0.54
   * - where
     - code 16, 5 mA, 1.80 V, 27 C
     - code 16, 5 mA, 1.65 V, -20 C
     - code 16, 0.5 mA, 1.65 V, 85 C
     - code 16, 10 mA, 1.80 V, -20 C
     - code 31, 0.5 mA, 1.95 V, 85 C
   * - undershoot_mv
     - 54.8
     - 43.0
     - 81.2
     - 41.6
     - 110.8
   * - model_undershoot_mv
     - 54.7
     - 42.9
     - 81.1
     - 41.5
     - 112.1

Limits
------

The model is fitted at 0.5, 5 and 10 mA, and between those loads the drive law is interpolated, so
a load between 0.5 and 5 mA is its least certain part at the hot corners, where the upper rail
matters. Outside 0.5 to 10 mA the law holds its end values. The model carries no ground current, no
supply rejection and no noise, its pins draw no current, and it holds no mismatch of its own: a
part's offset and load shift are given to it as ``vos`` and ``rload``. Its settling after the load
step is cleaner than the circuit's, whose tail comes from the bias and the slow poles that the model
leaves out.

In retention the model scales the ladder ratio, keeps the amplifier terms of the active fit and
adds one offset, ``vos_ret``. Without it the model read 0.6 to 3.2 mV below the transistors in
retention (tt to sf_cold), because the low-power amplifier's offset differs from the active one.
The model does not describe the low-power legs' dynamics or the clamp that holds the output below
0.4 mA, so it is compared with the transistors in retention at 1 mA only.
