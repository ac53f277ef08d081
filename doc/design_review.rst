Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements
and the plan. They worked concrete cases through it by hand and reported only faults they could
show. A second reading of the plan and the specification later added case C1. The table keeps each
finding with the test or run that now covers it. Figures are schematic, from
``signoff run signoff/nelvo.toml`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 22 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure now
   * - R1
     - Cc into the folding node forms, with the 1 nF load, a local loop of two integrators whose
       poles lie in the right half-plane at every corner. A probe at FB alone reads a healthy
       margin and misses it.
     - serious
     - Plain Miller compensation, Cc from VOUT to A. The pole at G is set against the Miller
       loop's crossing.
     - loop bench, probe at FB and at G, at 0.5 and 10 mA, every corner; step bench settling
     - phase margin at G 58.5 deg or more; settling 1.37 mV or less
   * - R2
     - No fixed unity-gain frequency meets both supply rejection at ss_cold (10 mA) and phase
       margin at ff_hot (0.5 mA).
     - serious
     - Adaptive bias: a 1:800 pass replica adds its current to the tail and half of it to each
       folding sink.
     - psr and phase_margin rows at every corner
     - psr 47.5 dB or more; phase margin at FB 58.3 deg or more
   * - R3
     - With the follower's well at VIN, body effect adds about 0.19 V at ss_cold and 10 mA, and
       the pass loses its gate drive.
     - serious
     - The follower sits in its own n-well tied to G.
     - regulation and accuracy at ss_cold; LVS of the drawn core once it exists
     - with the well tied to VIN the output fell to 1.382 V at ss_cold and 10 mA (dc bench on a
       patched copy of the 10 um follower circuit), 16 mV below the design at that time
   * - R4
     - The one-step slope of the trim procedure multiplies reading error, and a +1/-1 mV pair of
       readings sends the solve to a far code.
     - serious
     - Long-baseline re-solve, the chosen code and both neighbours read, rejection beyond
       4.5 mV or at a clipped code.
     - pytest case with the +1/-1 mV readings; trim_yield with reading error
     - the case lands on code 9, 0.8 mV from 1.400 V (tests/test_trim.py); trim_yield waits for
       the model
   * - R5
     - The top trim codes at 1.65 V and 10 mA ask for more output than the supply allows.
     - serious
     - trimsteps runs at 0.5 mA; the model gets a dropout limit.
     - trim_step and trim_span at ss_cold; model_match at code 31, 10 mA, ss_cold
     - steps 4.97 to 6.90 mV, span 84.6 mV or more; model_match waits for the model
   * - R6
     - A follower pole at four times the unity-gain frequency leaves a closed-loop pair with
       damping 0.37 that a probe at FB does not show.
     - minor
     - Covered by the rule of R1.
     - as R1
     - as R1
   * - R7
     - At ss_cold and 10 mA the pass sits at the edge of triode and its gate capacitance rises
       to about 4.6 pF.
     - minor
     - The follower and enhancer are sized for the larger gate capacitance.
     - loop bench with the probe at G, ss_cold, 10 mA
     - phase margin at G 83.5 deg
   * - R8
     - Kind models judges no layout, so the locked configuration alone never checks the drawn
       core.
     - minor
     - A second configuration of kind analog judges the drawn core.
     - both configurations in CI once the core is drawn
     - not built yet (listed in signoff/pending)
   * - C1
     - The buffer gets half its planned current at ss_cold, so the pole at G misses 25 MHz and
       the margin at G falls to about 36 deg at 10 mA.
     - serious as stated
     - Already handled. The enhancer's shunt raises the follower current to
       (I(pull-up) + 4 I(shunt))/5, 10.9 uA at ss_cold and 10 mA, and the unit current there is
       1.5 uA rather than 1 uA. A scaled replica pull-up, the suggested fix, was built and then
       removed, because it lowered A at ss_cold by 59 mV and was not needed.
     - loop bench with the probe at G, ss_cold, 10 mA
     - phase margin at G 83.5 deg at ss_cold and 10 mA
