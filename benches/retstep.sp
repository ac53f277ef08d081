nelvo load step 0 to 1 mA and back in retention, 10 us edges
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 pwl(0 0 20u 0 30u 1m 110u 1m 120u 0 200u 0)

* RET high from the start, operating point from the retention state of the mode cell
.options noopiter klu
.include benches/retention_state.sp

* rising edge ends at 30 us and falling edge at 120 us, each read 20 us later against the
* level at the end of its plateau
.control
set num_threads=1
alter VRETC dc=1
save v(vout)
* steps of 100 ns at most: the figures stay within 0.4 mV of 20 ns steps, at a third of the time
tran 20n 200u 0 100n
meas tran before find v(vout) at=19.9u
meas tran lowest min v(vout) from=20u to=110u
meas tran high_final find v(vout) at=110u
meas tran highest max v(vout) from=110u to=200u
meas tran light_final find v(vout) at=200u
meas tran rise_read find v(vout) at=50u
meas tran fall_read find v(vout) at=140u
let undershoot_mv = (before - lowest)*1e3
let overshoot_mv = (highest - light_final)*1e3
let rise_mv = abs(rise_read - high_final)*1e3
let fall_mv = abs(fall_read - light_final)*1e3
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "settle_mv = $&rise_mv"
echo "settle_mv = $&fall_mv"
echo "rise_settle_mv = $&rise_mv"
echo "fall_settle_mv = $&fall_mv"
.endc
.end
