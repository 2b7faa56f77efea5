* tavsqrtfilter THD, 6.4 uA p-p on 4 uA at 100 kHz, fast range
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
iin iin 0 sin(4u 3.2u 100k 10u)
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtfilter
vout a iout 0
xld a vb output_load

.save i(vout)
.control
set filetype=binary
tran 5n 110u 0 5n
write thd64.raw i(vout)
meas tran iout_mean avg i(vout) from=70u to=110u
.endc
.end
