.subckt nelvo_buf VIN A G SNS PBIAS

* follower in its own well tied to G, so no body effect
* 11 to 17 uA at gm/id 10 to 13; half the width of a weak-inversion choice raises its
* source-gate drop, so that at ff and 85 C the pass gate reaches VIN - 0.1 V with A in range
XF SNS A G G sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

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
