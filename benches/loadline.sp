nelvo output against load from no load to 10 mA, midscale
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
* load in mA equal to v(lc)
VLC lc 0 0
GL vout 0 lc 0 1m

.options noopiter

* fine steps below 1 mA, where the output leaves its band at light load
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(lc)
dc VLC 0 1 0.05
let vout_light = v(vout)[10]
let vout_noload = v(vout)[0]
echo "vout_noload_v = $&vout_noload"
echo "vout_light_v = $&vout_light"
wrdata loadline_light.dat v(vout)

dc VLC 1 10 1
let vout_heavy = v(vout)[9]
echo "vout_heavy_v = $&vout_heavy"
wrdata loadline_heavy.dat v(vout)
.endc
.end
