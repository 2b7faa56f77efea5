* tavsqrtfilter input step 2 to 6 uA, fast range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

xi0 i0 vb tuning_source
iin iin 0 pwl(0 2u 4u 2u 4.01u 6u)
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtfilter
vout a iout 0
xld a vb output_load

.tran 5n 12u
.meas tran iout_low avg i(vout) from=3u to=4u
.meas tran iout_high avg i(vout) from=11u to=12u
.meas tran gain_dc param='iout_high/6u'
.meas tran gain_low param='iout_low/2u'
.end
