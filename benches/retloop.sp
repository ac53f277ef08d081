nelvo loop gain in retention by two tian probes
.include cells/nelvo_core.spice

* the leaf blocks are wired as in nelvo, with a probe at the ladder tap and one at the pass gate
.include benches/sources.sp
xbias vin 0 pbias pcas nbias ncas start nelvo_bias
xea vin 0 vref fbin a vout iadp pea pcas nea ncas nelvo_ea
xbuf vin 0 a gdrive sns na iadp pbu nbu nelvo_buf
xsre 0 gdrive sns nbu na nelvo_sre
xpass vin 0 gpass vout iadp nelvo_pass
xladder vout fb t4 t3 t2 t1 t0 rsg vin 0 nelvo_ladder
xclamp vin 0 vout a gpass pbu nbu start clb nelvo_clamp
xmode vin 0 ret vout a iadp pbias pcas nbias ncas rsg pea nea pbu nbu fbin vref clb nelvo_mode
CL vout 0 1n
IL vout 0 {iload}

* RET high; every operating point starts from the retention state of the mode cell and a pass
* gate near its light-load level, where gmin stepping alone can stall
.options noopiter klu
.nodeset v(xmode.y)=0 v(xmode.z)=0 v(xmode.rlp)={vdd} v(xmode.act)=0 v(xmode.rlb)={vdd} v(xmode.acb)=0 v(rsg)=0 v(xmode.yb)={vdd} v(xmode.ble)=0 v(xmode.enb)={vdd} v(xmode.q)=0 v(vout)=1.1 v(gpass)={vdd-0.4} v(gdrive)={vdd-0.4} v(a)={vdd-0.8}


VPF fbin fb dc 0 ac 0
IPF 0 fb dc 0 ac 0
VPG gpass gdrive dc 0 ac 0
IPG 0 gdrive dc 0 ac 0

* tian: T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv from the voltage run, Ti from the current run
* gain margin is read where the phase margin curve first falls through zero
.control
set num_threads=1
alter VRETC dc=1
op
save v(fb) v(fbin) i(vpf) v(gdrive) v(gpass) i(vpg)

alter @vpf[acmag] = 1
ac dec 20 1k 1g
let tv_fb = -v(fb)/v(fbin)
alter @vpf[acmag] = 0
alter @ipf[acmag] = 1
ac dec 20 1k 1g
let ti_fb = (1 + i(vpf))/(-i(vpf))
alter @ipf[acmag] = 0
let t_fb = (ac1.tv_fb*ti_fb - 1)/(ac1.tv_fb + ti_fb + 2)
let mag_fb = mag(t_fb)
let phase_fb = 180 + cph(t_fb)*180/pi
meas ac ugf_fb when mag_fb=1 fall=1
meas ac pm_fb find phase_fb when mag_fb=1 fall=1
echo "pm_deg = $&pm_fb"
echo "pm_fb_deg = $&pm_fb"
meas ac f180_fb when phase_fb=0 fall=1
meas ac t180_fb find mag_fb at=f180_fb
let gm_fb = -20*log10(t180_fb)
echo "gm_fb_db = $&gm_fb"
wrdata retloop_fb.dat mag_fb phase_fb

alter @vpg[acmag] = 1
ac dec 20 1k 1g
let tv_g = -v(gdrive)/v(gpass)
alter @vpg[acmag] = 0
alter @ipg[acmag] = 1
ac dec 20 1k 1g
let ti_g = (1 + i(vpg))/(-i(vpg))
let t_g = (ac3.tv_g*ti_g - 1)/(ac3.tv_g + ti_g + 2)
let mag_g = mag(t_g)
let phase_g = 180 + cph(t_g)*180/pi
meas ac ugf_g when mag_g=1 fall=1
meas ac pm_g find phase_g when mag_g=1 fall=1
echo "pm_deg = $&pm_g"
echo "pm_g_deg = $&pm_g"
meas ac f180_g when phase_g=0 fall=1
meas ac t180_g find mag_g at=f180_g
let gm_g = -20*log10(t180_g)
echo "gm_g_db = $&gm_g"
wrdata retloop_g.dat mag_g phase_g

.endc
.end
