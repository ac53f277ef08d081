nelvo output noise at 10 and 0.5 mA, reference noiseless
.include cells/nelvo_core.spice
.include cells/nelvo.spice

.include benches/sources.sp
xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo
CL vout 0 1n
IL vout 0 10m

.options noopiter

* the reference's noise belongs to the SoC, so its 20 kohm source resistance is made
* noiseless. KLU breaks .noise, so the default sparse solver must stay.
* 20 points a decade from 10 Hz put 1 kHz at point 40 and 100 kHz at point 80.
* the top ladder unit and the bias resistors are printed to show that the res_high_po
* models are noisy, and the integrated plot is written whole for the ladder's share
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
alter RR noisy=0
alter @vr[acmag] = 1

op
let vout_heavy = v(vout)
echo "vout_heavy_v = $&vout_heavy"
noise v(vout) VR dec 20 10 100k 1
setplot noise1
let density = onoise_spectrum*1e9
let unit = sqrt(onoise_r.xdut.xlad.xtop1.rbody^2 + onoise_r.xdut.xlad.xtop1.rhead^2)*1e9
let heavy_1k = density[40]
let heavy_100k = density[80]
let heavy_unit = unit[40]
echo "noise_heavy_1khz_nv = $&heavy_1k"
echo "noise_heavy_100khz_nv = $&heavy_100k"
echo "ladder_unit_heavy_1khz_nv = $&heavy_unit"
wrdata noise_heavy.dat density
setplot noise2
let heavy_total = onoise_total*1e6
let core = onoise_total_r.xdut.xbias.xrc.rbody^2 + onoise_total_r.xdut.xbias.xrc.rhead^2
let leg = onoise_total_r.xdut.xbias.xrn.rbody^2 + onoise_total_r.xdut.xbias.xrn.rhead^2
let degeneration = onoise_total_r.xdut.xbias.xrd.rbody^2 + onoise_total_r.xdut.xbias.xrd.rhead^2
let heavy_bias = sqrt(core + leg + degeneration)*1e6
echo "noise_heavy_uv = $&heavy_total"
echo "bias_resistors_heavy_uv = $&heavy_bias"
write noise_heavy_total.raw

alter IL dc=0.5m
op
let vout_light = v(vout)
echo "vout_light_v = $&vout_light"
noise v(vout) VR dec 20 10 100k 1
setplot noise3
let density = onoise_spectrum*1e9
let unit = sqrt(onoise_r.xdut.xlad.xtop1.rbody^2 + onoise_r.xdut.xlad.xtop1.rhead^2)*1e9
let light_1k = density[40]
let light_100k = density[80]
let light_unit = unit[40]
echo "noise_light_1khz_nv = $&light_1k"
echo "noise_light_100khz_nv = $&light_100k"
echo "ladder_unit_light_1khz_nv = $&light_unit"
wrdata noise_light.dat density
setplot noise4
let light_total = onoise_total*1e6
let core = onoise_total_r.xdut.xbias.xrc.rbody^2 + onoise_total_r.xdut.xbias.xrc.rhead^2
let leg = onoise_total_r.xdut.xbias.xrn.rbody^2 + onoise_total_r.xdut.xbias.xrn.rhead^2
let degeneration = onoise_total_r.xdut.xbias.xrd.rbody^2 + onoise_total_r.xdut.xbias.xrd.rhead^2
let light_bias = sqrt(core + leg + degeneration)*1e6
echo "noise_light_uv = $&light_total"
echo "bias_resistors_light_uv = $&light_bias"
write noise_light_total.raw
.endc
.end
