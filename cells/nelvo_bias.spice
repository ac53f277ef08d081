.subckt nelvo_bias VIN VSS PBIAS PCAS NBIAS NCAS START

* core, diode side
* unit source, gm/id 10 at 2 uA (13 at ss, 8 at ff)
XPL LEFT PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* unit cascode, gm/id 12 at 2 uA
XPLC NGATE PCAS LEFT VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/id 17.5 at 2 uA, near weak inversion so the core current is ptat
XN1 NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core, resistor side
* unit source and cascode whose drain sets PBIAS
XPR RIGHT PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XPRC PBIAS PCAS RIGHT VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 144 kohm drops 0.24 to 0.36 V, which leaves 0.2 to 0.32 V across every unit source
XRC PBIAS PCAS VSS sky130_fd_pr__res_high_po w=0.69 l=304
* wide cascode so the k = 4 side keeps 0.18 V at ss and the current ignores VIN
XNC PCAS NCAS SINK2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* k = 4 copies of xn1, gm/id 22 at 0.5 uA each
XN2A SINK2 NGATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2B SINK2 NGATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2C SINK2 NGATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2D SINK2 NGATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 27 kohm over the 55 mV delta-vgs gives iu = 2 uA at tt
XRD DEGEN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=117

* nbias leg
XPB LEG PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XPBC NCAS PCAS LEG VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 154 kohm lifts NCAS 0.25 to 0.39 V above NBIAS, so every unit sink keeps 0.15 to 0.26 V
XRN NCAS NBIAS VSS sky130_fd_pr__res_high_po w=0.69 l=326
* unit cascode, gm/id 13 at 2 uA
XNBC NBIAS NCAS LEGSINK VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit sink, gm/id 17 at 2 uA
XNB LEGSINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* both the diode gate and the cascode gate of the k = 4 side must be lifted
* long injectors, on while START is low, 14 uA at most
XSG NGATE START VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSC NCAS START VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense, two unit sources, pulls START to VIN once the core runs
XSS1 START PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XSS2 START PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* sink, eight long devices in series with their gates on VIN
* it pulls START low whenever the core carries no current, whatever the ramp, and its
* 0.36 to 0.62 uA is under a fifth of the sense current at every corner
XSK1 START VIN STACK1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSK2 STACK1 VIN STACK2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSK3 STACK2 VIN STACK3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSK4 STACK3 VIN STACK4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSK5 STACK4 VIN STACK5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSK6 STACK5 VIN STACK6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSK7 STACK6 VIN STACK7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSK8 STACK7 VIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.2 pF holds START low while a fast ramp outruns the sink
XCS START VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* decoupling, 1 pF each against kickback from the consumers' drains and supply ripple
* the pmos gates are tied to VIN so that they follow it
XCPB PBIAS VIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCPC PCAS VIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCNB NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCNC NCAS VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire loads
CWP PBIAS VSS 20f
CWC PCAS VSS 20f
CWN NBIAS VSS 20f
CWK NCAS VSS 20f
CWG NGATE VSS 5f
CWS START VSS 2f
.ends
