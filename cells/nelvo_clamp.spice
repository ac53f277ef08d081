.subckt nelvo_clamp VIN VSS VOUT A G PBIAS NBIAS START B

* catch at the top of A
* gate on PBIAS, so it carries a unit/4 only with A at VIN and falls e-fold for each 59 mV
* below (85 C); it takes the amplifier's output current once A stands about 0.21 V below VIN,
* above A at 0.5 mA at every corner; A comes closest at fs_hot, about 0.25 V below VIN
XCB B PBIAS A VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current offset, 1/100 unit
* B rises once the caught current passes it, so the output settles ioff/gm above the level
* that puts A at the catch; its spread is the mismatch of these devices and the catch
* two in series, because the kit's model gives no operating point at L = 20 (ss, -20 C)
XOF1 B NBIAS OFFSET VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOF2 OFFSET NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* miller capacitor across the shunt, 1.5 pF
XCM B VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* shunt, 1 mA at 1.1 V with B at 1 V (ss, -20 C)
XSH VOUT B VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=3.63 pd=21.2 ps=26.5

* start-up hold
* while START is low A and G are held at VIN, so the follower and the enhancer stay off and
* the output waits at zero for the bias; A needs it because Cc drags it up with VOUT
XHG G START VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHA A START VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
CWB B VSS 10f
.ends
