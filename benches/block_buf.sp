nelvo_buf pole at the pass gate, 10 mA
.include cells/nelvo_bias.spice
.include cells/nelvo_pass.spice

* next stages: the enhancer, the pass array with its replica into a copy of the
* amplifier's replica diode, and VOUT held at 1.4 V
VS vin 0 {vdd}
xbias vin 0 pbias pcas nbias ncas start nelvo_bias
* the sweep of A is a slow ramp in a transient, as in the amplifier's bench;
* the ac run takes the dc value
VA a 0 dc 0 ac 1 pwl(0 0 100 1.95)
xdut vin 0 a g sns na iadp pbias nbias nelvo_buf
xsre 0 g sns nbias na nelvo_sre
xpass vin 0 g vout iadp nelvo_pass
XAD iadp iadp 0 0 sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
VO vout 0 1.4

.control
set num_threads=1
save v(a) v(g) v(vin) i(vo)
tran 0.1 100 0 0.1
let load = i(vo)
meas tran a_full find v(a) when load=10m
meas tran a_light find v(a) when load=0.5m
echo "a_full_v = $&a_full"
let a_light_room = v(vin)[0] - a_light
echo "a_light_v = $&a_light"
echo "a_light_room_v = $&a_light_room"
alter @va[dc] = a_full
ac dec 40 100k 1g
let gain = vdb(g)
meas ac gain_low find gain at=100k
let corner_db = gain_low - 3
meas ac pole when gain=corner_db fall=1
let g_pole_mhz = pole/1e6
echo "g_pole_mhz = $&g_pole_mhz"
.endc
.end
