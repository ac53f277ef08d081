nelvo retention entry and exit
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 {iload}

* RET rises at 10 us and falls at 90 us, with 1 ns edges; entry read 20 us and exit 10 us after
.options noopiter klu

.control
set num_threads=1
alter @vretc[pwl] = [ 0 0 10u 0 10.001u 1 90u 1 90.001u 0 ]
save v(vout)
* steps of 100 ns at most: the figures stay within 0.6 mV of 20 ns steps, at half the time
tran 20n 120u 0 100n
wrdata mode.dat v(vout)
meas tran entry_low min v(vout) from=10u to=90u
meas tran entry find v(vout) at=30u
meas tran exit_high max v(vout) from=90u to=120u
meas tran exit find v(vout) at=100u
echo "entry_low_v = $&entry_low"
echo "entry_v = $&entry"
echo "exit_high_v = $&exit_high"
echo "exit_v = $&exit"
.endc
.end
