Bias generator
==============

``nelvo_bias`` is a beta-multiplier current reference that sets the unit current Iu of the
regulator, about 2 uA at typical. It draws three times Iu from VIN and delivers four gate voltages.
A consumer makes k times Iu by repeating a unit device k times, so that every consumer runs at the
unit current density.

Schematic
---------

The core has two branches, each a cascoded unit source on top of an NMOS. On the diode side the
source feeds XN1, which is diode-connected. On the resistor side four copies of XN1 (k = 4) share
the degeneration resistor XRD, and the branch is closed through the unit source XPR and its cascode
XPRC, whose drain is PBIAS. XN1 runs near weak inversion (gm/ID 17.5 at typical), so the 55 mV
across XRD is close to n·kT/q·ln 4 and Iu rises with temperature.

The cascode gates are set by resistors of the same res_high_po as XRD. XRC sits between PBIAS and
PCAS and drops Iu·RC, which is a fixed multiple of the core's gate-source difference. Every unit
source therefore keeps 0.20 to 0.32 V across it, and this headroom grows with temperature as the
saturation voltage does. The third branch, a cascoded unit source, feeds XRN into a unit sink whose
cascode XNBC and gate XNB form NBIAS. NCAS lies Iu·RN above NBIAS, which leaves 0.15 to 0.26 V
across every unit sink. The k = 4 side has a cascode of its own (XNC, gated by NCAS), so the core
current moves by only 1.4 to 2.1 %/V with VIN.

PBIAS and PCAS are decoupled to VIN and NBIAS and NCAS to VSS, each by a 1 pF MIM capacitor. The
capacitors limit the kick from the consumers' drains, and they make the PMOS gates follow VIN at
high frequency.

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

The four outputs are gate nodes only and must carry no DC load. A consumer must use exactly these
instance forms, repeated, or with nf and W both scaled by k. The kit bins its models by finger
width, and with ``ngbehavior=hsa`` a device of W=8 nf=2 behaves as two fingers of 4 um, which carry
20 % (tt) to 75 % (ss) more current than one finger of 8 um at the same gate voltage. Without
``hsa`` the same instance bins as one 8 um finger. The bias and its consumers use the same forms, so
they track in either mode, but the sign-off runs must set the mode once for all blocks.

Unit widths were chosen from the gm/ID tables (``scripts/gmid.py``). The PMOS source runs at gm/ID
of 8 to 13 and the NMOS sink at 14 to 21 over the three corners. Units of W=1 L=2 would sit at gm/ID
of 5 (PMOS) and 11 (NMOS) at 2 uA, and they would need about 0.35 V and 0.21 to 0.25 V to come
within 3 % of their saturated current.

Operating point
---------------

All figures below come from plain ngspice runs of the schematic (transistors), with
``set ngbehavior=hsa``, outside CI. The bench loads each output with 0.5 pF (PBIAS and PCAS to VIN, NBIAS
and NCAS to VSS) and measures Iu in one cascoded unit source into VIN/2 and one cascoded unit sink
from VIN. The corners are tt (1.80 V, 27 C, typical passives), ss_cold (ss, 1.65 V, -20 C, resistors
and capacitors high) and ff_hot (ff, 1.95 V, 85 C, low). These tables were taken on the first
start-up circuit, at three corners; the present start-up adds its sink current, 0.39 to 0.55 uA over
the five corners (see Start-up), to the block's supply current, and the tables were not rerun with
it.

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
   * - Start-up devices of the first circuit, static current (nA)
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

XPRC is the only device out of saturation. Its source-drain voltage is the source-gate voltage of
XPR less the voltage across XPR, 0.16 V at ff_hot, where the low threshold of pfet_01v8_lvt leaves
it at the edge of triode. The cost is 28 mV less across XPR than across a consumer's unit source,
which makes the consumers' current 1.3 % higher than that of XPR. The start-up devices are off by
design (XSS has 0 V across it).

The bare unit devices were swept with their drains over the stated ranges (``dc``). The unit source
gives 2.04 to 2.29 uA at tt, 1.57 to 1.78 uA at ss_cold and 2.79 to 3.13 uA at ff_hot as its drain
moves from VIN - 0.3 V to 0 V. The unit sink gives 2.01 to 2.33, 1.53 to 1.80 and 2.77 to 3.19 uA as
its drain moves from 0.2 V to VIN. The rise is the output conductance of an uncascoded L = 2 um
device.

Temperature and supply
----------------------

.. list-table:: Iu from the unit sink, -20 to 85 C, each process at its own supply and passives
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

Iu therefore spans 1.51 to 2.82 uA over process and temperature. At the skewed corners it is 2.12 uA
(sf_cold) and 2.06 uA (fs_hot), from the start-up runs below. A ``dc`` sweep of VIN from 1.65 to
1.95 V moves it by 1.6 %/V at tt, 2.1 %/V at ss_cold and 1.4 %/V at ff_hot. At the crossings outside
the three corners the operating point gives Iu of 1.99 uA (ss, 85 C), 2.11 uA (ff, -20 C), 2.80 uA
(ff, 85 C, 1.65 V), 2.14 uA (ss, -20 C, passives low) and 1.99 uA (ff, 85 C, passives high), and
every device except XPRC keeps at least 71 mV of saturation margin there.

An AC run from VIN to the unit currents gives 1.4 %/V (source) and 1.6 %/V (sink) at 10 kHz at tt,
2.1 and 2.4 %/V at ss_cold, and 1.0 and 1.2 %/V at ff_hot. If the 0.5 pF on PBIAS and PCAS is
returned to VSS instead, the gate must be charged through the diode as VIN moves, and the figure
rises to 5.2 to 9.6 %/V at 10 kHz.

Start-up
--------

The core also rests with no current at all, because its gates can settle at VIN and VSS. Two long
PMOS injectors, XSG into NGATE and XSC into NCAS, lift both gates of the k = 4 side while the node
START is low. START is a current comparison: the sense pair XSS1 and XSS2, two unit sources on
PBIAS, pull it towards VIN, and the sink XSK1 to XSK8, eight long NMOS devices in series with their
gates on VIN, pull it towards VSS with 0.39 to 0.55 uA. With no current in the core the sense pair
is off, the sink wins, START falls and the injectors conduct, whatever the supply did before; once
the core runs, the sense pair carries two units, about four times the sink, START rises to within
12 mV of VIN and the injectors turn off. The 0.2 pF capacitor XCS only holds START low while a
ramp faster than the sink can follow. The start-up thus senses the zero-current state itself, on
any ramp and after a brown-out.

Once biased, the sink carries 0.39 to 0.55 uA from VIN for good, which is counted in the ground
current, and the injectors leak at most 1.6 nA (fs_hot) into the core.

The table comes from ``scripts/bias_startup.py`` (the bias block alone, schematic, 0.5 pF on each
output, ``tran`` with every node at 0 V and VIN ramped from 0 V to the corner's supply, or held at
its value with the core's gates forced to the zero-current state, or dipped to 0.9 V for 20 us from
10 us). It gives the time after which the unit current Iu stays within 2 % of its final value.

.. list-table:: Start-up of the bias block, ``scripts/bias_startup.py``
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - ramp of 1 us
     - 4.2 us
     - 5.6 us
     - 3.7 us
     - 4.7 us
     - 4.7 us
   * - ramp of 10 us
     - 11.0 us
     - 12.8 us
     - 9.6 us
     - 11.8 us
     - 11.7 us
   * - ramp of 1 ms
     - 0.63 ms
     - 0.71 ms
     - 0.60 ms
     - 0.76 ms
     - 0.59 ms
   * - ramp of 100 ms
     - 63 ms
     - 71 ms
     - 60 ms
     - 76 ms
     - 59 ms
   * - dip to 0.9 V for 20 us, ending at 32 us
     - 32.1 us
     - 33.5 us
     - 31.8 us
     - 33.2 us
     - 31.7 us
   * - held in the zero-current state, VIN at its value
     - 4.0 us
     - 6.1 us
     - 3.1 us
     - 4.8 us
     - 3.5 us
   * - Iu at the end of every case
     - 2.004 uA
     - 1.509 uA
     - 2.814 uA
     - 2.123 uA
     - 2.057 uA
   * - sink current at the end
     - 0.48 uA
     - 0.39 uA
     - 0.55 uA
     - 0.49 uA
     - 0.45 uA

On the slow ramps Iu reaches half its final value with VIN at 0.76 to 0.95 V and then follows VIN,
so the settling time is set by the ramp, not by the start-up. In the dip Iu stays above half its
value at every corner but sf_cold, where it falls below half and is back 1.2 us after the supply.
The whole regulator's start-up from a 10 us ramp is a row (startup bench), and its peak output
during that ramp is printed as ``peak_light_v`` and ``peak_heavy_v``. The startup bench has no
slow-ramp case. A 1 ms ramp of the whole regulator at the step bench's time resolution would take
far longer than the rest of the bench, at every corner and in every fault, so the slow ramps are
run on the bias block alone, outside CI.

Limitations
-----------

Across the unit source the bias leaves 0.32 V at ff_hot, and across the unit sink 0.26 V, because
the offsets follow the PTAT gate-source difference of the core. Without ``ngbehavior=hsa`` the
source gets 0.26 V at tt and 0.32 V at ff_hot and Iu moves by less than 1 %. Mismatch has not been
simulated, and the block has no layout. Its wire loads are estimates (20 fF on each output).
