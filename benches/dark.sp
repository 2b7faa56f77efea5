* tavsqrtfilter dark output: power-down released with no light, then 0.1 uA, fast range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vlo lo 0 0
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd pdsrc pd 1k
rrng lo rng 1k

xi0 i0 vb tuning_source
iin iin 0 pwl(0 0 30u 0 30.01u 0.1u)
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtfilter
vout a iout 0
xld a vb output_load

.save i(vout)
.control
set num_threads=1
set filetype=binary
tran 5n 60u 0 20n uic
write dark.raw i(vout)
meas tran iout_dark avg i(vout) from=25u to=30u
meas tran iout_low avg i(vout) from=55u to=60u
let dark_na = iout_dark*1e9
let low_na = iout_low*1e9
print dark_na low_na
.endc
.end
