nelvo ground current at 0.5 mA
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
VG vss 0 0
xdut vin vss vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 0.5m

* ground current is read after a transient because a failed operating point
* would fall back to one silently
.control
set num_threads=1
save i(vg) v(vout)
tran 10n 20u
meas tran ignd avg i(vg) from=15u to=20u
meas tran vout_end find v(vout) at=20u
let ignd_ua = ignd*1e6
echo "ignd_ua = $&ignd_ua"
.endc
.end
