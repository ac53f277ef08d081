.subckt nelvo_sre VSS G SNS NBIAS

* diode, gm/id 23 to 26 keeps sns at 0.46 to 0.52 V
XD SNS SNS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* x = 4 copies sinking from the pass gate
XM1 G SNS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XM2 G SNS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XM3 G SNS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XM4 G SNS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* shunt of six units ahead of the diode
* the follower conducts 10 to 17 uA with A near its top at ff and 85 C, and the mirror
* would multiply that into the pass gate and hold the pass on at 0.5 mA
XS1 SNS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 SNS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 SNS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4 SNS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5 SNS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6 SNS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
CWS SNS VSS 5f
.ends
