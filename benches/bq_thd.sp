* tavsqrtbiquad THD, 4 uA p-p on 4 uA at 100 kHz, fast range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtbiquad.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* The run starts from a zero state, every node at 0 V and the supply ramping in 100 ns, as the
* section powers up. The tone waits for the wake.
* No .nodeset on the wake flags: under uic a nodeset is taken as the node's starting value.

vdd vdd 0 pwl(0 0 100n {vdd})
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

xi0 i0 vb tuning_source
iin iin 0 sin(4u 2u 100k 10u)
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtbiquad
vout a iout 0
xld a vdd output_load

.save i(vout)
.control
set num_threads=1
set filetype=binary
tran 5n 70u 0 5n uic
write bq_thd.raw i(vout)
meas tran iout_mean avg i(vout) from=30u to=70u
let mean_ua = iout_mean*1e6
print mean_ua
.endc
.end
