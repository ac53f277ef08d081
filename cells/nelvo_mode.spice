.subckt nelvo_mode VIN VSS RET VOUT A IADP PBIAS PCAS NBIAS NCAS RSG PEA NEA PBU NBU FB VREF CLB

* retention switch gate, slowed both ways: 1/8 unit into 1.5 pF, 0.17 V/us at tt
XGN RSG RET GN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGNL GN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XGP RSG RET GP VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGPL GP PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGC RSG VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* on entry a fast fall down to a threshold above the switch's, so the ramp starts where the
* tap moves; the first inverter is skewed high
XFN RSG RET FN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFM FN RSGH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1 RSGB RSG VIN VIN sky130_fd_pr__pfet_01v8 W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH2 RSGB RSG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3 RSGH RSGB VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH4 RSGH RSGB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* entry timing: y falls on a 1/16 unit sink into 0.9 pF once RET rises, and rises at once when it
* falls
XYP Y RET VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XYN Y RET YN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XYL YN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XYC Y VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* leakage sense: an off pfet like the follower's against 1/8 unit; HOT where the fast pfets leak at
* 85 C more than the low-power amplifier carries, and there the bias stays up in retention
XLK LK VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt W=96 L=0.35 nf=16 ad=13.9 as=14.8 pd=100.8 ps=106.8
XLKR LK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKP1 LKB LK VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN1 LKB LK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP2 HOT LKB VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN2 HOT LKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias timing: z falls on a 1/64 unit sink into 0.5 pF once the entry clamp has ended, and rises
* at once with y, so the active loop settles before the bias drops and the bias returns before
* the tap moves back
XZP Z YB VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZN Z YB ZN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZL ZN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=13.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZC Z VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* buffer low power first: z below a high threshold and not HOT, so the active amplifier takes up
* the step of G before it drops too
XWP1 ZH Z VIN VIN sky130_fd_pr__pfet_01v8 W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XWN1 ZH Z VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP2 ZHB ZH VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWN2 ZHB ZH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP3 RLBM ZHB VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP4 RLB HOT RLBM VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWN3 RLB ZHB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWN4 RLB HOT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP5 ACB RLB VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWN5 ACB RLB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* amplifier low power last: z low and not HOT
XIP RLPM Z VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2 RLP HOT RLPM VIN sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN RLP Z VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 RLP HOT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAP ACT RLP VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAN ACT RLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* entry clamp: from the rise of RET until y falls through 1.2 V, a catch on A like the
* clamp's, 64 times its width over length and with no miller capacitor, feeds a 1:100 mirror from VOUT, so that
* with no load the output follows the tap down as fast as the active loop asks, and no further
XBH1 YB Y VIN VIN sky130_fd_pr__pfet_01v8 W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBH2 YB Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBH3 BLE YB VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBH4 BLE YB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEP1 ENB RET VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEP2 ENB BLE VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN1 ENB RET ENM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN2 ENM BLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQC QS PBIAS A VIN sky130_fd_pr__pfet_01v8_lvt W=64 L=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
XQS Q ENB QS VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQR Q ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQD Q Q VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQB VOUT Q VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=1 nf=20 ad=29 as=31.9 pd=211.6 ps=232.9

* bias lines, each a unit diode of its own fed by cascoded sources, one of them cut in retention,
* so that no switch stands in a bias line and leaks it at 85 C, and the lines ignore VIN as the
* unit lines do
* amplifier and clamp: a unit, cut in retention, plus 1/64 unit always
XNEF NEF PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XNEC NEC PCAS NEF VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNES NEA RLP NEC VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEL NEL PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=6.72 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNELC NEA PCAS NEL VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNED NEA NEA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPEF PEF NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPEC PEC NCAS PEF VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPES PEA ACT PEC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPEL PEL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=13.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPELC PEA NCAS PEL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPED PEA PEA VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* buffer and enhancer: 3/4 unit, cut in retention, plus 1/4 unit always
XNBF NBF PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
XNBC NBC PCAS NBF VIN sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNBS NBU RLB NBC VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBL NBL PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBLC NBU PCAS NBL VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBD NBU NBU VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBF PBF NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPBC PBC NCAS PBF VSS sky130_fd_pr__nfet_01v8 W=0.75 L=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
XPBS PBU ACB PBC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBL PBL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBLC PBU NCAS PBL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.68 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPBD PBU PBU VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* replica divider: in retention a diode 15 times the amplifier's joins IADP, so the adaptive
* bias falls with the fixed bias and its mirror error stays under the folding margin
XDS IADP RLP DIV VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDV DIV DIV VSS VSS sky130_fd_pr__nfet_01v8 W=480 L=1 nf=60 ad=69.6 as=70.7 pd=497 ps=505

* retention booster: a pair of its own on FB and VREF, on only with the low-power amplifier;
* each side is split in two halves, and one half's current is compared with twice the other
* side's half, so that current flows onto A only once FB stands more than nVt ln 2 from VREF;
* the threshold is a ratio of like devices, and inside it the low-power loop keeps its gain
* tail 1/4 unit, switched in its feed
XRT TB1 PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTS TB ACT TB1 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair in its own well on the tail, halves of 4 um2 at W/L 16 for a sharp threshold
XR1A D1 FB TB TB sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1B E1 FB TB TB sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2A D2 VREF TB TB sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2B E2 VREF TB TB sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* references, and twice each side's half sunk from the other side's
XRE1 E1 E1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRE2 E2 E2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRH1 D1 E2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRH2 D2 E1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output low: the excess of the FB side pulls A down, once; more overshoots after the release
XRD1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRO1 A D1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output high: the excess of the VREF side pushes A up, twice, so the clamp's catch passes it
* to the shunt
XRD2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRM2 P2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 P2 P2 VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRO2 A P2 VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* retention catch: a second catch on A, 32 times the clamp's width over length, joined to the
* clamp's B once the retention switch's gate has fallen, so that in retention the clamp holds
* A some 0.1 V lower, where the amplifier's cascode load is still out of triode
XRC RCD PEA A VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
XRCS CLB RSGB RCD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer at HOT in retention: seven more units on NBU, fed in as z falls, so that the pull-up
* holds G near VIN while the clamp holds A lower, and the pass leaks no more into the clamp
XNBH NBH PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=56 L=2 nf=8 ad=8.12 as=9.28 pd=59.5 ps=68.0
XNBHC NBHC PCAS NBH VIN sky130_fd_pr__pfet_01v8_lvt W=28 L=1 nf=4 ad=4.06 as=4.64 pd=30.0 ps=34.6
XNBH1 NBHS LKB NBHC VIN sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBH2 NBU Z NBHS VIN sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp compensation at HOT in retention: 6 pF more from B to VOUT, joined from the rise of
* RET, because with the stronger catch and pull-up the clamp loop rang at 20 us; the plate is
* tied to VSS elsewhere, so that it neither floats in an operating point nor holds B up at the
* cold corners
XRCM RCM RSGB RCH VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCH RCH HOT CLB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCL RCH LKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRCC RCM VOUT sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* wire loads
CWR RSG VSS 5f
CWY Y VSS 2f
CWZ Z VSS 2f
.ends
