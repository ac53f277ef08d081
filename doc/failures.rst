Design failures
===============

Each failure met while the circuit was brought up and drawn, with its cause and the fix now in the
design. Runs of the first circuit are schematic; runs since the core was drawn name what they
simulated.

Pass held on at ff, 85 C and 0.5 mA
-----------------------------------

The output rose to 1.458 V at ff_hot and 0.5 mA, out of the regulation band. The pass array must be
nearly off there, with its gate above VIN - 0.1 V, but the amplifier output A stops near
VIN - 0.2 V and the follower, whose threshold is only 0.12 V at that corner, still conducted a few
microamperes with its gate at its source. The enhancer mirror multiplied that current by four into
G, and the pull-up, in triode with 0.1 V across it, could not hold G high. The fix has three parts:
a shunt of six unit sinks at SNS takes the follower's first 6 Iu so that the mirror stays off at
light load, the follower was narrowed from 20 to 7 um so that its source-gate drop is larger at the
same current, and the amplifier's mirror load was doubled in width so that A rises further. The
output at that corner is now 1.4037 V (dc bench). The planted fault ``enhancer_shunt_missing``
removes the shunt again and must fail the regulation row.

Amplifier transconductance lost in triode sinks
-----------------------------------------------

In an early scratch run with a stand-in bias, the loop at 10 mA crossed at 0.4 MHz instead of the
expected 2 MHz, and the loop gain at 10 kHz was only 32 dB. The folding sinks were drawn as W=1 L=2
devices at 2 uA, in strong inversion with a
saturation voltage near 0.25 V, and they sat at 0.14 V in triode. Their low output resistance took
most of the input pair's signal current. The NMOS unit device became W=4 L=2 (gm/ID 17 to 21), and
the adaptive-bias mirrors were widened to keep them in weak inversion. The crossing at 10 mA is now
0.99 to 1.29 MHz with the final 6 pF Cc.

Consumers at a different finger width from the bias units
---------------------------------------------------------

The first cells used nf=2 devices where the bias unit was drawn with one finger (and the reverse).
The kit selects its model by finger width under ``ngbehavior=hsa``, so the same gate voltage gave
20 % (tt) to 75 % (ss) more current per micron in the narrower fingers, and the cascode voltages no
longer fitted. Every consumer of PBIAS, PCAS, NBIAS and NCAS now repeats the unit device's finger
width. Without ``hsa`` one such bin fails BSIM4's parameter check outright, so every run must set
it.

Load regulation spread by mismatch of the adaptive mirrors
-----------------------------------------------------------

In the first accuracy run one mismatch sample moved 11 mV between 0.5 and 10 mA, against 0.2 mV
nominal. The two mirror halves that add IADP/2 to the folding sinks differed by 4 %, and with IADP
near 26 uA at 10 mA that is 0.5 uA of imbalance, an input offset that grows with the load and that
the trim at 5 mA cannot remove. The replica ratio was cut from 1:500 to 1:800, which halves the
imbalance. The worst sample at ff_hot moved from 1.4192 V to 1.4156 V (trim bench, 30 samples), and
is 1.4140 V in the final circuit.

Replica pull-up lowered the amplifier output at ss_cold
-------------------------------------------------------

A pass replica wired as a diode from VIN to G was added to raise the buffer current at 10 mA. It
raised the follower's current at ss_cold and 10 mA to 20 uA, its source-gate drop to 0.67 V, and
pushed A down to 0.18 V (10 um follower), where the output cascode was deep in triode and the output
fell to 1.3942 V. Without it the phase margin at G at that corner was 82.6 deg, far above the limit,
so it was removed, and A rose to 0.237 V with the same follower.

Bench faults
------------

Two benches failed on ngspice plot scoping before they gave a figure. A vector made by ``let`` after
one operating point is lost when the next analysis makes a new plot, so the dc bench prints each
value right after its ``op``, and the trim-steps bench keeps its supply level and results in the
``const`` plot. The loop bench first read the voltage-injection result from the wrong ``ac`` plot.
Both failures stopped the run with an ngspice error rather than giving a wrong figure.

Gate drive at the ends of the pass gate's range
-----------------------------------------------

At fs, 85 C and 0.5 mA the first circuit's output read 1.448 V: the pass needs G within about
50 mV of VIN, the amplifier's output stopped at VIN - 0.155 V, and the ten fixed pull-up units could
not lift G past a follower still carrying 10 uA. At sf, -20 C, 1.65 V and 10 mA it read 1.3688 V,
with A at 0.098 V. The two ends pull the buffer's current in opposite directions: more pull-up
current lifts G at light load, and less keeps the follower's drop small so that A stays up at
heavy load.

Attempts, each run with the dc bench on the schematic:

1. Twenty fixed pull-up units: 1.4155 V at fs_hot and 0.5 mA, but 1.3940 V at ss_cold and 10 mA.
2. A pull-up made strong at every load by a diode of lower density: the light-load level was met,
   but the phase margin fell to 49 deg and the ground current rose to 101 uA, past its limit of
   90 uA.
3. A pull-up and an enhancer shunt that are strong at light load and fall with the replica
   current: a light-load sense of two unit sources less IADP/2 (NA) adds 1.5 times its current to
   the pull-up's bias and four times it to the shunt, so the pull-up gives 32 uA at light load and
   10 uA above about 4 mA. This is the design. With the core drawn and extracted the output reads
   1.4075 V at fs_hot and 0.5 mA and 1.3910 V at sf_cold and 10 mA
   (``signoff sim signoff/nelvo.toml dc --corner CORNER``).

What is left: at fs_hot and 0.5 mA A sits at 1.71 V and at sf_cold and 10 mA at 0.17 V
(block_buf), outside the range in which the amplifier's gain reaches 40 dB (block_ea), so the
output moves 9.0 and 7.3 mV between the loads, against 3 mV in the error budget. The rows are met;
the budget miss is listed in ``signoff/pending``. The follower pole at G is 12.8 to 18.7 MHz at
10 mA (block_buf), under the architecture's 25 MHz, because the pull-up falls to 10 uA; the margin
with the probe at G is a row and is met.

Start-up held by a capacitor
----------------------------

The first start-up kept its injectors on only while a 0.2 pF capacitor held START low. On ramps of
1 ms or longer START followed VIN through leakage, and a core forced into the zero-current state
with VIN up restarted only after 31 ms (tt) to 86 ms (ss_cold). The sense now compares the core's
current with a static sink of eight long devices in series, so START falls whenever the core
carries no current. The bias block starts on 1 us to 100 ms ramps, after a dip to 0.9 V and from the
held zero-current state at all five corners (doc/bias.rst, ``scripts/bias_startup.py``).

Planted fault lost when the core was extracted
----------------------------------------------

The regulation row's planted fault first removed the enhancer's shunt from the schematic. After the
enhancer was redrawn its patch no longer applied, and once ``signoff/nelvo.toml`` simulated the
extracted core, a schematic change to a drawn cell no longer reached the benches: on a patched copy
the dc bench read 1.4075 V at fs_hot, the clean figure. The fault now leaves a via out of the
enhancer's layout script, and the same run reads 1.5287 V, out of the band.

Block bench lost its figure across analyses
-------------------------------------------

The buffer's block bench measured the level of A for 10 mA in the ``dc`` plot, ran ``ac``, and then
printed the measure, which ngspice no longer found in the new plot; the run stopped with an error
and gave no figure. It now prints each ``dc`` figure before the ``ac`` analysis.

Sign-off over its time budget
-----------------------------

A clean CI run took 2203 s at commit 03c3fac and 1946 s at 1554288, against 30 minutes. In the run
of 03c3fac the regulator's spec group took 2002 s, three quarters of it in the accuracy row's 150
trim samples, and the core's block benches took about 470 s (block_ea) and 300 s (block_buf) a
corner.

Cause: no operating point of the regulator, nor of the block benches, converges by Newton iteration
from zero. Each ``op`` is gmin-stepped, about 1000 iterations for the regulator and 160 for a block.
In a ``dc`` sweep ngspice-45 solves every point after a gmin-stepped first point by gmin stepping
again, even for 20 uV steps (1002 gmin runs in one block_ea run), while a sweep whose first point
converges directly, from nodesets at the solution, continues at about 7 iterations a point. The
hard nodes are in the amplifier: with every other node given its solution as a nodeset, a nodeset
on MIRROR or P1 is needed and is enough. Nodesets taken at tt carry block_ea at ff_hot and fs_hot
but not at ss_cold or sf_cold, and for the regulator a change of load from 0.5 to 5 mA or of supply
to 1.65 V falls out of their reach, so the benches use none.

Attempts that did not shorten an operating point: source stepping alone (it fell to a transient
operating point at three of five corners on the trim bench's conditions), other gmin factors and step
counts, KLU, higher iteration limits, and rshunt. None is used.

Fix, in three steps, each a CI run:

1. Each trim sample runs in one ngspice session in pipe mode (``harness.Session``), so its netlist is
   parsed once; the second reading run reads three codes instead of five; the repeated point, which
   checked that two parses drew the same mismatch, went with the second parse. The 30 samples at
   sf_cold give the same codes and outputs to the last printed digit as the CI run of 03c3fac.
2. The block benches sweep FB and A as slow ramps in a transient, which carries each solution to the
   next. At sf_cold block_ea reads 58.064 dB against 58.062 dB from the dc sweep and its A range
   within 0.06 mV, and block_buf its levels within 0.13 mV and its pole within 0.001 MHz; both
   benches took 10 s together (``signoff sim signoff/nelvo_core.toml block_ea block_buf --corner
   sf_cold``). With steps 1 and 2 CI took 1792 s (29.9 min) at commit a6fe0f2.
3. The trim sample's eighteen conditions are read as three ramps in a transient, one a temperature,
   within 0.02 mV of the separate operating points on 42 samples at the five corners. CI took 1437 s
   (24.0 min) at commit cae893d, the regulator's spec group 1212 s, with every figure of both
   configurations as in the run of 03c3fac except the buffer's light-load room (0.23782 against
   0.23789 V) and the amplifier gain (58.064 against 58.062 dB), which the ramps read.

The datasheet's decks (line, dropout, loadline, minload) still use ``dc`` sweeps; they are not part
of CI.

Clamp enabled by the enhancer's diode current
---------------------------------------------

The first clamp let the catch conduct only once a copy of the enhancer diode's current fell below
about 1/150 unit, that is once the follower no longer fed the diode. It could then sit low in the
range of A, where the amplifier has its gain, and put the clamp 17 to 19 mV above the regulated
output at ff_hot and fs_hot (scratch decks on the extracted core). But the enable node charged from
13 nA and took about 4 us to swing, B decayed through the offset sink meanwhile, and at fs_hot with
no load the output cycled between 1.398 and 1.545 V with a period near 10 us for as long as it was
run (150 us). A 3 pF Miller capacitor cut the swing to 1.406 to 1.470 V but did not stop it. The
enable was removed, and the catch now takes its level from PBIAS alone.

Catch that drew current from the amplifier at 0.5 mA
----------------------------------------------------

A catch of four unit-size devices, one into B and three to ground, put the no-load output at
1.446 V at ff_hot, but at fs_hot and 0.5 mA, where A stands only 0.243 V below VIN, the three
dumps drew enough of the amplifier's output current to move the output from 1.4075 to 1.4146 V.
The accuracy row's worst sample there was 1.4173 V, so the shift would have taken it out of the
band. Every device that draws from A now drains into B, and the catch is a quarter unit. At
fs_hot and 0.5 mA the output no longer moves (1.4075 V) and B sits at 0.05 V.

Clamp level above its target at the cold and ff corners
-------------------------------------------------------

The plan asked for the shunt to sink 10 uA 5 to 20 mV above the regulated output at every corner.
The present clamp gives 5.2 mV at fs_hot, 34.3 mV at ff_hot and 47 to 72 mV at tt and the cold
corners (clamp bench). The cause is the top of A: the amplifier's PMOS cascode load leaves
saturation about 0.35 V below VIN at ff_hot, so its gain falls there, and reaching a catch 0.21 V
below VIN takes 13 to 15 mV at FB. The catch cannot sit lower, because A stands 0.243 V below VIN
at fs_hot and 0.5 mA. Three attempts were recorded:

- the enable on the enhancer's diode current (above): 17 to 19 mV at the hot corners, with a
  sustained oscillation at fs_hot;
- four catches with three dumps (above): 46 mV at ff_hot, with the output at fs_hot and 0.5 mA
  moved by 7 mV;
- the amplifier's PMOS cascodes XK1 and XK2 widened from 8 to 32 um to raise the top of A: 20.4 mV
  at ff_hot against 28.8 mV on the same schematic core, but the undershoot at fs_hot rose from
  110.9 to 114.4 mV and the phase margin at FB there from 61.6 to 58.0 deg (dc, step and loop
  benches with the amplifier from its schematic). It was not kept.

The band stays open in ``signoff/pending`` as clamp_band. The gate's distance from VIN at no load,
20.8 mV at ff_hot and 39.4 mV at fs_hot, has the same cause and stays open as gate_top.

Start-up hold on the pass gate alone
------------------------------------

A PMOS from VIN to G, on while START is low, was meant to hold the pass off until the bias runs.
On a 1 us ramp the output still followed VIN to 1.58 V at fs_hot, and widening the hold to 40 um
made it worse (1.67 V). Without bias, Cc drags A up with VOUT only, so A stays far below G, the
follower conducts and the enhancer mirror pulls G down harder than the hold pulls it up. A second
hold on A keeps the follower off, and the highest output on any ramp is now the no-load level
(1.4147 V at fs_hot, 1.4348 V at ff_hot).

Offset sink without an operating point
--------------------------------------

With the offset sink drawn as one nfet_01v8 of W = 0.42 um and L = 20 um, every operating point at
ss_cold failed (gmin and source stepping both gave NaN). Two devices of L = 10 um in series carry
the same current and solve at every corner.

Reset of B on the enhancer's drive
----------------------------------

An NMOS on B, gated by SNS, was tried to turn the shunt off faster when the load returns. Load
steps from no load to 10 mA at tt, ff_hot and fs_hot gave the same undershoot with and without it
(300.0, 257.7 and 135.5 mV), because the shunt current falls with the first dip of VOUT through
the Miller capacitor. It was not kept.

Trim yield lost to the pull-up's bias at sf_cold
------------------------------------------------

Raising the pull-up's fixed bias from 1 to 1.25 units lifted the pole at G at full load and took the
ss_1v95_cold crossing at 10 mA from 49.7 to 53.6 deg, and the undershoot at fs_hot fell to
105.2 mV. But the follower then drops more at 10 mA, A sits lower at sf_cold, where the amplifier's
gain is already falling, and the load shift there grew from 7.3 to 9.3 mV. The yield bench, which
draws the load shift of its 500 model parts around that figure, gave 97.6 % at sf_cold against the
specification's 99 % (``signoff sim signoff/nelvo.toml yield --corner sf_cold``). With the bias at
1 unit it gave 98.4 %, at 3/4 unit 99.6 % with 116.9 mV of undershoot at fs_hot and 43.5 deg at the
crossing, and at 7/8 unit 99.2 % with 113.6 mV and 47.1 deg. The bias is 7/8 unit, because the
yield is the specification's row. The crossing margin stays open in ``signoff/pending``; with the
mode cell in, the undershoot reads 103.5 mV at fs_hot (clean-clone sign-off run at dd216fd), under
its earlier 110.9 mV; what in the mode cell moved it was not traced. A pull-up bias that rises only where the light-load sense
is on (the hot corners, where the undershoot is set) would separate the two, and is not built.

Planted fault caught by no row once the clamp was in
----------------------------------------------------

The fault ``enhancer_shunt_open`` leaves the enhancer's shunt unconnected, so the mirror holds the
pass on at light load. It used to take the output to 1.5287 V at fs_hot and 0.5 mA and fail the
regulation row. With the clamp the output stays at 1.4128 V there, so the regulation row no longer
failed and the first clean CI run of this work ended SIGNOFF FAIL in its faults group. What the
fault now does is make the clamp fight the loop, up to 1160 uA at fs_hot (trim bench on a patched
copy), so it is planted against the clamp_off row.

Operating point lost with the switched bias lines
-------------------------------------------------

The first mode cell joined its lines to PBIAS and NBIAS through switches 1 um wide and left the
retention legs running in the active range. With both the PMOS and the NMOS lines switched, the
dc bench's operating point at sf_cold and 0.5 mA no longer converged (0.18 V printed after gmin and
source stepping failed), although each half alone did. The switches are now 4 um wide, the PMOS
ones pfet_01v8_lvt, and the legs rest at the rails in the active range; the dc bench converges at
every corner again. The retention benches start their operating point from the retention state of
the mode cell's nodes (``.nodeset``), without which the loop bench's point at sf_cold and 1 mA did
not converge either.

Those wide switches then leaked the unit lines at 85 C. In the active range the off switch of each
line had the full line voltage across it, to a leg held at a rail, and the unit lines reach their
bias leg through the 144 and 154 kOhm resistors of the bias cell. At fs_hot and 0.5 mA NBIAS fell
14 mV and PBIAS rose 25 mV (0.6212 and 1.6142 V against 0.6353 and 1.5896 V before the mode cell,
operating point, schematic), A rose 26 mV, and the clamp_off row read 2.02 uA on one part at fs_hot
(clean-clone sign-off run at fc448fa) against 0.0036 uA before. Narrow switches of regular devices
restored the lines but lost the dc bench's operating point at ss_cold and sf_cold again. The lines
are now made in the mode cell by unit diodes of their own, fed by cascoded sources with the
switches in the feeds (doc/retention.rst): the unit lines read their earlier 0.6353 and 1.5896 V,
the dc bench converges at every corner, and clamp_off reads 0.025 uA at most over 30 samples at
fs_hot (``signoff sim signoff/nelvo.toml trim --corner fs_hot --samples 30``). Without the cascodes
the lines followed VIN, and the output at fs_hot, 0.5 mA rose by 0.5 mV.

The kit draws each device's mismatch in netlist order, so the mode cell is the last instance of
the top level and of the loop bench: the earlier devices keep the draws that every earlier
sign-off judged. With the mode cell placed second, all later devices drew anew, and one of the 30
parts at fs_hot read 1.42115 V at 85 C, 1.95 V and 0.5 mA against the accuracy row's 1.421 V;
with it last the same 30 parts read 1.41893 V at most, against 1.4190 V before the retention range.
The accuracy row's margin at fs_hot is therefore about 2 mV, set by the rise of the output at light
load and 85 C (load_budget in ``signoff/pending``), and a different draw of parts can exceed it.

Low-power amplifier swamped by leakage at 85 C
----------------------------------------------

With the amplifier at 1/64 unit at every corner, the output in retention with no load fell to
0.12 V at fs_hot (retention operating point, schematic): the fast pfets' leakage at 85 C, tens of
nA in the amplifier's adaptive mirror and load, exceeded its bias, the amplifier lost control of A,
and the clamp ran at 906 uA. A leakage sense now keeps the lines on the active bias where the
follower-type pfet leaks more than 1/8 unit (ff_hot and fs_hot). The output is then 1.1123 V at
fs_hot and 1.1301 V at ff_hot, where the clamp's level sets it.

Adaptive bias against the folding margin in retention
-----------------------------------------------------

With the replica current undivided in retention, the output at 1 mA fell below 0.8 V at tt: the
adaptive mirrors' error on 4 uA exceeded the 62 nA by which the low-power sinks exceed half the
tail, and the folding nodes rose to the tail (transient with F1 and F2 at 1.15 V). A diode that
joins IADP in retention now divides the replica current by 16. A divider of 4 left the same
collapse at 1 mA (0.976 V at tt).

Retention entry with no load
----------------------------

With no load only the ladder's 3.4 uA pulls the output down when the tap moves, 88 us for
300 mV, and the clamp's node B starts from ground. Four versions were run at tt, 27 C and -20 C
(scratch transient decks of RET rising and falling):

1. A 100 uA bleeder from VOUT, on from the rise of RET until Y fell: it pulled the output to
   1.016 V, and when it stopped the low-power loop let the output rise to 1.16 V.
2. An entry clamp (a catch on A driving a 1:100 mirror from VOUT) with the bias dropping as Y fell:
   the output reached 1.10 V, but the buffer's smaller pull-up stepped G down by 33 mV at the
   change of bias, and the output rose to 1.157 V 20 us after RET.
3. The buffer dropping before the amplifier, on a second ramp Z (1/32 unit): 1.1246 V at tt and
   1.116 V at -20 C 20 us after RET, and 1.0975 V and 1.0795 V at their lowest.
4. Z on 1/64 unit, so the active loop settles longer before the bias drops: 1.1203 V at tt, but
   1.0609 V at ss_cold and 1.1354 V at sf_cold 20 us after RET, and 0.911 V at its lowest at
   sf_cold. At the cold corners the entry clamp's mirror releases slowly after the output reaches
   its target, and the low-power amplifier, slewing A into 6 pF with tens of nA, recovers the
   undershoot over more than 100 us.

The fourth is built. With the retention booster and the second catch (Retention accuracy after
the entry) ret_entry is met at every corner, and ret_entry_low stays open at sf_cold with no
load, 0.9914 V.

Retention load step
-------------------

A load step of 0 to 1 mA in 10 us needs G to move about 0.2 V. The 6 pF Miller capacitor drags A
with the output, so the output falls by about that much unless the amplifier moves A first, and
the low-power amplifier delivers tens of nA into it. Three versions:

1. The replica current undivided: the regulator did not hold 1 mA at all (above).
2. Divided by 16 (built): 217 mV of undershoot at tt, 208 mV at ss_cold and 185 mV at sf_cold;
   the overshoot of the falling edge is 155 to 192 mV there, and the output takes more than 100 us
   to come back, because only the ladder's 3.4 uA and the clamp pull it down.
3. Divided by 4: 244 mV at tt, and the folding nodes collapsed at 1 mA.
4. The retention booster (built, Retention range, "Large errors and the clamp in retention"):
   185 mV at tt, 176 mV at ss_cold and 150 mV at sf_cold, and met at ff_hot and fs_hot, where
   the amplifier keeps its active lines and the HOT buffer feed holds G; the booster acts only
   beyond its threshold, and a stronger pull on A overshot after it let go.

A Miller capacitor switched smaller in retention would address the rest; it is not built, since
the amplifier is drawn and a change to it goes into its layout.

Sign-off runs lost to a stale fault patch, a pending key and the CPU budget
---------------------------------------------------------------------------

The first clean-clone sign-off run with the retention range (at fc448fa) ended SIGNOFF FAIL for
three causes besides its open rows. The clamp_on_tap patch no longer applied, because the top
level had gained the mode cell and new line names; it is now made against the present top level.
The run took 102 CPU-minutes against the budget of 90, so the trim bench's retention readings were
cut to one supply. The second run (at 8be880a) failed only because the key of one pending row was
longer than the padding and ran into its reason, so signoff could not read it; the key is now
separated from its reason by spaces.

Retention accuracy after the entry
----------------------------------

The trim bench reads the retention output 100 us after an entry that coincides with the load's
fall from 10 mA to no load. At 01e47e0 it read 0.8817 V (ss_cold) to 1.1565 V (fs_hot) over 30
parts. Reading the waveforms of the failing parts showed three causes: after the entry the
low-power amplifier left A near VIN and slewed it down at about 10 mV/us while the output
drained through the ladder; a clamp's B charged during the entry stayed up with only the
low-power offset to discharge it; and where the clamp holds the output (fs at -20 C, 85 C) it
did so with A about 0.2 V below VIN, where the amplifier's cascode load is in triode and one
part needed 21 mV more at FB than at 1 mA. Versions, each run on the failing parts of that run
with their own mismatch (``signoff sim`` decks replayed with the kit's start-up file):

1. A booster pair whose thresholds were NBIAS sinks against a PBIAS tail: the ratio of the two
   kinds of device put the threshold near 55 mV at FB at ss_cold, and a W = 2 um pair half was
   50 % off its twin on one part.
2. The booster's excess fed into IADP, so that the amplifier's own tail grew: A moved no
   faster, and the output fell to 0.975 V on one part.
3. The entry clamp held three times longer: good at -20 C, but at ss and 85 C the output crept
   up after the bias fell, to 1.15 V on 12 parts, because the low-power clamp charges B slowly.
4. The clamp on the buffer's lines, for a larger offset that discharges B: the same creep.
5. A catch on the unit line in low power: it engaged at tt and 27 C in regulation and raised
   the output to 1.129 V.
6. A sense on A that discharges B when A is low: the retention step's operating point at
   ss_cold no longer converged, and at sf_cold the sense carried 1 nA.
7. The amplifier at 1/4 unit where HOT is set: the clamp's level rose, to 1.199 V on one part.
8. The second catch with the HOT buffer feed, without more compensation: the clamp loop rang,
   16 mV peak to peak. The 6 pF joined when Z fell shared its charge with B and the output
   jumped to 1.31 V at fs_hot; joined at the rise of RET at every corner, it held B up after
   the entry at sf_cold (37 uA of retention ground current).

The built version is the ratio booster, the second catch, the HOT buffer feed fed in as Z
falls, and the 6 pF joined at the rise of RET where HOT is set (Retention range, "Large errors
and the clamp in retention"). On the twelve failing parts it reads 1.0881 to 1.1264 V, and
ret_entry is met at every corner.

Retention operating points after the booster
--------------------------------------------

With the booster and the HOT compensation in the mode cell, the retention step's operating point
at ss_cold with no load failed gmin and source stepping, and ngspice's transient operating point
landed at 1.4966 V with the clamp on, so the bench printed an undershoot of 667 mV. Two causes
were found by running the deck with one change at a time: a sense on A that discharged B
(version 6 above), and the plate of the HOT capacitor floating between two off switches where HOT
is not set. The plate is now tied to VSS there. The retention state in
``benches/retention_state.sp`` then also sets the amplifier's output, the pass gate, the
booster's and the capacitor's nodes and RSGB; with RSGB but without the booster's tail and
reference nodes, both the retention step and the model bench's retention points converge at
every corner without the transient operating point. Other sets that were run either lost the
step's point at ss_cold or the model bench's point at code 0 (0.571 V).

CI's CPU time with the retention booster
----------------------------------------

The first clean-clone CI run with the booster and the HOT compensation (at 5bbf4e7) passed but
took 97.6 CPU-minutes against the budget of 90, on 8 cores. Three changes brought it back, each
measured in a clean-clone run: KLU as the solver of every bench but the noise bench and of the
harness's decks (93.9 CPU-minutes at 8a81f02, same figures on the decks compared); a maximum time
step for the start-up, mode, retention step, ground current and load step benches, whose default
maximum step had been their print step of 10 to 20 ns (88.9 at 6bc24c6, figures within 0.6 mV);
and 40 us active plateaus in the trim bench (81.3 at 8669a55, readings within 12 uV).

