.subckt nelvo_buf VIN VSS A G SNS NA IADP PBIAS NBIAS

* follower in its own well tied to G, so no body effect
* narrow, so that its drop lets G reach VIN - 0.05 V with A at VIN - 0.16 V (fs, 85 C, 0.5 mA)
* and still holds A above 0.15 V (sf, -20 C, 10 mA)
XF SNS A G G sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* light-load sense: two unit sources less half the replica current, switched in by EN
* NA carries 4 uA at no load and falls to zero near 4 mA, where IADP/2 reaches two units
XNS1 NSD PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XNS2 NSD PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XSW NSD EN NA VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense damping
* 0.7 pF from A to the sense source at the hot corners
* with EN low NSD sits at VIN and the channel cannot form, and only 0.13 pF loads A
* it slows NA where the sense nears zero current and the loop through the replica has most
* gain, while a fall of A in a load step still pulls NA down at once
XCA NSD A NSD VSS sky130_fd_pr__nfet_01v8 W=14 L=7 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* sense enable
* the sense closes a positive loop around G through the replica, so it is enabled only where
* the follower leaks enough to need it (fast pfets at 85 C)
* off follower-type device against one unit sink: several units at ff and fs, 85 C, and under
* a tenth of a unit at ss, 85 C and at 27 C or colder
XL EN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt W=96 L=0.35 nf=16 ad=13.9 as=14.8 pd=100.8 ps=106.8
XLR EN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* half of the amplifier's replica diode, so it sinks IADP/2
XAK NA IADP VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* diode of the light-load current, unit sink size
XND NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-up bias: a fixed 7/8 unit plus 1.5 times the light-load current
* 7/8 of a unit, so A stays up at sf, -20 C and 10 mA, where the load shift sets the trim yield
XB0 PU NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2 nf=2 ad=0.51 as=1.02 pd=4.08 ps=8.16
XBA PU NA VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
* quarter-density diode, so the pull-ups run at five times its current
XPD PU PU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
* 1 pF holds PU to VIN while G slews
XCP PU VIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* pull-up, ten copies at the diode's finger width
* 32 uA at light load with the sense on pulls G to VIN - 0.05 V, 8.75 uA otherwise leaves A its range
XU1 G PU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XU2 G PU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XU3 G PU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XU4 G PU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XU5 G PU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XU6 G PU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XU7 G PU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XU8 G PU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XU9 G PU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XU10 G PU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
.ends
