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

================================ ======= ======= ======= ======= =======
Quantity (scripts/oppoint.py)    tt      ss_cold ff_hot  sf_cold fs_hot
================================ ======= ======= ======= ======= =======
A at 0.5 mA (V)                  0.977   0.450   1.530   0.319   1.692
A at 10 mA (V)                   0.818   0.278   1.363   0.172   1.473
G at 0.5 mA (V)                  1.479   1.119   1.855   1.071   1.905
G at 10 mA (V)                   1.178   0.845   1.516   0.807   1.554
input pair half at 0.5 mA (uA)   1.66    1.32    2.17    1.62    1.77
input pair half at 10 mA (uA)    6.08    5.56    6.87    5.90    6.38
folding nodes at 10 mA (V)       0.25    0.18    0.33    0.14    0.33
================================ ======= ======= ======= ======= =======

These are schematic operating points at code 16 with the nominal reference. The output A must
reach 0.17 V at sf_cold and 10 mA and 1.69 V, VIN - 0.26 V, at fs_hot and 0.5 mA. Both ends lie
outside the range in which the amplifier's gain from FB to A reaches 40 dB (0.28 to 1.37 V at
sf_cold and 10 mA, up to 1.56 V at fs_hot and 0.5 mA, from the block_ea bench), because there the
output NMOS cascode and the PMOS cascodes run into triode. The loop gain falls at those two
points, and the output moves 7.3 mV (sf_cold) and 9.0 mV (fs_hot) between 0.5 and 10 mA on the
extracted core (dc bench), against 0.2 to 0.6 mV at the other corners. The folding cascodes are
four units wide at two units of current, which lowers the folding nodes, and the mirror load is
twice the unit width, which raises the top of A.

Buffer and slew-rate enhancer
-----------------------------

The follower (pfet_01v8_lvt, 5 um by 0.35 um) sits in its own n-well tied to G. The follower's
drain current flows into SNS, where the enhancer's diode (nfet_01v8_lvt) and four equal copies
sink from G. The small-signal current of the follower is therefore multiplied by five at G, which
sets the pole at G, and a fast fall of A pulls G down with five times the follower's current.

The pass needs opposite things from the buffer at the two ends of its range. At fs, 85 C and
0.5 mA it must be nearly off, with G within about 50 mV of VIN, while A stops a few hundred
millivolts below VIN; at sf, -20 C and 10 mA it needs G low while A must stay above about 0.15 V.
A strong pull-up serves the first and a weak one the second, so at the hot corners the pull-up
follows the load:

- a light-load sense NA, two unit sources less IADP/2, carries 4 uA at no load and none above
  about 4 mA;
- the pull-up's bias is 7/8 of a unit sink plus 1.5 times the NA current, into a quarter-density
  PMOS diode, and ten copies of that diode's fingers pull G up with five times its current: 32 uA
  at light load with the sense on, 8.75 uA otherwise. The fixed part keeps A high enough at
  sf_cold and 10 mA that the load shift there leaves the trim yield above 99 % (doc/failures.rst). A 1 pF capacitor holds the diode's gate to
  VIN while G slews;
- the shunt at SNS is one unit sink plus four times the NA current. It takes the follower's
  current at light load, so the enhancer's mirror stays off there and does not hold the pass on,
  and it is down to one unit at heavy load, where the follower's whole current beyond it reaches
  the mirror.

The sense closes a loop of its own around G. A fall of G raises the replica's current IADP, which
lowers NA and with it both the shunt (four times, through the mirror) and the pull-up's bias (five
times), so G falls further. That loop keeps the step from light load small, but against the
follower's transconductance it pulled the pole at G down wherever the sense runs near zero
current: the probe at G read 33.7 deg on one mismatch sample at ss_cold and 0.5 mA, and 17 deg
(gain margin 4.9 dB) at ff_hot and 5 mA, where a 0.5 mA load step rang at 4 MHz for five cycles.
Two changes tame it:

- the sense is switched in only where the follower leaks enough to need it. An off follower-type
  device of 96 um (gate, source and well on VIN) pulls the node EN up against one unit sink; its
  leakage is several units at ff and fs at 85 C and under a tenth of a unit at ss at 85 C and at
  27 C or colder, so at tt and the cold corners the follower's and the diode's light-load currents
  come from fixed units alone;
- where it is on, an NMOS capacitor (W = 14 um, L = 7 um, 0.7 pF at the hot corners) from A onto
  the sense's source slows NA where the sense nears zero current, while a fall of A in a load step
  still pulls NA down at once. With the sense off its channel cannot form, and it loads A with
  0.13 pF.

Cutting the path through IADP at AC alone (ff_hot, 5 mA) took the probe at G from 17 to 73 deg, but
every change that made the sense static or slow raised the undershoot at fs_hot from 104 to 132 to
155 mV (schematic runs of the alternatives), past the row's limit of the earlier worst. The
capacitor was the one change that kept both.

The shunt is a current source, so the small-signal gain of the mirror is unchanged. The pole at G
at 10 mA is given by the block_buf bench (on the extracted buffer with its enhancer and the pass
gate as load) in the README's table; it lies under the 25 MHz of the first plan, and the loop's
phase margin with the probe at G is a row and holds at every corner and load.

The planted fault ``enhancer_shunt_open`` leaves the via at the top of the shunt's riser out of
the enhancer's layout; the extracted regulator then holds the pass on at light load, and at
fs_hot the clamp sinks up to 1160 uA while the loop regulates (clamp_off row).

Enhancer comparison
~~~~~~~~~~~~~~~~~~~

On the first circuit (ten fixed pull-up units, a fixed shunt, schematic, three corners), the step
bench was run once on the design and once on a copy with ``doc/experiments/no_enhancer.patch``
applied, which removes the four mirror copies, with
``signoff sim signoff/nelvo.toml step --corner CORNER`` in each tree. The comparison was not rerun
on the present gate drive or the drawn core; the patch changes the schematic, which the benches
no longer simulate for the enhancer.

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
all, bulk at VIN. At ss_cold, 1.65 V and 10 mA it runs with 0.247 V across it and its gate at
0.845 V, at the edge of triode (margin 6 mV; 29 mV at sf_cold). A replica of 2 um, 1:800 of the
array by width, shares gate and source and delivers IADP: 1.8 to 2.1 uA at 0.5 mA and 17.7 to
20.9 uA at 10 mA. At 0.5 mA the pass runs at gm/ID 13.2 to 16.8, and at 10 mA at 5.2 to 6.7
(schematic, ``scripts/oppoint.py``, five corners).

The adaptive tail makes the unity-gain frequency follow the output pole. At 0.5 mA the loop crosses
at 0.20 to 0.49 MHz, below the output pole gm(pass)/1 nF, and at 10 mA at 0.90 to 1.23 MHz, which
holds the supply rejection at 10 kHz at 43.5 dB or more (loop and psr benches, extracted core, five
corners; the lowest figures at fs_hot).

Wire loads
----------

The drawn cells carry the capacitance that Magic extracts from their layout. The bias, the pass
array and the ladder are not drawn and keep estimated wire capacitances as plain capacitors on
their long nets.

Kit behaviour
-------------

The kit bins its MOS models by finger width only when ngspice runs with ``ngbehavior=hsa``, and
without it a device such as nfet_01v8 W=4 L=1 nf=4 falls into a bin whose parameters fail BSIM4's
checks. The sign-off runs set the mode, and ``scripts/oppoint.py`` writes it into its own
``.spiceinit``. Every consumer of a bias output uses the unit device's finger width, because the
same gate voltage gives a different current per micron in another bin.
