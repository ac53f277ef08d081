nelvo trim steps and span at both ends of the reference spread
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 0.5m

* no operating point of this circuit converges by direct iteration from zero,
* so each one goes straight to gmin stepping
.options noopiter klu

.control
set num_threads=1
save v(vout)
let reference = vector(2)
let reference[0] = 0.582
let reference[1] = 0.618
let output = vector(32)
let side = 0
while side < 2
  let vr = reference[side]
  alter VR dc = $&vr
  let code = 0
  while code < 32
    let rest = code
    let bit4 = floor(rest/16)
    let rest = rest - 16*bit4
    let bit3 = floor(rest/8)
    let rest = rest - 8*bit3
    let bit2 = floor(rest/4)
    let rest = rest - 4*bit2
    let bit1 = floor(rest/2)
    let bit0 = rest - 2*bit1
    alter @et4[gain] = $&bit4
    alter @et3[gain] = $&bit3
    alter @et2[gain] = $&bit2
    alter @et1[gain] = $&bit1
    alter @et0[gain] = $&bit0
    op
    let output[code] = v(vout)
    destroy
    let code = code + 1
  end
  let codes = vector(32)
  setscale codes
  wrdata trim_{$&vr}.dat output
  let code = 1
  while code < 32
    let step_mv = (output[code] - output[code - 1])*1e3
    echo "step_mv = $&step_mv"
    let code = code + 1
  end
  let span_mv = (output[31] - output[16])*1e3
  echo "span_mv = $&span_mv"
  let span_mv = (output[16] - output[0])*1e3
  echo "span_mv = $&span_mv"
  let side = side + 1
end
.endc
.end
