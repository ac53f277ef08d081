Retention range
===============

RET high moves the output from 1.400 V to 1.100 V for a tile whose clocks have stopped, with one
trim code for both ranges, and cuts the regulator's own current to about 15 uA at tt with no load.
The range is set in the ladder, the low-power legs and the edge timing in the mode cell
``nelvo_mode`` (cells/nelvo_mode.spice).

One trim for both ranges
------------------------

A pfet_01v8_lvt switch, W = 24 um and L = 0.5 um, shorts the top 118 of the ladder's 553 units
(scripts/gen_ladder.py writes it with the rest of the ladder). The trim section lies below the
switch, so every tap's divider ratio rises by 553/435 at every code, and the output in retention is
435/553 of the active output whatever code the trim procedure chose: 1.1013 V at 1.400 V, with
4.7 mV steps. The switch's n-well is on VIN. Its gate RSG is at VIN in the active range, where the
switch's source-gate voltage is reverse by 0.25 to 0.55 V, and at VSS in retention.

The speed-up capacitors across the ladder keep their active ratio. In retention the tap therefore
has a pole-zero pair at the time constant of the tap node, about 0.15 us, far above the retention
loop's crossover (5.2 kHz to 0.65 MHz), and its tail is gone within a microsecond.

Low-power legs
--------------

The mode cell makes four bias lines of its own: PEA and NEA for the amplifier and the clamp, PBU
and NBU for the buffer and the enhancer. Each is a unit diode fed by cascoded sources from the unit
lines: for PEA and NEA a unit, cut in retention, and 1/64 unit always; for PBU and NBU 3/4 unit, cut
in retention, and 1/4 unit always. The switches stand in the feeds, not in the lines, so that an
off switch cannot leak a unit line at 85 C, and the cascodes keep the lines as independent of VIN
as the unit lines are. The amplifier is scaled as a whole, tail, folding sinks and load together,
because every device of it that the lines bias is a unit device: the mismatch of the sinks stays
the same fraction of the tail. The clamp's catch and offset sink follow the amplifier's lines, so
the clamp's offset scales with the amplifier's output current.

The replica current of the adaptive bias (IADP) is divided by 16 in retention: a diode 15 times the
amplifier's own joins the IADP node. Undivided, the mirror error of the adaptive bias at 1 mA,
a few per cent of 4 uA, exceeded the folding sinks' 62 nA margin and the folding nodes rose to the
tail; the output fell to 0.976 V at tt with the divider at 1/4.

With no load at a cold corner the pass carries the ladder's 3.4 uA, and the output pole lies near
15 kHz. The amplifier's 1/64 unit tail puts the crossover at 5.2 to 10.3 kHz there, with 59.6 to 70.8 deg
of margin (design review N3).

At 85 C the fast pfets leak more than the low-power amplifier carries. An off pfet_01v8_lvt like the
follower's, 96 um at L = 0.35 um, against a sink of 1/8 unit, raises HOT where that happens (ff_hot
and fs_hot), and there the lines stay on PBIAS and NBIAS in retention: the amplifier keeps its
active bias while the clamp returns the pass's leakage, which is far larger.

Large errors and the clamp in retention
---------------------------------------

The low-power amplifier moves A at about 10 mV/us, so a large error after the entry or a load
step is corrected slowly, while the output drains through the ladder at 3.4 mV/us with the pass
off. A booster in the mode cell steps in only for large errors. It is a pfet pair of its own on
FB and VREF with a tail of 1/4 unit, on only while the amplifier runs on its low-power lines.
Each side is split into two halves, and one half's current is compared with twice the other
side's half, so that current flows onto A only once FB stands more than nVt ln 2 (about 20 mV
at -20 C) from VREF. The threshold is a ratio of like devices, and inside it the low-power loop
keeps its own gain and its phase margin. Below the band the excess pulls A down one for one,
and above it twice the excess pushes A up, where the clamp's catch passes it to the shunt. A
stronger pull-down overshot after it let go, because the low-power amplifier then returns A
only slowly.

In retention the clamp must hold the output inside its window where the pass leaks more than
the ladder draws (85 C at tt and the fast corners, near it at ss, and -20 C at fs). The clamp's own catch engages with A
about 0.2 V below VIN, where the amplifier's cascode load is in triode and the error that puts A
there depends on the part. A second catch on A, 32 times the clamp's width over length, joins
the clamp's B from the rise of RET and makes the clamp take over with A some 0.1 V lower.

Where HOT is set, two more parts act in retention. Seven more units flow into the NBU line,
fed in as Z falls so that G does not step, and the stronger pull-up holds G nearer VIN although
the clamp holds A lower, which limits the pass's leakage into the clamp (Figures). With the
stronger catch and pull-up the clamp loop rang at about 20 us at fs and -20 C (16 mV peak to
peak), so 6 pF more are joined from B to VOUT from the rise of RET. Where HOT is not set, the
plate of that capacitor is tied to VSS, so that it neither floats in an operating point nor
holds B up after the entry at the cold corners, where a charged B left the shunt drawing 20 uA.

Edges
-----

RET is slowed where it acts:

* the switch gate RSG is driven by a current-starved inverter of 1/8 unit each way into 1.5 pF,
  0.17 V/us at tt. On entry a fast path takes RSG down to the threshold of a strongly skewed
  inverter, above the switch's own, so that the ramp starts where the tap begins to move.
* an entry clamp holds the output to the moving target while the bias is still active: from the
  rise of RET until the node Y has fallen, a catch on A like the clamp's, with no Miller
  capacitor, drives a 1:100 mirror from VOUT to VSS. With no load only this returns the output
  to 1.1 V within the 20 us of the entry row.
* the bias changes last: Z falls on 1/64 unit into 0.5 pF after the entry clamp has ended, so the
  active loop settles first. The buffer and enhancer drop at a high threshold of Z and the
  amplifier at a low one, so the active amplifier takes up the step of G that the buffer's
  smaller pull-up makes before it drops too.
* on exit RET resets Y and Z at once: the bias is active again before the tap moves back.

Figures
-------

From ``signoff run signoff/nelvo.toml`` in a clean clone at commit 8669a55 (nominal part at each
corner unless a row has samples; amplifier, buffer and enhancer extracted, the rest schematic):

======================================== =============== ================================
Row                                      Limit           Worst, where
======================================== =============== ================================
ret_regulation, no load and 1 mA         1.067-1.133 V   1.1002 to 1.107 V (tt)
ret_accuracy, 30 parts at each corner    1.067-1.133 V   1.0803 to 1.1317 V (ff_hot)
ret_ground_current, no load              20 uA           16.29 uA (sf_cold), 11.33 uA least
ret_phase_margin, 1 mA                   45 deg          58.8 deg (ff_hot)
ret_phase_margin_noload                  45 deg          59.4 deg (sf_cold)
ret_undershoot, 0 to 1 mA in 10 us       100 mV          185.1 mV (tt), missed
ret_overshoot, 1 mA to 0 in 10 us        100 mV          236.1 mV (ss_cold), missed
ret_settling, 20 us after each edge      5 mV            184.6 mV (ss_cold), missed
ret_entry_low                            1.00 V          0.9909 V (sf_cold, no load), missed
ret_entry, 20 us after RET rises         1.067-1.133 V   1.0811 to 1.1227 V
ret_exit_high                            1.45 V          1.433 V (ff_hot, no load)
ret_exit, 10 us after RET falls          1.379-1.45 V    1.3986 to 1.4307 V
model_retention, model against circuit   3 mV            0.88 mV (sf_cold)
======================================== =============== ================================

At ff_hot and fs_hot the retention ground current is that of the pass's leakage returned by the
clamp, 457 uA and 871 uA with no load (``signoff sim signoff/nelvo.toml iq --samples 0`` at
f7d23d5), 1.5 and 1.3 times their figures before the second catch and the HOT buffer feed
(296 uA and 684 uA at 01e47e0), because the catch holds A lower and the feed does not lift G all
the way back. What is missed stands in ``signoff/pending`` with its figure, and its attempts are
in doc/failures.rst.

=========== =============================================================================
Port        Use
=========== =============================================================================
RET         retention select, 0 or VIN, gate load only
VOUT        entry clamp's mirror, plate of the HOT compensation
A           amplifier output, source of the entry clamp's and the retention catch, booster output
FB/VREF     booster inputs, gate load only
CLB         the clamp's B, joined to the retention catch and, at HOT, to 6 pF more
IADP        replica current, divided by 16 in retention
PBIAS/NBIAS unit lines in, and the source of every line's current
PCAS/NCAS   cascode lines in, for the feeds
RSG         retention switch gate, to the ladder
PEA/NEA     amplifier and clamp lines out
PBU/NBU     buffer and enhancer lines out
=========== =============================================================================
