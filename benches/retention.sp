nelvo retention regulation at midscale
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 1m

* RET high from the start; the operating point starts from the retention state of the mode
* cell, where gmin stepping alone can stall
.options noopiter klu
.include benches/retention_state.sp

.control
set num_threads=1
alter VRETC dc=1
save v(vout) v(xdut.g) v(vin)
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
alter IL dc=0
op
let vout_v = v(vout)
let gate_room_v = v(vin) - v(xdut.g)
echo "vout_v = $&vout_v"
echo "noload_v = $&vout_v"
echo "gate_room_v = $&gate_room_v"
.endc
.end
