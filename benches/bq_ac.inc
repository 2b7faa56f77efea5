* tavsqrtbiquad's ac bench, shared by bq_ac_fast.sp and bq_ac_slow.sp: each sets rngset and holds one
* section, so that each operating point is solved on its own matrix

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
rrng rngset rng 1k
xi0 i0 vb tuning_source
iin iin 0 dc 4u ac 1
xpd iin 0 photodiode
xbq iin iout i0 rng pd vdd 0 tavsqrtbiquad
vout a iout 0
xld a vb output_load

.control
set num_threads=1
set filetype=binary
* No transient operating point: one that Newton, gmin or source stepping cannot reach fails the run.
optran 1 1 1 0 10u 0

* operating point: the output, and both wake flags set by the ended wake window
op
let iout_dc_ua = i(vout)*1e6
let flag_a = v(xbq.xa.awake)/v(vdd)
let flag_b = v(xbq.xb.awake)/v(vdd)
print iout_dc_ua flag_a flag_b
if (flag_a < 0.9) or (flag_b < 0.9)
  echo "bq_ac: a wake flag is not set at the operating point"
  let void = no_such_vector
end

ac dec 40 1k 100meg
write bq_ac.raw i(vout)
let gain = abs(i(vout))
meas ac g0 find gain at=1k
let third = 0.70711*g0
meas ac fc when gain=third
let tenth = fc/10
meas ac gain_tenth find gain at=tenth
let fc_khz = fc/1000
print fc_khz

* peaking above the gain at 1 kHz (none reads 0), and the attenuation at ten times the cutoff
meas ac top max gain
let peaking_db = db(top/g0)
let ten = 10*fc
meas ac gain_ten find gain at=ten
let stopband_db = db(g0/gain_ten)
print peaking_db stopband_db
.endc
