* tavsqrtfilter dark wake-up: power-down released with no light at 2 us, then a 4 uA light step at 12 us, fast range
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
iin iin 0 pwl(0 0 12u 0 12.01u 4u)
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtfilter
vout a iout 0
xld a vb output_load

.save v(vdd) i(vout) v(xdut.waking) v(xdut.xint.awake) @m.xdut.xint.xflag.xms.msky130_fd_pr__nfet_01v8_lvt[id]
.control
set num_threads=1
set filetype=binary
tran 5n 40u 0 20n uic
let copy = @m.xdut.xint.xflag.xms.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran supply find v(vdd) at=2u
let half = supply/2
write wake_dark.raw i(vout) v(xdut.waking) v(xdut.xint.awake) copy

* The flag trips when waking falls; the output switch closes when awake rises. A flag that never
* sets leaves these measures failed, and the figures below are then never made.
meas tran t_trip when v(xdut.waking)=$&half fall=1 from=2u
meas tran t_closed when v(xdut.xint.awake)=$&half rise=1 from=2u
meas tran copy_trip find copy at=t_trip
meas tran copy_dark avg copy from=10u to=12u
meas tran iout_least min i(vout) from=2u to=40u
let flag_set_us = (t_closed - 2u)*1e6
let flag_margin_na = (copy_dark - copy_trip)*1e9
let least_ua = iout_least*1e6
print flag_set_us flag_margin_na least_ua
.endc
.end
