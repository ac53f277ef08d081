.subckt nelvo_pass VIN VSS G VOUT IADP

* pass array, 20 x 80 um at L 0.35
* 6.3 uA/um at vsd 0.25 with the gate at 0.85 V (ss, -20 C, 1.65 V), at the edge of triode
XP1 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP2 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP3 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP4 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP5 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP6 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP7 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP8 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP9 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP10 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP11 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP12 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP13 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP14 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP15 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP16 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP17 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP18 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP19 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XP20 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2

* replica, 1:800 of the array by width, into the amplifier tail: 1.8 to 2.1 uA at 0.5 mA and
* 18 to 21 uA at 10 mA (five corners, scripts/oppoint.py); more than 1:800 because its drain
* sits far below VOUT and its 2 um finger falls in another model bin than the array's 5 um
XREP IADP G VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
CWG G VSS 60f
CWO VOUT VSS 150f
.ends
