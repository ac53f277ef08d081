nelvo supply rejection at 10 kHz and 10 mA
.include cells/nelvo_core.spice
.include cells/nelvo.spice

VS vsup 0 dc {vdd} ac 1
RS vsup vin 0.1
VR vrefs 0 0.6
RR vrefs vref 20k
RT4 vsup t4 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k
xdut vin 0 vout vref t4 t3 t2 t1 t0 nelvo
CL vout 0 1n
IL vout 0 10m

* trim sources follow the supply, as the fuse block's levels would
.control
set num_threads=1
save v(vout)
ac dec 10 1k 1meg
let rejection = -db(v(vout))
meas ac psr_db find rejection at=10k
.endc
.end
