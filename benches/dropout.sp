nelvo dropout at 10 mA, midscale
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 10m

.options noopiter

* dropout is where the output has lost 1 % of its value at the corner's supply; the
* sweep covers only 1.65 to 1.40 V because each of its points takes gmin stepping
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
op
let corner_vout = v(vout)
dc VS 1.65 1.4 -0.005
let target = 0.99*op1.corner_vout
meas dc vin_drop find v(vin) when v(vout)=target fall=1
let headroom = vin_drop - target
echo "dropout_vin_v = $&vin_drop"
echo "dropout_v = $&headroom"
wrdata dropout.dat v(vout) v(vin)
.endc
.end
