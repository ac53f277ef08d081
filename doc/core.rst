Regulator core and pass device
==============================

The core (``nelvo_core``) holds the error amplifier ``nelvo_ea``, the source-follower buffer
``nelvo_buf`` and the slew-rate enhancer ``nelvo_sre``. It drives the gate G of the pass array
``nelvo_pass``, whose replica returns a load-dependent current IADP to the amplifier. The bias
``nelvo_bias`` and the ladder ``nelvo_ladder`` are described in their own notes.

VREF drives the input device on the output side of the folded cascode and FB the one on the mirror
side. A fall of VOUT pulls the amplifier output A down, the follower pulls G down one source-gate
drop above A, and the pass current rises. The Miller capacitor Cc (6 pF) connects VOUT to A.

Every size and the reason for it is written beside the device in ``cells/``. The operating points
quoted below come from ``scripts/oppoint.py CORNER LOAD`` (an ngspice operating point of the whole
regulator at code 16, schematic), which also lists the saturation margin of every device.

Error amplifier
---------------

The input pair is pfet_01v8_lvt, 20 um by 1 um a side, in its own n-well tied to the tail, drawn as
two halves a side for a common-centroid layout. Two unit sources (PBIAS) give a fixed tail of
2 Iu. The replica current IADP enters an NMOS diode, is mirrored into a PMOS diode, and is added to
the tail. Half of IADP is also added to each folding sink, so the folded branches keep two units of
current at every load while the pair's transconductance follows the load current.

========================= ============= ============= =============
Quantity (scripts/oppoint) tt            ss_cold       ff_hot
========================= ============= ============= =============
A at 0.5 mA               1.054 V       0.502 V       1.640 V
A at 10 mA                0.729 V       0.203 V       1.259 V
input pair, each half,    1.66 uA, 14.5 1.32 uA, 16.8 2.13 uA, 12.4
0.5 mA (current, gm/ID)
input pair, each half,    6.08 uA, 10.6 5.56 uA, 12.6 6.87 uA, 9.0
10 mA (current, gm/ID)
folding nodes at 10 mA    0.25 V        0.16 V        0.33 V
========================= ============= ============= =============

The output A must reach 0.20 V at ss_cold and 10 mA, and 1.64 V (VIN - 0.31 V) at ff_hot and
0.5 mA. Both ends are at the edge of the stage. At ss_cold and 10 mA the output NMOS cascode runs
56 mV into triode, and at ff_hot both PMOS cascodes do. The loop gain falls there, and the output
sits 3.2 mV low and 4.2 mV high of its typical value at those two points (dc bench). The folding
cascodes are four units wide at two units of current, which lowers the folding nodes, and the
mirror load is twice the unit width, which raises the top of A. The follower's width sets where the
two ends fall: at 10 um the ff_hot point was 7.8 mV high and the ss_cold point 1.6 mV low, at 5 um
the ff_hot point was 1.1 mV high and the ss_cold point 5.2 mV low, with the phase margin at ff_hot
and 0.5 mA down to 52 deg (both with Cc at 5 pF). The 7 um follower with 6 pF balances the two.

Buffer and slew-rate enhancer
-----------------------------

The follower (pfet_01v8_lvt, 7 um by 0.35 um) sits in its own n-well tied to G. Ten unit sources
pull G up. The follower's drain current flows into SNS, where the enhancer's diode (nfet_01v8_lvt)
and four equal copies sink from G. The small-signal current of the follower is therefore
multiplied by five at G, which sets the pole at G, and a fast fall of A pulls G down with five
times the follower's current.

Six unit sinks (NBIAS) take the first 6 Iu of the follower's current before the diode sees any.
At ff, 85 C and 0.5 mA the pass must be almost off, with G above VIN - 0.1 V, while A can rise only
to about VIN - 0.3 V. The follower then still conducts 17 uA, and without the shunt the mirror would sink
four times that from G and hold the pass on (the output rose to 1.464 V on a copy without the
shunt, which is now the planted fault ``enhancer_shunt_missing``). With the shunt the diode carries only what the follower conducts beyond 6 Iu. The shunt is
a current source, so the small-signal gain of the mirror is unchanged, and in normal operation the
diode carries 1.1 to 1.9 uA (0.09 uA at ff_hot and 0.5 mA, where it is meant to be off).

The pole at SNS lies lower than the plan's 75 MHz because the diode carries little current. Its
effect is measured directly by the loop bench with the probe at G (phase margin in the results
table of the README).

Enhancer comparison
~~~~~~~~~~~~~~~~~~~

The step bench was run once on the design and once on a copy with
``doc/experiments/no_enhancer.patch`` applied, which removes the four mirror copies, with
``signoff sim signoff/nelvo.toml step --corner CORNER`` in each tree (schematic).

======== ===================== ======================== =====================
Corner   undershoot, enhancer  undershoot, no enhancer  settling, both edges
======== ===================== ======================== =====================
tt       94.1 mV               99.1 mV                  0.05 and 0.18 mV
ss_cold  85.6 mV               89.0 mV                  0.14 and 0.59 mV
ff_hot   115.2 mV              152.2 mV                 0.01 and 1.37 mV
======== ===================== ======================== =====================

The settling figures are those of the design. The enhancer matters most at ff_hot, where the step
starts from the light-load state with G near VIN and the follower must pull the gate down by
0.34 V; there the copy without it misses the 150 mV limit.

Pass device and adaptive bias
-----------------------------

The pass array is twenty pfet_01v8_lvt devices of 80 um by 0.35 um (16 fingers each), 1600 um in
all, bulk at VIN. At ss_cold, 1.65 V and 10 mA it runs with 0.248 V across it and its gate at
0.845 V, at the edge of triode (margin 8 mV). A replica of 2 um, 1:800 of the array, shares gate and
source and delivers IADP: 1.8 to 2.1 uA at 0.5 mA and 18 to 20 uA at 10 mA. At 0.5 mA the pass
runs at gm/ID 13.5 to 16.6, and at 10 mA at 5.5 to 6.4.

The adaptive tail makes the unity-gain frequency follow the output pole. At 0.5 mA the loop crosses
at 0.38 to 0.46 MHz, below the output pole gm(pass)/1 nF, and at 10 mA at 0.99 to 1.29 MHz, which
holds the supply rejection at 10 kHz at 47.5 dB or more (loop and psr benches).

Wire loads
----------

Until the core is drawn, estimated wire capacitances are placed as plain capacitors on the long nets:
20 fF on A, 10 fF on the tail, 5 fF on SNS, 60 fF on G and 150 fF on VOUT.

Kit behaviour
-------------

The kit bins its MOS models by finger width only when ngspice runs with ``ngbehavior=hsa``, and
without it a device such as nfet_01v8 W=4 L=1 nf=4 falls into a bin whose parameters fail BSIM4's
checks. The sign-off runs set the mode, and ``scripts/oppoint.py`` writes it into its own
``.spiceinit``. Every consumer of a bias output uses the unit device's finger width, because the
same gate voltage gives a different current per micron in another bin.
