Production trim
===============

Nelvo's output is set by a 5-bit code on TRIM[4:0], which selects the tap of the feedback ladder
that drives the amplifier's FB input. Code 16 is midscale and a higher code gives a higher VOUT. The
procedure finds, once per part at 27 C, 1.80 V and 5 mA, the code whose output lies nearest 1.400 V,
and it rejects a part that cannot be brought within 4.5 mV of it.

Trim law
--------

The ladder ratio at code k is

.. math::

   \beta(k) = \beta_{mid} - (k - 16)\,\Delta\beta, \qquad
   V_{OUT}(k) = \frac{V_{REF} + V_{os}}{\beta(k)}

where one step of :math:`\Delta\beta` is one unit resistor of the trim section. The step is 6.0 mV
at midscale and grows from 5.3 mV at code 0 to 6.8 mV at code 31. Because :math:`1/V_{OUT}` is a
straight line in k, two readings at codes a and b give the code for a target :math:`V_T` exactly,
whatever the reference and offset are:

.. math::

   k = a + \left(\frac{1}{V_T} - \frac{1}{V_a}\right) \frac{b - a}{1/V_b - 1/V_a}

The result is rounded to the nearest integer. A straight line in VOUT would be off by up to 7 mV at
the ends of the range, so it is not used.

Procedure
---------

1. Read VOUT at code 16 and at code 17. The step between them must be positive and plausible.
2. Solve the law from codes 16 and 17 for the first code k1, clamped to 0 to 31.
3. Unless k1 is 16, read k1, check the average step from code 16 to k1, and solve again from codes
   16 and k1 for k2. When k1 is 16, k2 is 16.
4. Clamp k2 to 0 to 31, read that code and both of its neighbours, and keep the code whose reading
   lies nearest 1.400 V. A tie goes to the clamped code itself.
5. Accept the part unless k2 had to be clamped or the kept reading lies more than 4.5 mV from 1.400
   V.

Every code is read once, so a part takes at most six readings. The second solve is needed because a
single step carries the error of two readings into every code of the solve. With VREF at 0.618 V, no
offset, and readings 1 mV high at code 16 and 1 mV low at code 17, the first step reads 4.1 mV and
the first solve lands on code 5. The reading at code 5 lies eleven steps away, so 2 mV of reading
error moves the slope by at most 3%, and the second solve lands on code 9, 0.8 mV above 1.400 V
(Design review, finding R4).

Limits
------

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Quantity
     - Limit
     - Reason
   * - Reading
     - 1.20 to 1.60 V
     - Every code lies between 1.27 and 1.54 V over the ±3% spread of the reference, and the margin
       covers the amplifier offset. A reading beyond comes from a part that does not regulate or
       from a bad contact.
   * - Step, first and averaged
     - 3.5 to 8.5 mV
     - A step is 5.3 to 6.8 mV and moves by 3% with the reference. Two readings with up to 1 mV of
       error each widen the first step to 3.8 to 8.2 mV, while a halved or doubled step falls
       outside.
   * - Accepted reading
     - 1.400 V ±4.5 mV
     - Half of the largest step, at most 6.9 mV, plus 1 mV of reading error. The rest of the
       specification's ±21 mV is left for temperature, supply and load.
   * - Code
     - 0 to 31
     - A solve beyond the range means the reference and offset lie outside what the ladder can
       correct.

Meter interface
---------------

The procedure reads through a meter, which is either a callable or an object with a ``read(code)``
method. It is called with an integer code from 0 to 31 and returns VOUT in volts with that code
applied. The same procedure therefore drives a tester, the transistor bench below, or the Verilog-A
model.

Results
-------

``nelvo.trim.trim(meter)`` returns a result with these fields.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Meaning
   * - ``code``
     - The code the part ends on, which is the kept code also when the part is rejected
   * - ``vout_v``
     - The reading at that code
   * - ``error_v``
     - ``vout_v`` less 1.400 V
   * - ``accepted``
     - True when the part meets the limits above
   * - ``reason``
     - Why the part was rejected, empty when accepted
   * - ``readings``
     - Every reading taken, by code

Error cases
-----------

A rejected part is an ordinary result. A reading that cannot be used stops the procedure with
``TrimError``, because no code chosen from it could be trusted.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Outcome
   * - Code solved beyond 0 or 31
     - Rejected, reason ``code clipped``
   * - Best reading more than 4.5 mV from 1.400 V
     - Rejected, reason ``best reading ... mV from 1.400 V``
   * - Reading missing (``None``)
     - ``TrimError``
   * - Reading not a number (a string, a boolean, NaN or infinity)
     - ``TrimError``
   * - Reading outside 1.20 to 1.60 V
     - ``TrimError``
   * - VOUT not rising with the code, at the first step or over the long baseline
     - ``TrimError`` (trim sign swapped)
   * - Step outside 3.5 to 8.5 mV
     - ``TrimError``

Trim bench
----------

The accuracy row of the specification runs the procedure on the transistor circuit. The sign-off
tool runs ``python3 -m nelvo.trimbench`` from the repository root once for each corner and mismatch
sample, with the environment variables below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Use
   * - ``SIGNOFF_HEADER``
     - Included first in both decks (models, temperature, seed, vdd)
   * - ``SIGNOFF_NETLIST``
     - Included next, and must contain the subcircuit ``nelvo``
   * - ``SIGNOFF_DIR``
     - Work folder for the decks, the ngspice logs and ``trim.txt``
   * - ``SIGNOFF_SEED``
     - Draws VREF uniformly within 0.600 V ±3%. An empty seed (a run without a mismatch sample)
       gives 0.600 V.

The testbench uses the common sources of every bench (``benches/sources.sp``): VIN through 0.1 Ohm,
VREF through 20 kOhm and each TRIM pin through 1 kOhm from a source at 0 V or at VIN. VOUT carries
1 nF and a DC current sink. The decks, the ngspice runs and the reading of their values are shared
with the model and yield benches (``nelvo/harness.py``). All runs of a sample go to one ngspice
process in pipe mode (``harness.Session``): the netlist is parsed once, so every run sees the same
mismatch draw, and each run sends only its control lines.

1. The reading runs take operating points at 27 C, 1.80 V and 5 mA. The first reads codes 16 and 17.
   The procedure then runs against the readings so far, and when it asks for a code not yet read,
   the next run reads that code and the code on each side of it, and the procedure starts again
   from its first reading. It is deterministic, so it repeats its earlier reads from the table. Two
   reading runs were enough in 146 of the 150 samples of the CI run of commit cae893d and three in
   the other four; a procedure still asking for new codes after six runs stops the bench with an
   error.
2. The last run takes the chosen code at VIN 1.65, 1.80 and 1.95 V, -20, 27 and 85 C, and 0.5 and
   10 mA, as three ramps in a transient, one a temperature. Each ramp starts from one gmin-stepped
   operating point and moves supply and load through their six pairs, one at a time, over 10 us,
   and holds each pair for 40 us; the output is read at the end of each plateau. With 50 us
   plateaus, samples 1 to 30 at sf_cold and 1 to 3 at the other four corners agreed with separate
   operating points to 0.02 mV, the printed resolution; the 40 us plateaus read within 12 uV of
   the 50 us ones over the 30 samples at fs_hot and sf_cold (``signoff sim signoff/nelvo.toml trim
   --samples 30`` at f7d23d5 and at 8669a55), and the run costs two operating
   points' time instead of eighteen. The retention points follow, one entry with RET rising and
   held 100 us, then a 50 us plateau at 1 mA, at 1.95 V and at -20 and 85 C only.

No operating point of this circuit converges by direct iteration from zero, so every run sets
``.options noopiter`` and each ``op`` goes straight to gmin stepping, about 1000 iterations and
0.85 s on an idle core. The parse of the netlist costs 1.35 s. Reading only the codes that the
procedure asks for, rather than all 32, parsing once a sample, and the ramps brought the 30 samples
at sf_cold from 1535 to 937 CPU seconds with eight runs at a time (``signoff sim signoff/nelvo.toml
trim --corner sf_cold -j 8``, before and after the ramps).

Temperature is changed inside a run with ``option temp`` before each ``op``. Every point clears the
plots before its ``op``, so a failed point prints no value rather than an earlier one.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Output
     - Meaning
   * - ``vref_v``
     - The drawn reference
   * - ``untrimmed_v``
     - The reading at midscale scaled to the nominal 0.600 V reference, the part's output before
       trim
   * - ``trim_code``
     - The code the part ends on
   * - ``trim accepted ...`` or ``trim rejected, ...``
     - A plain line with the outcome
   * - ``vout_v``
     - Eighteen lines, one for each condition of the last run

A rejected part still prints its eighteen ``vout_v`` lines at the code it ended on, so the accuracy
row shows the miss. The bench exits non-zero and prints no figure when a setting or file is missing,
ngspice fails or ends, a value is missing or garbled, the log reports a failed or transient
operating point, or a reading is unusable.

Yield on the model
------------------

The yield bench (``nelvo/yieldbench.py``) runs the same procedure, through the same meter interface,
on 500 parts made from the Verilog-A model at each corner. Each part differs from the corner's fitted
model in its reference, its offset and its load shift, and each reading the procedure takes carries
its own error.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Draw
   * - VREF
     - Uniform within 0.600 V ±3 %
   * - Offset
     - The fitted offset plus a normal draw whose sigma is measured at the corner
   * - Load shift
     - The fitted rload plus a normal draw of the input-referred shift from 0.5 to 10 mA, sigma
       measured at the corner
   * - Reading error
     - Uniform within ±1 mV, one value for each part and code
   * - Draw seed
     - Fixed (7), so every run draws the same 500 parts

The sigmas are measured in the bench at its own corner on the transistor regulator, with the kit's
mismatch models switched on. Thirty ngspice runs, each with its own fixed seed (1001 to 1030), take
the output at midscale at 1.80 V, 27 C, 0.5 mA and 10 mA. The offset is the mean of the two
readings times beta(16) less 0.600 V, and the load shift is their difference times beta(16), both
referred to the amplifier's input. This offset therefore holds the amplifier's offset and the
mismatch of the ladder, the bias and the pass replica together. Each sigma is taken at the upper end
of its 90 % confidence interval from 30 samples, 1.21 times the sample's, and the two draws are
independent.

One model deck holds all 500 parts, each with its own reference source and a load of 5 mA, and a
``dc`` sweep of the code on the trim pins reads every part at every code at the trim condition. The
procedure then trims each part from that table, and a second deck sets each part to its code and
takes it over 1.65, 1.80 and 1.95 V, -20, 27 and 85 C, and 0.5 and 10 mA. A part is inside when it
was accepted and all eighteen outputs lie within 1.400 V ±21 mV. A rejected part, and a part on
which the procedure stopped, counts as outside.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Output
     - Meaning
   * - ``within_pct``
     - Share of the 500 parts inside, the row trim_yield
   * - ``rejected``
     - Parts rejected or stopped
   * - ``worst_error_mv``
     - Largest distance from 1.400 V over the accepted parts and conditions
   * - ``offset_sigma_mv``, ``load_shift_sigma_mv``
     - The sigmas drawn from, input-referred

The folder of each run keeps ``model.txt`` (the fitted parameters), ``mismatch.txt`` (the samples and
sigmas) and ``yield.txt`` (every part, its code and its worst error).
