nelvo dc regulation at midscale
.include cells/nelvo_core.spice
.include cells/nelvo.spice

VS vsup 0 {vdd}
RS vsup vin 0.1
VR vrefs 0 0.6
RR vrefs vref 20k
VT4 t4s 0 {vdd}
RT4 t4s t4 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k
xdut vin 0 vout vref t4 t3 t2 t1 t0 nelvo
CL vout 0 1n
IL vout 0 0.5m

.control
set num_threads=1
save v(vout)
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
alter IL dc=10m
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
.endc
.end
