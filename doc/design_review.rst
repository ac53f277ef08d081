Design review
=============

The regulator is built around eight findings on the architecture (R1 to R8), eight on the circuit
at the kit's skewed corners (C1 to C8), seven on the built regulator (D1 to D7) and five on the plan
of the output clamp and the retention range (N1 to N5). Each is a case that breaks, or would break, the
regulator. The table gives its severity, the fix in the design, the test or run that covers it and
the figure that run gives. Figures are those of the drawn and extracted core at the five corners
tt, ss_cold, ff_hot, sf_cold and fs_hot, from the runs of ``make datasheet`` at commit 439bd44
(each bench once at each corner through ``signoff sim --samples 0``), and rows over mismatch from
``signoff run signoff/nelvo.toml`` in a clean clone at the same commit, unless another run is named.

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
     - phase margin at G 56.6 deg or more (ff_hot, 0.5 mA); settling 6.81 mV or less (fs_hot)
   * - R2
     - No fixed unity-gain frequency meets both supply rejection at ss_cold (10 mA) and phase
       margin at ff_hot (0.5 mA).
     - serious
     - Adaptive bias: a 1:800 pass replica adds its current to the tail and half of it to each
       folding sink.
     - psr and phase_margin rows at every corner
     - psr 41.9 dB or more (fs_hot, ``signoff sim signoff/nelvo.toml psr --corner CORNER --at vdd=1.8``); phase margin at FB 63.3 deg or more (ff_hot, 0.5 mA)
   * - R3
     - With the follower's well at VIN, body effect adds about 0.19 V at ss_cold and 10 mA, and
       the pass loses its gate drive.
     - serious
     - The follower sits in its own n-well tied to G.
     - regulation and accuracy at ss_cold and sf_cold; LVS of the drawn buffer, with the planted
       fault follower_ring_open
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
     - steps 5.03 to 6.90 mV, span 84.4 mV or more (fs_hot); model_match in the README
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
     - phase margin at G 65.8 deg at ss_cold and 10 mA
   * - R8
     - Kind models judges no layout, so the locked configuration alone never checks the drawn
       core.
     - minor
     - A second configuration of kind analog judges the drawn core.
     - both configurations in CI
     - ``signoff/nelvo_core.toml`` passes DRC, LVS, extraction and one row on each block, and
       catches the layout fault
   * - C1
     - The buffer gets half its planned current at ss_cold, so the pole at G misses 25 MHz and
       the margin at G falls to about 36 deg at 10 mA.
     - serious
     - The enhancer's shunt raises the follower current to (I(pull-up) + 4 I(shunt))/5, 10.9 uA
       at ss_cold and 10 mA, and the unit current there is 1.5 uA rather than 1 uA. A scaled
       replica pull-up is not used, because it lowers A at ss_cold by 59 mV.
     - loop bench with the probe at G, ss_cold, 10 mA
     - phase margin at G 65.8 deg at ss_cold and 10 mA
   * - C2
     - At fs, 85 C, 1.95 V and 0.5 mA the gate drive could not turn the pass off far enough: the
       output read 1.448 V, the trim at 27 C could not correct it, and the step from there
       undershot by 198 mV.
     - serious
     - A light-load sense (two unit sources less IADP/2) makes the pull-up strong at light load,
       32 uA, and lets it fall to 8.75 uA above about 4 mA; it also feeds a shunt at SNS that keeps
       the enhancer's mirror off at light load. fs_hot is a locked corner.
     - regulation, accuracy, undershoot and settling at fs_hot; minload bench at every corner
     - 1.4087 V at fs_hot and 0.5 mA; accuracy 1.3881 to 1.4190 V at fs_hot (30 samples);
       undershoot 113.6 mV;
       lowest load in band 0.18 mA at ff_hot, none needed at the other four corners
   * - C3
     - At sf, -20 C, 1.65 V, passives low and 10 mA the output read 1.3688 V with A at 0.098 V.
     - serious
     - The same pull-up, at 8.75 uA at full load, and a 5 um follower keep the follower's drop
       small, so A stays up. sf_cold is a locked corner.
     - regulation and accuracy at sf_cold; block_buf (A for 10 mA at least 0.15 V)
     - 1.3917 V at sf_cold and 10 mA; A 0.179 V for 10 mA (block_buf, ``signoff run
       signoff/nelvo_core.toml``); accuracy 1.3858 to 1.4138 V at sf_cold (30 samples)
   * - C4
     - The start-up injectors acted only while a capacitor held START low, so on ramps of 1 ms or
       longer the core left the zero-current state only through leakage.
     - serious
     - START compares the core's current in two unit sources with a static sink of 0.39 to
       0.55 uA, so it falls whenever the core carries no current, on any ramp.
     - ``scripts/bias_startup.py`` (the bias block at 1 us to 100 ms ramps, a 20 us dip to 0.9 V and
       the held zero-current state, five corners, outside CI); startup row
     - every case starts at every corner, within 5.6 us on a 1 us ramp (doc/bias.rst); the
       regulator is in band 100 us after a 10 us ramp at every corner
   * - C5
     - Mismatch of the IADP/2 mirrors spreads the shift from 0.5 to 10 mA beyond its ±3 mV budget.
     - minor
     - The mirrors keep their size. The accuracy row judges the result over 30 mismatch samples
       at all five corners.
     - accuracy, 30 samples at five corners; dc with 300 samples at ff_hot and fs_hot, outside CI
     - shift -16.0 to +19.8 mV at ff_hot and -26.4 to +10.1 mV at fs_hot, sigma 5.6 mV at both,
       on the circuit before the output clamp (doc/crossings.rst, not repeated); nominal shift now
       7.1 mV at sf_cold; outside the budget, listed in ``signoff/pending`` as load_budget
   * - C6
     - Overshoots are not reported.
     - minor
     - Quoted in the datasheet: the falling edge of the step and the peak during start-up. The
       clamp now holds A and G at VIN until the bias runs (D2).
     - step bench (overshoot_mv); startup bench (peak_v) and the startup_peak row
     - falling edge 31.7 mV (ff_hot) to 107.0 mV (tt); highest output on 1 us and 10 us ramps
       1.4348 V (ff_hot, no load). A brown-out of the whole regulator was not simulated.
   * - C7
     - Bench figures are ambiguous, and a failed measure keeps its old value.
     - minor
     - The step bench prints rise_settle_mv and fall_settle_mv, the loop bench pm_fb_deg and
       pm_g_deg, besides the rows' names; the startup bench's two runs measure under different
       names, so a missed event leaves a name undefined and voids the run.
     - the benches themselves
     - as printed in every run
   * - C8
     - Light-load stability is thin below the specified load.
     - minor
     - The minimum load is stated: 0.5 mA. The minload bench gives the lowest load that stays in
       the regulation band at each corner.
     - minload bench (no row; the phase margin row holds at 0.5 mA)
     - 0.18 mA at ff_hot, 0 at the other corners; at no load the clamp holds 1.4345 V at ff_hot
       and 1.4148 V at fs_hot (D1)
   * - D1
     - Nothing returns the pass's leakage: with no load the output rose to 1.943 V at ff_hot and
       1.948 V at fs_hot, and the lowest load in band was 0.44 mA at fs_hot.
     - serious
     - The output clamp (doc/clamp.rst): an NMOS shunt driven from a catch at the top of the
       amplifier output with a current offset.
     - noload row (dc bench) and clamp_off row (trim bench, 30 samples), five corners; clamp
       bench
     - no-load output 1.4345 V (ff_hot) and 1.4148 V (fs_hot); lowest load in band 0.18 mA at
       ff_hot and none at the other corners (minload); with 1.2 mA driven in the clamp holds
       0.948 to 1.006 V
   * - D2
     - The output followed a 1 us supply ramp to 1.925 V at ff_hot, because the pass conducts
       before the bias runs.
     - serious
     - While START is low, the clamp holds A and G at VIN, so the follower and the enhancer stay
       off and the output waits for the bias.
     - startup_peak row (1 us and 10 us ramps, no load and 0.5 mA)
     - highest output 1.4348 V (ff_hot, no load, the clamp's own level); 1.4147 V at fs_hot
   * - D3
     - The phase margin had 0.5 deg of room at ss_cold and 0.5 mA, and three crossings missed
       50 deg.
     - serious
     - The light-load sense runs only at the hot corners, with a capacitor that slows it there
       (D6). A pull-up bias of 1.25 units also lifted the ss_1v95_cold crossing at 10 mA, but cost
       trim yield at sf_cold, so the bias is 7/8 unit (doc/failures.rst).
     - phase_margin row at five corners; ``scripts/crossings.py --jobs 3 --out build/crossings``
       (doc/crossings.rst)
     - 56.6 deg or more at 0.5 and 10 mA (ff_hot, 0.5 mA, probe at G); at the crossings see
       doc/crossings.rst, where ss_1v95_cold at 10 mA misses 50 deg (crossing_phase_margin in
       ``signoff/pending``)
   * - D4
     - ``make`` on a fresh clone ran the benches before the layout existed, printed "not
       measured" for every row and exited 0.
     - serious
     - The default target builds the venv, the layout and the model first, and fails when a
       bench prints no figure or a row is not measured.
     - tests/test_makefile.py; ``make`` in a fresh clone with an empty HOME
     - exit 0 with every row measured at tt; exit 2 with a GDS removed and its rebuild held back
   * - D5
     - The falling-edge overshoot reached 101.9 mV at ss_cold.
     - minor
     - Quoted. The clamp turns on too slowly to catch it.
     - step bench (overshoot_mv)
     - 31.7 mV (ff_hot) to 107.0 mV (tt)
   * - D6
     - Under mismatch the margin at G fell to 33.7 deg at ss_cold and 0.5 mA. The light-load
       sense, two unit sources less IADP/2, closes a fast loop around G through the replica, and
       it pulled the pole at G down wherever it ran near zero current, which also left 17 deg at
       ff_hot and 5 mA.
     - serious
     - The sense is switched on only where the follower leaks (ff and fs at 85 C), and an NMOS
       capacitor from A onto its source slows it there (doc/core.rst).
     - phase_margin_mismatch row (0.5 mA, 30 samples, five corners); phase_margin_load row (1, 2
       and 5 mA)
     - 53.5 deg or more over 30 samples (ff_hot); 61.4 deg or more at 1 to 5 mA (ff_hot, 1 mA,
       probe at G)
   * - D7
     - After trim a high-tail part at fs_hot fails the band at 85 C, 1.95 V and 0.5 mA, where the
       pass runs at its leakage floor (C5).
     - serious
     - None yet.
     - accuracy row, 30 samples
     - 1.42115 V on one part of one draw (accuracy_margin in ``signoff/pending``)
   * - N1
     - A clamp with its own input pair on FB sits 8.7 mV sigma from the trimmed output, so that
       39 % of parts fall outside a 5 to 20 mV band.
     - serious
     - The clamp takes its signal from the amplifier's own output. Only the current that the
       loop cannot use reaches it, so the amplifier's standing currents and their mismatch never
       do.
     - clamp_off row (30 samples, five corners); clamp bench
     - clamp current at most 0.0036 uA in regulation (fs_hot), read 40 us after each change; the
       level at 10 uA is 5.2 mV at fs_hot but 34.3 to 71.5 mV elsewhere (clamp_band in
       ``signoff/pending``)
   * - N2
     - Below 0.5 mA the loop has about 12 deg of margin at no load.
     - serious
     - The dynamic rows keep the 0.5 mA minimum load; the clamp holds the level below it; the
       datasheet quotes the margin at no load.
     - ``signoff sim signoff/nelvo.toml loop --corner CORNER --samples 0 --at iload=0.0``
     - 20.6 deg (tt), 15.8 deg (ss_cold) and 13.3 deg (sf_cold) with the probe at FB; at ff_hot
       and fs_hot the clamp holds the output and the probe at FB reads 69.1 and 92.1 deg
   * - N4
     - A clamp input pair on FB would cost the locked phase margin.
     - serious
     - Cleared by the fix of N1: the clamp adds no gate to FB.
     - phase_margin row
     - as D3
   * - N3
     - A retention amplifier with only its tail cut is unstable or loses the trim: with no load at
       a cold corner the output pole is near 15 kHz, and sinks left at full current leave their
       mismatch against a tail of tens of nA.
     - serious
     - In retention the mode cell moves the amplifier's and clamp's lines to a 1/64 unit leg, so
       tail, sinks and load scale together, and divides the replica current by 16
       (doc/retention.rst).
     - ret_phase_margin_noload and ret_phase_margin rows; ret_accuracy row (30 samples)
     - margin with no load 59.4 deg or more (sf_cold), and 58.8 deg or more at 1 mA (ff_hot);
       ret_accuracy 1.0803 to 1.1317 V over 30 parts at each corner, after the retention booster
       and catch were added (``signoff run signoff/nelvo.toml`` in a clean clone at 8669a55)
   * - N5
     - Three statements of the plan were wrong: the retention switch's leakage, the clamp's part in
       the falling edge, and a CPU budget of 60 minutes.
     - minor
     - Statements corrected in the plan; the switch is 24 um at L = 0.5 um with its n-well on VIN;
       the settling row judges the falling edge with the clamp in; the budget is 90 CPU-minutes.
     - ret_accuracy at fs_hot; settling row; CI time of each clean-clone sign-off run
     - 102 CPU-minutes in the clean-clone sign-off run at commit fc448fa, over the budget; the
       retention readings of the trim bench were then cut to one supply
