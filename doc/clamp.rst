Output clamp
============

The pass array leaks with its gate at VIN: 1600 um of pfet_01v8_lvt at L = 0.35 um passes about
120 uA at ff, 85 C and 1.95 V and 270 uA at fs, 85 C and 1.95 V. When the load draws less than
that, the regulator alone cannot hold its output, which rose to 1.94 V at ff_hot and 1.95 V at
fs_hot with no load. The clamp ``nelvo_clamp`` returns the excess to ground through an NMOS shunt
from VOUT to VSS. It acts only once the error amplifier has turned the pass off as far as it can.

Operation
---------

The clamp takes its signal from the amplifier output A, not from FB. A PMOS catch with its source on
A and its gate on PBIAS carries a unit/4 with A at VIN and falls e-fold for every 40 to 60 mV below
it. In regulation A stays below the catch on a nominal part, and the catch draws nothing that
matters. When the load falls below the pass's leakage, the loop drives A up to the catch, and from
there the amplifier's output current (the difference of the input pair's currents, which the loop
holds at zero while it regulates) flows through the catch into node B. A sink of about 1/100 unit
pulls B down. B rises once the caught current exceeds that offset, and drives the gate of the shunt.

The catch sits about 0.21 V below VIN, above A at 0.5 mA at every corner on a nominal part. A comes
closest at fs_hot and 0.5 mA, about 0.25 V below VIN (``scripts/oppoint.py fs_hot 0.0005``,
schematic), where the catch carries part of the offset current. On some mismatch samples at fs_hot
and 0.5 mA, A reaches the catch, and the shunt conducts in steady state once B has charged, which
takes longer than the trim bench's 40 us plateaus. The output settles where the amplifier, with A
at the catch, delivers the offset current, so the clamp's level above the regulated output is set
by the amplifier's gain near the top of A and by the offset current, and its spread by the
mismatch of the offset sink and the catch. The amplifier's standing currents never reach B, so
their mismatch does not move the clamp against the trimmed output.

The clamp loop closes through the 1 nF: the amplifier, the catch and B form its first stage and
the shunt its second. A 1.5 pF capacitor from VOUT to B compensates it in the Miller manner and
also lifts B at once when VOUT jumps.

=========== =============================================================================
Port        Use
=========== =============================================================================
VOUT        shunt drain and Miller capacitor
A           amplifier output, source of the catch and of the start-up hold
G           pass gate, held at VIN during start-up
PBIAS       gate of the catch
NBIAS       gate of the offset sink
START       low while the bias is not running (nelvo_bias)
B           shunt gate, brought out for the retention catch and compensation of the mode cell
=========== =============================================================================

Start-up
--------

On a fast supply ramp the bias is not yet running, and the Miller capacitor Cc drags A up with
VOUT. The follower then sees G well above A, conducts, and through the enhancer mirror pulls G
down, so the pass turns on and VOUT follows VIN. Two PMOS devices hold A and G at VIN while START
is low, so the output waits at zero until the bias runs and then rises under the loop. Holding G
alone did not work, because the follower and the enhancer overrode it.

Results
-------

Figures from ``signoff sim signoff/nelvo.toml BENCH --corner CORNER --samples 0`` at the five
corners, the runs of ``make datasheet`` at commit 439bd44, on the extracted core with the clamp,
pass array, ladder and bias from their schematics (estimated wire loads). The dc bench gives the output and the pass gate at no load, the startup
bench the highest output on 1 us and 10 us supply ramps, and the clamp bench the rest.

================================================================ ======= ======= ======= ======= =======
Quantity                                                         tt      ss_cold ff_hot  sf_cold fs_hot
================================================================ ======= ======= ======= ======= =======
output at no load (V)                                            1.4026  1.3996  1.4345  1.3994  1.4148
VIN less G at no load (mV)                                       69.7    294.1   20.8    354.4   39.4
clamp level, shunt at 10 uA (mV above 0.5 mA)                    47.2    53.5    34.3    71.5    5.2
output with 1.2 mA driven in, clamp fully on                     0.982   0.988   0.968   1.006   0.948
highest output on any supply ramp (V)                            1.4081  1.4054  1.4348  1.4089  1.4147
highest output, 0.5 mA to no load in four steps 40 us apart (V)  1.4333  1.4351  1.5485  1.4274  1.6390
================================================================ ======= ======= ======= ======= =======

At tt and the cold corners the pass regulates down to no load by itself and the clamp stays off.
There the level is the one at which the clamp would catch an overshoot or a current driven into the
output. With no load at the hot corners the shunt returns the leakage, about 160 uA at ff_hot and
450 uA at fs_hot (operating points of scratch decks on the extracted core).

The clamp is slow to turn on from rest. A load that falls from 0.5 mA to no load in four steps
40 us apart lifts the output by up to 0.23 V (fs_hot) for a few microseconds, while B charges
through the catch, whose current is limited to a fraction of a unit so that it stays out of the
way at 0.5 mA. A single fall from 0.5 mA to no load lifts the output further, because the clamp
starts from rest. A step from no load to 10 mA in 1 us undershoots by 137 mV at fs_hot, 265 mV at ff_hot and
340 mV at tt (a scratch deck on the extracted core), because with no load the loop crosses near
50 to 100 kHz. The dynamic rows are specified
from 0.5 mA, and a tile that idles should use the retention range.

What the clamp does not reach
-----------------------------

The plan asked for 10 uA of shunt current at 5 to 20 mV above the regulated output at every corner
and mismatch sample, and for the pass gate within a few millivolts of VIN at light load. Only
fs_hot meets the first (5.2 mV), and the gate stays 20.8 mV (ff_hot) and 39.4 mV (fs_hot) below
VIN.
Both follow from the top of A. The amplifier's PMOS cascode load leaves saturation some 0.35 V
below VIN at ff_hot, so that moving A from there to the catch takes 13 to 15 mV at FB, and A cannot
rise far enough to turn the follower fully off. The attempts are in the design failures note.
