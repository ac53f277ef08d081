Drawn core
==========

The amplifier ``nelvo_ea``, the buffer ``nelvo_buf`` and the enhancer ``nelvo_sre`` are drawn, one
Magic script a cell in ``layout/``. Each script places the kit's device generators
(``magic::gencell``), paints its own wires, labels every port on metal in the top cell and writes
``build/gds/CELL.gds``. ``make layout`` runs the three; ``make layout-png`` draws the pictures
below with ``scripts/layout_png.py`` (KLayout, the kit's layer colours). The bias, pass array and
ladder are not drawn; the benches simulate their schematics.

.. list-table:: Cells, from ``signoff run signoff/nelvo_core.toml``
   :header-rows: 1

   * - Cell
     - Area
     - Devices in LVS
     - Picture
   * - nelvo_ea
     - 5371.7 um²
     - 28, 11 ports
     - doc/img/nelvo_ea.png
   * - nelvo_buf
     - 1186.4 um²
     - 19, 9 ports
     - doc/img/nelvo_buf.png
   * - nelvo_sre
     - 122.4 um²
     - 7, 5 ports
     - doc/img/nelvo_sre.png

All three have no error in the kit's KLayout deck and in Magic's full rules, and match their
schematics in netgen (``signoff run signoff/nelvo_core.toml``, groups drc and lvs). Antenna and
density rules were not run.

Error amplifier
---------------

Five rows of devices sit left of the Miller capacitor, with a trunk channel on each side:

- row a: the PMOS mirror load and its cascodes, the load interdigitated as P1 P1 P2 P2 P2 P2 P1 P1
  with the cascodes beside it;
- row b: the tail source, the adaptive tail and its diode;
- row c: the input pair in its own n-well, tied to the tail by a vertical tap strip. Each side is
  two halves, placed dummy, FB FB, VREF VREF, VREF VREF, FB FB, dummy, so that both sides share one
  centroid; the dummies' gates go to their tail stripes;
- row d: the folding sinks F1 F2 F2 F1 and their cascodes, whose facing gate rows form one NCAS
  plate;
- row e: the adaptive sinks F1 F2 F2 F1 and their mirror.

The capacitor is four cap_mim_m3_1 units of the schematic's size in two by two, bottom plates on
VOUT with their contacts towards the middle, top plates joined on metal4 and taken to A.

The layout splits some devices into other fingers than the schematic: the mirror load is four 8 um
fingers a side where the schematic has eight of 4 um (the same 32 um), the tail two fingers of 8 um
where the schematic has fingers of 4 um, and each folding sink two fingers of 6 um against three of
4 um. The total width and the length are the same, netgen matches them after parallel devices are
merged, and the benches simulate the drawn fingers with their own junction areas.

Buffer
------

The pull-up array is four rows of twelve 4 um fingers in one VIN n-well. Drain 5 of each row belongs
to the diode XPD and the others to G, so the diode is spread through the array it biases. The
light-load sense, its sinks and the pull-up bias form a column beside it; rings of different
devices are kept 0.4 um apart on their centre lines and the gap is filled with plain tap. The
follower sits in its own n-well ring, whose tap joins its source and is taken to G by one via from
the G bar. The 1 pF capacitor that holds PU lies over both device columns. Above the pull-up array
sit the sense enable (the 96 um off follower-type device, whose gate bar joins its VIN ring and
whose well joins the pull-up well, with its unit sink), the sense switch and, to its right, the
NMOS capacitor from A onto the sense source; A reaches it in metal1 under the G bar. This row took
the cell from 684.7 to 1186.4 um².

Enhancer
--------

The mirror row is M M D M M between two dummies: the diode XD is the middle device of its four
copies, so a gradient along the row moves the copies' sum as it moves the diode. The generated
devices overlap by one contact column, which makes the row one continuous diffusion at one poly
pitch; the dummies' gates go to the VSS strap. The shunt sinks (one fixed unit and the four-unit
light-load copy) form a second row under a substrate tap strap that carries VSS.

Planted layout fault
--------------------

``tests/faults/follower_ring_open.patch`` leaves out the via from the G bar to the follower's ring.
``signoff run signoff/nelvo_core.toml`` builds the patched copy with ``make layout`` and its LVS
must fail (group faults). ``tests/faults/enhancer_shunt_open.patch`` leaves out the via at the top of
the shunt drains' riser in the enhancer; in ``signoff/nelvo.toml``, which simulates the extracted
core, it must fail the clamp_off row. Before the clamp it failed the regulation row (1.5287 V at
fs_hot and 0.5 mA); the clamp now holds the output at 1.4128 V there, and instead sinks up to
1160 uA while the loop regulates (trim bench at fs_hot on a patched copy).
