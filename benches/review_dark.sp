* tavsqrtfilter dark start: lit at 4 uA, dark for 1 ms, then lit again, fast range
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
* Starts lit, so the dark state is the one the filter falls into rather than one the operating point picks.
iin iin 0 pwl(0 4u 10u 4u 10.01u 0 1.01m 0 1.01001m 4u)
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtfilter
vout a iout 0
xld a vb output_load

.save i(vout) v(xdut.vcap)
.control
set num_threads=1
set filetype=binary
tran 10n 1.05m 0 200n
write review_dark.raw i(vout) v(xdut.vcap)
meas tran iout_dark avg i(vout) from=0.9m to=1.01m
meas tran iout_end avg i(vout) from=1.04m to=1.05m
.endc
.end
