nelvo start-up from a 10 us supply ramp
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
RL vout 0 2.8k

* supply and reference ramp from zero in 10 us, the trim pins with the supply;
* resistive loads of 0.5 and 10 mA at 1.4 V, every node starting from zero
.options klu

.control
set num_threads=1
let high = @vs[dc]
alter @vs[pwl] = [ 0 0 10u $&high ]
alter @vr[pwl] = [ 0 0 10u 0.6 ]
save v(vout) @m.xdut.xbias.xpl.msky130_fd_pr__pfet_01v8_lvt[id]
* steps of 100 ns at most: the figures stay within 0.1 mV of 20 ns steps, at a third of the time
tran 20n 110u 0 100n uic
meas tran vout_light find v(vout) at=110u
meas tran peak_light max v(vout)
let core = @m.xdut.xbias.xpl.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
meas tran bias_light find core at=110u
echo "vout_v = $&vout_light"
echo "bias_ua = $&bias_light"
echo "vout_light_v = $&vout_light"
echo "bias_light_ua = $&bias_light"
echo "peak_light_v = $&peak_light"
echo "peak_v = $&peak_light"
wrdata startup_light.dat v(vout)

* names differ between the runs, so a measure that missed its event leaves its name
* undefined and the echo below voids the run instead of printing the first run's value
alter RL 140
tran 20n 110u 0 100n uic
meas tran vout_heavy find v(vout) at=110u
meas tran peak_heavy max v(vout)
let core = @m.xdut.xbias.xpl.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
meas tran bias_heavy find core at=110u
echo "vout_v = $&vout_heavy"
echo "bias_ua = $&bias_heavy"
echo "vout_heavy_v = $&vout_heavy"
echo "bias_heavy_ua = $&bias_heavy"
echo "peak_heavy_v = $&peak_heavy"
wrdata startup_heavy.dat v(vout)

* highest output on 10 us and 1 us ramps, no load and 0.5 mA
alter RL 1e9
tran 20n 60u 0 100n uic
meas tran peak_open max v(vout)
echo "peak_v = $&peak_open"
echo "peak_open_v = $&peak_open"
alter @vs[pwl] = [ 0 0 1u $&high ]
alter @vr[pwl] = [ 0 0 1u 0.6 ]
tran 20n 60u 0 100n uic
meas tran peak_fast_open max v(vout)
echo "peak_v = $&peak_fast_open"
echo "peak_fast_open_v = $&peak_fast_open"
alter RL 2.8k
tran 20n 60u 0 100n uic
meas tran peak_fast_light max v(vout)
echo "peak_v = $&peak_fast_light"
echo "peak_fast_light_v = $&peak_fast_light"
.endc
.end
