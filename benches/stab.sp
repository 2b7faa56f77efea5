* tavsqrtfilter loop gains of the divider and isolator loops at the filter's operating point
.include ../cells/gm_core.spice
.include ../cells/sqdiv.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* Each loop is opened where a high-impedance drain feeds a low-impedance node: a 0 V meter
* carries the returned current and a current source injects beside it, so T = -i_return/i_node.
* The error of this is the ratio of the two impedances, a few tenths of a percent here.

* geometric-mean core with both isolator loops opened at their drains
.subckt gm_core_probed x y s vdd vss nb pb pd
xq x y d3 d4 vss gm_quad
xsa y d3 f3 vdd vss nb pb pd vth_shift
xsb x d4 f4 vdd vss nb pb pd vth_shift
xi3 d3r f3 s vdd pd isolator
vret3 d3r d3 0
iinj3 0 d3 dc 0 ac 0
xi4 d4r f4 s vdd pd isolator
vret4 d4r d4 0
iinj4 0 d4 dc 0 ac 0
.ends gm_core_probed

* squarer/divider with its loop opened at the M2 diode
.subckt sqdiv_probed x z q vdd vss nb pb pd
xcore x yq z vdd vss nb pb pd gm_core_probed
xout z yqr q vdd pb pd sqdiv_out
vret yqr yq 0
iinj 0 yq dc 0 ac 0
.ends sqdiv_probed

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

* the filter as in its top level, with probed dividers and GM cells
xi0 i0 vb tuning_source
iin iin 0 dc 4u
xpd iin 0 photodiode
xbias i0 pd vdd 0 nb pb pdb i0a i0b bias
xint iin iout s1z s1x s2z s2x vcap zn rng vdd 0 pb pd pdb integrator
xsd1 s1x s1z q1 vdd 0 nb pb pd sqdiv_probed
xsd2 s2x s2z q2 vdd 0 nb pb pd sqdiv_probed
xgm1 i0a q1 vcap vdd 0 nb pb pd gm_core_probed
xgm2 i0b q2 zn vdd 0 nb pb pd gm_core_probed
vout a iout 0

* Holds vcap still in ac, so each inner loop is measured with the filter loop itself open.
cfreeze vcap 0 1
xld a vb output_load

.control
set num_threads=1

* sd1
alter @i.xsd1.iinj[acmag] = 1
ac dec 40 100k 300meg
let ret = v.xsd1.vret#branch
let loop = -ret/(ret+1)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_sd1 when gain=1 fall=last
meas ac lag_sd1 find phase when gain=1 fall=last
let pm_sd1 = 180+lag_sd1
if pm_sd1 > 180
  let pm_sd1 = pm_sd1-360
end
print pm_sd1
alter @i.xsd1.iinj[acmag] = 0

* sd2
alter @i.xsd2.iinj[acmag] = 1
ac dec 40 100k 300meg
let ret = v.xsd2.vret#branch
let loop = -ret/(ret+1)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_sd2 when gain=1 fall=last
meas ac lag_sd2 find phase when gain=1 fall=last
let pm_sd2 = 180+lag_sd2
if pm_sd2 > 180
  let pm_sd2 = pm_sd2-360
end
print pm_sd2
alter @i.xsd2.iinj[acmag] = 0

* sd1 iso3
alter @i.xsd1.xcore.iinj3[acmag] = 1
ac dec 40 100k 300meg
let ret = v.xsd1.xcore.vret3#branch
let loop = -ret/(ret+1)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_sd1_iso3 when gain=1 fall=last
meas ac lag_sd1_iso3 find phase when gain=1 fall=last
let pm_sd1_iso3 = 180+lag_sd1_iso3
if pm_sd1_iso3 > 180
  let pm_sd1_iso3 = pm_sd1_iso3-360
end
print pm_sd1_iso3
alter @i.xsd1.xcore.iinj3[acmag] = 0

* sd1 iso4
alter @i.xsd1.xcore.iinj4[acmag] = 1
ac dec 40 100k 300meg
let ret = v.xsd1.xcore.vret4#branch
let loop = -ret/(ret+1)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_sd1_iso4 when gain=1 fall=last
meas ac lag_sd1_iso4 find phase when gain=1 fall=last
let pm_sd1_iso4 = 180+lag_sd1_iso4
if pm_sd1_iso4 > 180
  let pm_sd1_iso4 = pm_sd1_iso4-360
end
print pm_sd1_iso4
alter @i.xsd1.xcore.iinj4[acmag] = 0

* sd2 iso3
alter @i.xsd2.xcore.iinj3[acmag] = 1
ac dec 40 100k 300meg
let ret = v.xsd2.xcore.vret3#branch
let loop = -ret/(ret+1)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_sd2_iso3 when gain=1 fall=last
meas ac lag_sd2_iso3 find phase when gain=1 fall=last
let pm_sd2_iso3 = 180+lag_sd2_iso3
if pm_sd2_iso3 > 180
  let pm_sd2_iso3 = pm_sd2_iso3-360
end
print pm_sd2_iso3
alter @i.xsd2.xcore.iinj3[acmag] = 0

* sd2 iso4
alter @i.xsd2.xcore.iinj4[acmag] = 1
ac dec 40 100k 300meg
let ret = v.xsd2.xcore.vret4#branch
let loop = -ret/(ret+1)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_sd2_iso4 when gain=1 fall=last
meas ac lag_sd2_iso4 find phase when gain=1 fall=last
let pm_sd2_iso4 = 180+lag_sd2_iso4
if pm_sd2_iso4 > 180
  let pm_sd2_iso4 = pm_sd2_iso4-360
end
print pm_sd2_iso4
alter @i.xsd2.xcore.iinj4[acmag] = 0

* gm1 iso3
alter @i.xgm1.iinj3[acmag] = 1
ac dec 40 100k 300meg
let ret = v.xgm1.vret3#branch
let loop = -ret/(ret+1)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_gm1_iso3 when gain=1 fall=last
meas ac lag_gm1_iso3 find phase when gain=1 fall=last
let pm_gm1_iso3 = 180+lag_gm1_iso3
if pm_gm1_iso3 > 180
  let pm_gm1_iso3 = pm_gm1_iso3-360
end
print pm_gm1_iso3
alter @i.xgm1.iinj3[acmag] = 0

* gm1 iso4
alter @i.xgm1.iinj4[acmag] = 1
ac dec 40 100k 300meg
let ret = v.xgm1.vret4#branch
let loop = -ret/(ret+1)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_gm1_iso4 when gain=1 fall=last
meas ac lag_gm1_iso4 find phase when gain=1 fall=last
let pm_gm1_iso4 = 180+lag_gm1_iso4
if pm_gm1_iso4 > 180
  let pm_gm1_iso4 = pm_gm1_iso4-360
end
print pm_gm1_iso4
alter @i.xgm1.iinj4[acmag] = 0

* gm2 iso3
alter @i.xgm2.iinj3[acmag] = 1
ac dec 40 100k 300meg
let ret = v.xgm2.vret3#branch
let loop = -ret/(ret+1)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_gm2_iso3 when gain=1 fall=last
meas ac lag_gm2_iso3 find phase when gain=1 fall=last
let pm_gm2_iso3 = 180+lag_gm2_iso3
if pm_gm2_iso3 > 180
  let pm_gm2_iso3 = pm_gm2_iso3-360
end
print pm_gm2_iso3
alter @i.xgm2.iinj3[acmag] = 0

* gm2 iso4
alter @i.xgm2.iinj4[acmag] = 1
ac dec 40 100k 300meg
let ret = v.xgm2.vret4#branch
let loop = -ret/(ret+1)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_gm2_iso4 when gain=1 fall=last
meas ac lag_gm2_iso4 find phase when gain=1 fall=last
let pm_gm2_iso4 = 180+lag_gm2_iso4
if pm_gm2_iso4 > 180
  let pm_gm2_iso4 = pm_gm2_iso4-360
end
print pm_gm2_iso4
alter @i.xgm2.iinj4[acmag] = 0

* least margin
let pm_deg = ac1.pm_sd1
if ac2.pm_sd2 < pm_deg
  let pm_deg = ac2.pm_sd2
end
if ac3.pm_sd1_iso3 < pm_deg
  let pm_deg = ac3.pm_sd1_iso3
end
if ac4.pm_sd1_iso4 < pm_deg
  let pm_deg = ac4.pm_sd1_iso4
end
if ac5.pm_sd2_iso3 < pm_deg
  let pm_deg = ac5.pm_sd2_iso3
end
if ac6.pm_sd2_iso4 < pm_deg
  let pm_deg = ac6.pm_sd2_iso4
end
if ac7.pm_gm1_iso3 < pm_deg
  let pm_deg = ac7.pm_gm1_iso3
end
if ac8.pm_gm1_iso4 < pm_deg
  let pm_deg = ac8.pm_gm1_iso4
end
if ac9.pm_gm2_iso3 < pm_deg
  let pm_deg = ac9.pm_gm2_iso3
end
if ac10.pm_gm2_iso4 < pm_deg
  let pm_deg = ac10.pm_gm2_iso4
end
print pm_deg
.endc
.end
