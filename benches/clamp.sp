nelvo clamp level and step response
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 0.5m

* the load falls from 0.5 mA through zero to 0.1 mA driven into the output, point by point,
* and then in steps with 1 us edges to 0.2 mA driven in and back to 0.5 mA
.control
set num_threads=1
save v(vout) @m.xdut.xclamp.xsh.msky130_fd_pr__nfet_01v8[id]
op
let regulated = v(vout)
echo "regulated_v = $&regulated"
set regulated = "$&regulated"

dc IL 0.5m -0.1m -10u
let shunt = @m.xdut.xclamp.xsh.msky130_fd_pr__nfet_01v8[id]
meas dc at_10u find v(vout) when shunt=10u rise=1
let level_mv = (at_10u - $regulated)*1e3
echo "clamp_level_mv = $&level_mv"
wrdata clamp_static.dat v(vout) shunt

alter @il[pwl] = [ 0 0.5m 40u 0.5m 41u 0.2m 80u 0.2m 81u 0.1m 120u 0.1m 121u 0.05m 160u 0.05m 161u 0 200u 0 201u -0.05m 240u -0.05m 241u -0.2m 280u -0.2m 281u 0 320u 0 321u 0.5m 360u 0.5m ]
tran 20n 360u
let shunt = @m.xdut.xclamp.xsh.msky130_fd_pr__nfet_01v8[id]
meas tran release_highest max v(vout) from=20u to=200u
meas tran driven_highest max v(vout) from=200u to=320u
meas tran steps_lowest min v(vout) from=20u
echo "release_highest_v = $&release_highest"
echo "driven_highest_v = $&driven_highest"
echo "steps_lowest_v = $&steps_lowest"
wrdata clamp_steps.dat v(vout) shunt

* full drive: 1.2 mA driven into the output with the reference at 0.4 V, so the output
* settles where the shunt, fully on, sinks it
alter IL dc=-1.2m
alter VR dc=0.4
op
let shunt_ma = @m.xdut.xclamp.xsh.msky130_fd_pr__nfet_01v8[id]*1e3
echo "full_sink_v = $&v(vout)"
echo "full_sink_ma = $&shunt_ma"
.endc
.end
