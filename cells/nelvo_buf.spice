.subckt nelvo_buf VIN A G SNS PBIAS

* follower in its own well tied to G, so no body effect
* 11 to 17 uA at gm/id 9 to 12; narrow, so that its drop lets G reach VIN - 0.1 V with
* A at VIN - 0.31 V (ff, 85 C, 0.5 mA) and still holds A at 0.2 V (ss, -20 C, 10 mA)
XF SNS A G G sky130_fd_pr__pfet_01v8_lvt W=7 L=0.35 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6

* pull-up, ten unit sources
XU1 G PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XU2 G PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XU3 G PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XU4 G PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XU5 G PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XU6 G PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XU7 G PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XU8 G PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XU9 G PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XU10 G PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
.ends
