nelvo line regulation from 1.65 to 1.95 V at 0.5 and 10 mA
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 0.5m

* no operating point of this circuit converges by direct iteration from zero,
* so each sweep starts with gmin stepping
.options noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
dc VS 1.65 1.95 0.1
let line_light = (v(vout)[3] - v(vout)[0])/0.3*1e3
echo "line_light_mv_per_v = $&line_light"
wrdata line_light.dat v(vout) v(vin)

alter IL dc=10m
dc VS 1.65 1.95 0.1
let line_heavy = (v(vout)[3] - v(vout)[0])/0.3*1e3
echo "line_heavy_mv_per_v = $&line_heavy"
wrdata line_heavy.dat v(vout) v(vin)
.endc
.end
