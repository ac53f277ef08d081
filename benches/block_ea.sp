nelvo_ea open-loop gain and output range
.include cells/nelvo_bias.spice

* next stage: a copy of the buffer's follower on A, VOUT held at its level
VS vin 0 {vdd}
xbias vin 0 pbias pcas nbias ncas start nelvo_bias
VR vref 0 0.6
* the sweep is a slow ramp in a transient: a dc sweep of this circuit solves
* every point from scratch by gmin stepping, and a transient carries each
* solution to the next. 10 mV in 100 s reads the A range within 0.06 mV and the
* gain within 0.02 dB of the dc sweep at tt and sf_cold
VF fb 0 pwl(0 0.595 100 0.605)
VO vout 0 1.4
IADP vin iadp 20u
xdut vin 0 vref fb a vout iadp pbias pcas nbias ncas nelvo_ea
IF vin g 10u
XF 0 a g g sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 10 mA replica current, then the 0.5 mA one
* the output range is where the gain stays above 40 dB
.control
set num_threads=1
save v(a) v(fb)
tran 0.1 100 0 0.1
let gain = abs(deriv(v(a))/deriv(v(fb)))
meas tran peak_heavy max gain
meas tran fb_low_heavy when gain=100 rise=1
meas tran fb_high_heavy when gain=100 fall=last
meas tran a_low_heavy find v(a) at=fb_low_heavy
meas tran a_high_heavy find v(a) at=fb_high_heavy
alter IADP dc=2u
tran 0.1 100 0 0.1
let gain = abs(deriv(v(a))/deriv(v(fb)))
meas tran peak_light max gain
meas tran fb_low_light when gain=100 rise=1
meas tran fb_high_light when gain=100 fall=last
meas tran a_low_light find v(a) at=fb_low_light
meas tran a_high_light find v(a) at=fb_high_light
let heavy_db = 20*log10(tran1.peak_heavy)
let light_db = 20*log10(peak_light)
echo "ea_gain_db = $&heavy_db"
echo "ea_gain_db = $&light_db"
echo "gain_heavy_db = $&heavy_db"
echo "gain_light_db = $&light_db"
echo "a_low_heavy_v = $&tran1.a_low_heavy"
echo "a_high_heavy_v = $&tran1.a_high_heavy"
echo "a_low_light_v = $&a_low_light"
echo "a_high_light_v = $&a_high_light"
.endc
.end
