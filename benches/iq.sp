nelvo ground current at 0.5 mA, and in retention with no load
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
VG vss 0 0
xdut vin vss vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 pwl(0 0.5m 20u 0.5m 20.001u 0)

* ground current is read after a transient because a failed operating point
* would fall back to one silently; at 20 us the load goes and RET rises, and the
* retention ground current is read 100 us later
.options klu

.control
set num_threads=1
save i(vg) v(vout)
alter @vretc[pwl] = [ 0 0 20u 0 20.001u 1 ]
* steps of 100 ns at most: the currents stay within 0.2 % of 10 ns steps, at a third of the time
tran 10n 140u 0 100n
meas tran ignd avg i(vg) from=15u to=20u
meas tran vout_end find v(vout) at=20u
let ignd_ua = ignd*1e6
echo "ignd_ua = $&ignd_ua"
meas tran ret_ignd avg i(vg) from=120u to=140u
meas tran ret_vout_end find v(vout) at=140u
let ret_ignd_ua = ret_ignd*1e6
echo "ret_ignd_ua = $&ret_ignd_ua"
.endc
.end
