nelvo_sre current gain into the pass gate
.include cells/nelvo_bias.spice

* the pass gate is held at its 10 mA level, NA at zero as above 4 mA
VS vin 0 {vdd}
xbias vin 0 pbias pcas nbias ncas start nelvo_bias
VG g 0 1.0
VNA na 0 0
ISNS vin sns 20u
xdut 0 g sns nbias na nelvo_sre

.control
set num_threads=1
save i(vg) v(sns)
op
let sink_low = -i(vg)
alter ISNS dc=40u
op
let sink_high = -i(vg)
let sre_gain = (sink_high - op1.sink_low)/20u
let sns_v = v(sns)
echo "sre_gain = $&sre_gain"
echo "sns_v = $&sns_v"
.endc
.end
