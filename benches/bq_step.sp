* tavsqrtbiquad input step 2 to 6 uA, fast range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtbiquad.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* The run starts from a zero state, every node at 0 V and the supply ramping in 100 ns, as the
* section powers up. The step waits for the wake.
* No .nodeset on the wake flags: under uic a nodeset is taken as the node's starting value.

vdd vdd 0 pwl(0 0 100n {vdd})
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

xi0 i0 vb tuning_source
iin iin 0 pwl(0 2u 15u 2u 15.01u 6u)
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtbiquad
vout a iout 0
xld a vdd output_load

.save i(vout)
.control
set num_threads=1
set filetype=binary
tran 5n 25u 0 10n uic
write bq_step.raw i(vout)
meas tran iout_low avg i(vout) from=14u to=15u
meas tran iout_high avg i(vout) from=24u to=25u
let gain_dc = iout_high/6u
let gain_low = iout_low/2u
print gain_dc gain_low
.endc
.end
