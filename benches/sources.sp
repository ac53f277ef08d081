* common sources of the benches
* supply through 0.1 ohm, reference through 20 kohm, trim pins through 1 kohm at
* the supply's level; midscale (code 16) unless a bench sets the gains
VS vsup 0 {vdd}
RS vsup vin 0.1
VR vrefs 0 0.6
RR vrefs vref 20k
ET4 t4s 0 vsup 0 1
ET3 t3s 0 vsup 0 0
ET2 t2s 0 vsup 0 0
ET1 t1s 0 vsup 0 0
ET0 t0s 0 vsup 0 0
RT4 t4s t4 1k
RT3 t3s t3 1k
RT2 t2s t2 1k
RT1 t1s t1 1k
RT0 t0s t0 1k
* retention pin at the supply's level times retc, low unless a bench sets retc to 1
VRETC retc 0 0
BRET rets 0 v=v(vsup)*v(retc)
RRET rets ret 1k
