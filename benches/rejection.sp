nelvo supply rejection from 100 Hz to 10 MHz at 0.5 and 10 mA
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 0.5m

.options noopiter

* at the corner's supply, trim pins following it as in psr.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
alter @vs[acmag] = 1
ac dec 20 100 10meg
let rejection = -db(v(vout))
meas ac light_100 find rejection at=100
meas ac light_10k find rejection at=10k
meas ac light_1meg find rejection at=1meg
echo "psr_light_100hz_db = $&light_100"
echo "psr_light_10khz_db = $&light_10k"
echo "psr_light_1mhz_db = $&light_1meg"
wrdata rejection_light.dat rejection

alter IL dc=10m
ac dec 20 100 10meg
let rejection = -db(v(vout))
meas ac heavy_100 find rejection at=100
meas ac heavy_10k find rejection at=10k
meas ac heavy_1meg find rejection at=1meg
echo "psr_heavy_100hz_db = $&heavy_100"
echo "psr_heavy_10khz_db = $&heavy_10k"
echo "psr_heavy_1mhz_db = $&heavy_1meg"
wrdata rejection_heavy.dat rejection
.endc
.end
