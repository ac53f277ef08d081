nelvo lowest load in the regulation band, midscale
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
* load in mA equal to v(lc)
VLC lc 0 0
GL vout 0 lc 0 1m

* no operating point of this circuit converges by direct iteration from zero,
* so each one goes straight to gmin stepping
.options noopiter

* lowest load at or above which the output stays within 1.379 to 1.421 V,
* in steps of 20 uA from no load; 0 when it is in band at no load
.control
set num_threads=1
save v(vout) v(lc)
dc VLC 0 0.5 0.02
let out = (v(vout) gt 1.421) + (v(vout) lt 1.379)
let last_out = vecmax(out * (v(lc) + 0.02))
let min_load_ma = last_out
let vout_noload_v = v(vout)[0]
echo "min_load_ma = $&min_load_ma"
echo "vout_noload_v = $&vout_noload_v"
.endc
.end
