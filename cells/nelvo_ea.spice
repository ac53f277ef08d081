.subckt nelvo_ea VIN VSS VREF FB A VOUT IADP PBIAS PCAS NBIAS NCAS

* tail, two unit sources
XT1 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XT2 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* input pair in its own well tied to TAIL, halves for a common centroid
* gm/id 14.5 at 3.3 uA a side (tt, 0.5 mA), 12.6 at 11 uA (ss, 10 mA); tail keeps 0.32 V at 1.65 V
XI1A F1 FB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XI1B F1 FB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XI2A F2 VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XI2B F2 VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* folding sinks, three units each, gm/id 17 to 21
XS1A F1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1B F1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1C F1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2A F2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2B F2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2C F2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding cascodes, four units at the two-unit branch current
* half the unit density lowers the sinks' drains and lets A fall to 0.2 V (ss, 10 mA)
XC1 MIRROR NCAS F1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XC2 A NCAS F2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* cascode mirror load, gm/id 13 to 16
* twice the unit width, so A can rise to VIN - 0.31 V where ff and 85 C need it
XL1 P1 MIRROR VIN VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8 ad=4.64 as=5.8 pd=33.2 ps=41.5
XL2 P2 MIRROR VIN VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8 ad=4.64 as=5.8 pd=33.2 ps=41.5
XK1 MIRROR PCAS P1 VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XK2 A PCAS P2 VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* adaptive bias, replica current into the tail and half into each sink
* 20 uA at 10 mA, gm/id near 20 keeps the sink halves saturated with F at 0.19 V
XAD IADP IADP VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
XAS1 F1 IADP VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XAS2 F2 IADP VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XAN ADAPT IADP VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
XAP ADAPT ADAPT VIN VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
XAT TAIL ADAPT VIN VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7

* miller capacitor, top plate on A
* 6 pF puts the unity-gain frequency near 0.45 MHz at 0.5 mA, under the output pole
XCC1 A VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCC2 A VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCC3 A VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCC4 A VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
.ends
