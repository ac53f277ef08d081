Bias generator
==============

``nelvo_bias`` is a beta-multiplier current reference that sets the unit current Iu of the regulator, about 2 uA at typical. It draws three times Iu from VIN and delivers four gate voltages. A consumer makes k times Iu by repeating a unit device k times, so that every consumer runs at the unit current density.

Schematic
---------

The core has two branches, each a cascoded unit source on top of an NMOS. On the diode side the source feeds XN1, which is diode-connected. On the resistor side four copies of XN1 (k = 4) share the degeneration resistor XRD, and the branch is closed through the unit source XPR and its cascode XPRC, whose drain is PBIAS. XN1 runs near weak inversion (gm/ID 17.5 at typical), so the 55 mV across XRD is close to n·kT/q·ln 4 and Iu rises with temperature.

The cascode gates are set by resistors of the same res_high_po as XRD. XRC sits between PBIAS and PCAS and drops Iu·RC, which is a fixed multiple of the core's gate-source difference. Every unit source therefore keeps 0.20 to 0.32 V across it, and this headroom grows with temperature as the saturation voltage does. The third branch, a cascoded unit source, feeds XRN into a unit sink whose cascode XNBC and gate XNB form NBIAS. NCAS lies Iu·RN above NBIAS, which leaves 0.15 to 0.26 V across every unit sink. The k = 4 side has a cascode of its own (XNC, gated by NCAS), so the core current moves by only 1.4 to 2.1 %/V with VIN.

PBIAS and PCAS are decoupled to VIN and NBIAS and NCAS to VSS, each by a 1 pF MIM capacitor. The capacitors limit the kick from the consumers' drains, and they make the PMOS gates follow VIN at high frequency.

Ports and unit devices
----------------------

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Port
     - Unit device it drives
     - Condition
   * - PBIAS
     - sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2, source and bulk at VIN
     - Sources Iu with its drain from 0 V to VIN - 0.3 V
   * - PCAS
     - sky130_fd_pr__pfet_01v8_lvt W=4 L=1, bulk at VIN, stacked under the unit source
     - Leaves 0.20 to 0.32 V across the unit source
   * - NBIAS
     - sky130_fd_pr__nfet_01v8 W=4 L=2, source and bulk at VSS
     - Sinks Iu with its drain above 0.2 V
   * - NCAS
     - sky130_fd_pr__nfet_01v8 W=1 L=1, bulk at VSS, stacked on the unit sink
     - Leaves 0.15 to 0.26 V across the unit sink
   * - VIN, VSS
     - supply and ground
     - 1.65 to 1.95 V

The four outputs are gate nodes only and must carry no DC load. A consumer must use exactly these instance forms, repeated, or with nf and W both scaled by k. The kit bins its models by finger width, and with ``ngbehavior=hsa`` a device of W=8 nf=2 behaves as two fingers of 4 um, which carry 20 % (tt) to 75 % (ss) more current than one finger of 8 um at the same gate voltage. Without ``hsa`` the same instance bins as one 8 um finger. The bias and its consumers use the same forms, so they track in either mode, but the sign-off runs must set the mode once for all blocks.

Unit widths were chosen from the gm/ID tables (``scripts/gmid.py``). The PMOS source runs at gm/ID of 8 to 13 and the NMOS sink at 14 to 21 over the three corners. Units of W=1 L=2 would sit at gm/ID of 5 (PMOS) and 11 (NMOS) at 2 uA, and they would need about 0.35 V and 0.21 to 0.25 V to come within 3 % of their saturated current.

Operating point
---------------

All figures below come from plain ngspice runs of the schematic (transistors), with ``set ngbehavior=hsa``, outside CI. The bench loads each output with 0.5 pF (PBIAS and PCAS to VIN, NBIAS and NCAS to VSS) and measures Iu in one cascoded unit source into VIN/2 and one cascoded unit sink from VIN. The corners are tt (1.80 V, 27 C, typical passives), ss_cold (ss, 1.65 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.95 V, 85 C, low).

.. list-table:: Operating point (``op``) at each corner
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - Iu, unit source / unit sink (uA)
     - 2.001 / 2.005
     - 1.507 / 1.510
     - 2.809 / 2.815
   * - Supply current of the block (uA)
     - 6.00
     - 4.52
     - 8.40
   * - PBIAS (V)
     - 1.215
     - 0.930
     - 1.500
   * - PCAS (V)
     - 0.928
     - 0.692
     - 1.143
   * - NBIAS (V)
     - 0.639
     - 0.671
     - 0.611
   * - NCAS (V)
     - 0.947
     - 0.925
     - 0.998
   * - Voltage across the unit source (V)
     - 0.249
     - 0.200
     - 0.317
   * - Voltage across the unit sink (V)
     - 0.199
     - 0.153
     - 0.262
   * - Start-up devices, static current (nA)
     - 0.003
     - 0.002
     - 0.44

The same run gives the saturation margin, |VDS| less the model's VDSAT, of every device.

.. list-table:: Saturation margin in V from the same ``op`` runs
   :header-rows: 1

   * - Devices
     - tt
     - ss_cold
     - ff_hot
   * - XPL, XPB (unit sources)
     - 0.102
     - 0.089
     - 0.117
   * - XPR (unit source, resistor side)
     - 0.097
     - 0.088
     - 0.090
   * - XPLC, XPBC (cascodes)
     - 0.470
     - 0.425
     - 0.451
   * - XPRC (cascode, resistor side)
     - 0.203
     - 0.421
     - -0.048
   * - XN1 (diode)
     - 0.542
     - 0.594
     - 0.484
   * - XN2A to XN2D (k = 4 side)
     - 0.155
     - 0.129
     - 0.194
   * - XNC (its cascode)
     - 0.582
     - 0.409
     - 0.705
   * - XNB (unit sink)
     - 0.095
     - 0.073
     - 0.126
   * - XNBC (its cascode)
     - 0.314
     - 0.416
     - 0.186

XPRC is the only device out of saturation. Its source-drain voltage is the source-gate voltage of XPR less the voltage across XPR, 0.16 V at ff_hot, where the low threshold of pfet_01v8_lvt leaves it at the edge of triode. The cost is 28 mV less across XPR than across a consumer's unit source, which makes the consumers' current 1.3 % higher than that of XPR. The start-up devices are off by design (XSS has 0 V across it).

The bare unit devices were swept with their drains over the stated ranges (``dc``). The unit source gives 2.04 to 2.29 uA at tt, 1.57 to 1.78 uA at ss_cold and 2.79 to 3.13 uA at ff_hot as its drain moves from VIN - 0.3 V to 0 V. The unit sink gives 2.01 to 2.33, 1.53 to 1.80 and 2.77 to 3.19 uA as its drain moves from 0.2 V to VIN. The rise is the output conductance of an uncascoded L = 2 um device.

Temperature and supply
----------------------

.. list-table:: Iu from the unit sink, ``dc temp`` sweep from -20 to 85 C, each process at its own supply and passives
   :header-rows: 1

   * - Process
     - -20 C
     - 25 C
     - 85 C
   * - tt, 1.80 V
     - 1.752
     - 1.994
     - 2.311
   * - ss, 1.65 V, passives high
     - 1.510
     - 1.720
     - 1.990
   * - ff, 1.95 V, passives low
     - 2.113
     - 2.406
     - 2.815

Iu therefore spans 1.51 to 2.82 uA over process and temperature. A ``dc`` sweep of VIN from 1.65 to 1.95 V moves it by 1.6 %/V at tt, 2.1 %/V at ss_cold and 1.4 %/V at ff_hot. At the crossings outside the three corners the operating point gives Iu of 1.99 uA (ss, 85 C), 2.11 uA (ff, -20 C), 2.80 uA (ff, 85 C, 1.65 V), 2.14 uA (ss, -20 C, passives low) and 1.99 uA (ff, 85 C, passives high), and every device except XPRC keeps at least 71 mV of saturation margin there.

An AC run from VIN to the unit currents gives 1.4 %/V (source) and 1.6 %/V (sink) at 10 kHz at tt, 2.1 and 2.4 %/V at ss_cold, and 1.0 and 1.2 %/V at ff_hot. If the 0.5 pF on PBIAS and PCAS is returned to VSS instead, the gate must be charged through the diode as VIN moves, and the figure rises to 5.2 to 9.6 %/V at 10 kHz.

Start-up
--------

The core also rests with no current at all, because its gates can settle at VIN and VSS. Two long PMOS injectors, XSG into NGATE and XSC into NCAS, lift both gates of the k = 4 side while the node START is low. START is held low by the 0.2 pF capacitor XCS while VIN ramps and by the leakage of the keeper XSK, whose gate is at VSS. Once current flows, the sense device XSS, a quarter-size copy of the unit source, pulls START to VIN and the injectors turn off. XSS then has no voltage across it and carries only the keeper's leakage. No start-up device carries current once the block is biased, except the off-state leakage of the injectors, 0.44 nA at ff_hot, which flows into the core.

In the transient runs every node starts at 0 V (``uic``) and VIN ramps from 0 V to its corner value. Iu is read in the third branch, and the table gives the time after which it stays within 2 % of its final value.

.. list-table:: Start-up, ``tran`` with VIN ramped from 0 V, 0.5 pF on each output
   :header-rows: 1

   * - Ramp and load
     - tt
     - ss_cold
     - ff_hot
   * - 10 us, loads to the rails
     - 9.8 us
     - 10.2 us
     - 8.7 us
   * - 10 us, all loads to VSS
     - 11.3 us
     - 11.2 us
     - 12.8 us
   * - 1 us, loads to the rails
     - 3.3 us
     - 3.5 us
     - 2.4 us
   * - 1 us, all loads to VSS
     - 4.5 us
     - 2.5 us
     - 4.8 us
   * - 100 us, loads to the rails
     - 71 us
     - 74 us
     - 72 us
   * - 100 us, all loads to VSS
     - 68 us
     - 100 us
     - 70 us
   * - Injector peak, 10 us and 1 us ramps
     - 3.5 and 9.7 uA
     - 4.6 and 6.1 uA
     - 2.3 and 13.3 uA

Every run ends at the operating-point current and stays there until the end of the run, 50 us after the ramp. In the 100 us ramps Iu follows VIN and settles as the ramp ends. Iu overshoots by at most 15 % (10 us ramp, loads to VSS, tt). With VIN stepped in 10 ns the block settles within 2.7 us. With the two injectors removed, the 10 us ramp leaves Iu at 0.000 uA (tt, ss_cold) and 0.003 uA (ff_hot), which shows that the zero-current state exists and that the start-up circuit is what leaves it.

Limitations
-----------

Across the unit source the bias leaves 0.32 V at ff_hot, and across the unit sink 0.26 V, because the offsets follow the PTAT gate-source difference of the core. Without ``ngbehavior=hsa`` the source gets 0.26 V at tt and 0.32 V at ff_hot and Iu moves by less than 1 %. Mismatch has not been simulated, and the block has no layout. Its wire loads are estimates (20 fF on each output).
