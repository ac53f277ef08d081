.subckt nelvo_sre VSS G SNS NBIAS NA

* diode, gm/id 23 to 26 keeps sns at 0.46 to 0.52 V
XD SNS SNS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* x = 4 copies sinking from the pass gate
XM1 G SNS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XM2 G SNS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XM3 G SNS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XM4 G SNS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* shunts ahead of the diode
* the follower conducts 10 to 17 uA with A near its top at light load, and the mirror
* would multiply that into the pass gate and hold the pass on at 0.5 mA
* one fixed unit
XS0 SNS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four times the light-load current, 16 uA at no load and none above 4 mA,
* so the full follower current reaches the mirror at heavy load
XSA SNS NA VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
.ends
