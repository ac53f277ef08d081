.subckt nelvo_buf VIN VSS A G SNS NA IADP PBIAS NBIAS

* follower in its own well tied to G, so no body effect
* narrow, so that its drop lets G reach VIN - 0.05 V with A at VIN - 0.16 V (fs, 85 C, 0.5 mA)
* and still holds A above 0.15 V (sf, -20 C, 10 mA)
XF SNS A G G sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* light-load sense: two unit sources less half the replica current
* NA carries 4 uA at no load and falls to zero near 4 mA, where IADP/2 reaches two units
XNS1 NA PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XNS2 NA PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* half of the amplifier's replica diode, so it sinks IADP/2
XAK NA IADP VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* diode of the light-load current, unit sink size
XND NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-up bias: one fixed unit plus 1.5 times the light-load current
XB0 PU NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBA PU NA VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
* quarter-density diode, so the pull-ups run at five times its current
XPD PU PU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
* 1 pF holds PU to VIN while G slews
XCP PU VIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* pull-up, ten copies at the diode's finger width
* 32 uA at light load pulls G to VIN - 0.05 V, 10 uA at full load leaves A its range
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
