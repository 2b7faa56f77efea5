* tavsqrtfilter range toggle under 4 uA DC input: fast to slow at 2 us, back to fast at 42 us
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vrng rngsrc 0 pwl(0 0 2u 0 2.001u {vdd} 42u {vdd} 42.001u 0)
rrng rngsrc rng 1k

xi0 i0 vb tuning_source
iin iin 0 dc 4u
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtfilter
vout a iout 0
xld a vb output_load

.save i(vout) v(xdut.vcap) v(xdut.xint.p3)
.control
set num_threads=1
set filetype=binary
tran 2n 82u 0 10n
write review_rng_toggle.raw i(vout) v(xdut.vcap) v(xdut.xint.p3)
meas tran iout_slow avg i(vout) from=37u to=42u
meas tran iout_fast avg i(vout) from=77u to=82u
.endc
.end
