nelvo supply rejection at 10 kHz and 10 mA
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 10m

* trim pins follow the supply, as the fuse block's levels would
.options klu

.control
set num_threads=1
save v(vout)
alter @vs[acmag] = 1
ac dec 10 1k 1meg
let rejection = -db(v(vout))
meas ac psr_db find rejection at=10k
.endc
.end
