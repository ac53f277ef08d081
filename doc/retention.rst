Retention range
===============

RET high moves the output from 1.400 V to 1.100 V for a tile whose clocks have stopped, with one
trim code for both ranges, and cuts the regulator's own current to about 14 uA at tt with no load.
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

From ``signoff run signoff/nelvo.toml`` in a clean clone at commit dd216fd (nominal part at each
corner unless a row has samples; amplifier, buffer and enhancer extracted, the rest schematic):

======================================== =============== ================================
Row                                      Limit           Worst, where
======================================== =============== ================================
ret_regulation, no load and 1 mA         1.067-1.133 V   1.1019 to 1.1288 V (ff_hot)
ret_accuracy, 30 parts at each corner    1.067-1.133 V   0.8817 (ss_cold) to 1.1565 V, missed
ret_ground_current, no load              20 uA           14.33 uA (sf_cold), 10.82 uA least
ret_phase_margin, 1 mA                   45 deg          62.2 deg (ff_hot)
ret_phase_margin_noload                  45 deg          59.6 deg (sf_cold)
ret_undershoot, 0 to 1 mA in 10 us       100 mV          215.9 mV (tt), missed
ret_overshoot, 1 mA to 0 in 10 us        100 mV          275.2 mV (ff_hot), missed
ret_settling, 20 us after each edge      5 mV            162.1 mV (tt), missed
ret_entry_low                            1.00 V          0.921 V (sf_cold, no load), missed
ret_entry, 20 us after RET rises         1.067-1.133 V   1.0642 V (ss_cold), 1.149 V (sf_cold)
ret_exit_high                            1.45 V          1.4335 V (sf_cold, no load)
ret_exit, 10 us after RET falls          1.379-1.45 V    1.3987 to 1.424 V
======================================== =============== ================================

At ff_hot and fs_hot the retention ground current is that of the pass's leakage returned by the
clamp, 296 uA and 684 uA with no load (``signoff sim signoff/nelvo.toml iq --samples 0`` at 01e47e0, the
same circuit). What is
missed stands in ``signoff/pending`` with its figure, and its attempts are in doc/failures.rst.

=========== =============================================================================
Port        Use
=========== =============================================================================
RET         retention select, 0 or VIN, gate load only
VOUT        entry clamp's mirror
A           amplifier output, source of the entry clamp's catch
IADP        replica current, divided by 16 in retention
PBIAS/NBIAS unit lines in, and the source of every line's current
PCAS/NCAS   cascode lines in, for the feeds
RSG         retention switch gate, to the ladder
PEA/NEA     amplifier and clamp lines out
PBU/NBU     buffer and enhancer lines out
=========== =============================================================================
