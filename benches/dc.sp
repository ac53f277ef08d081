nelvo dc regulation at midscale
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 0.5m

.options klu

.control
set num_threads=1
save v(vout) v(vin) v(xdut.g) @m.xdut.xclamp.xsh.msky130_fd_pr__nfet_01v8[id]
op
let vout_v = v(vout)
let clamp_ua = @m.xdut.xclamp.xsh.msky130_fd_pr__nfet_01v8[id]*1e6
echo "vout_v = $&vout_v"
echo "clamp_ua = $&clamp_ua"
alter IL dc=10m
op
let vout_v = v(vout)
let clamp_ua = @m.xdut.xclamp.xsh.msky130_fd_pr__nfet_01v8[id]*1e6
echo "vout_v = $&vout_v"
echo "clamp_ua = $&clamp_ua"

* no load: the clamp returns what the pass leaks when hot
alter IL dc=0
op
let noload_v = v(vout)
let gate_room_v = v(vin) - v(xdut.g)
echo "noload_v = $&noload_v"
echo "gate_room_v = $&gate_room_v"
.endc
.end
