* tavsqrtbiquad dark: lit at 4 uA, dark for 1 ms, then a 4 uA light step, fast range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtbiquad.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* The run starts with every node at 0 V and the supply ramping in 100 ns, and wakes lit, so the dark
* state is the one the section falls into rather than one an operating point picks.
* No .nodeset on the wake flags: under uic a nodeset is taken as the node's starting value.

vdd vdd 0 pwl(0 0 100n {vdd})
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

xi0 i0 vb tuning_source
iin iin 0 pwl(0 4u 20u 4u 20.01u 0 1.02m 0 1.02001m 4u)
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtbiquad
vout a iout 0
xld a vdd output_load

* A's own MF drains into its output switch at 0 V and carries nothing, so A's state is read on its
* plate copy; B's on its MF. The x inputs are the first divider's, at both integrators.
.save i(vout) @m.xdut.xa.xmpl.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xb.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xa.xpx1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xb.xpx1.msky130_fd_pr__pfet_01v8[id]
.control
set num_threads=1
set filetype=binary
tran 10n 1.06m 0 200n uic
let state_a = @m.xdut.xa.xmpl.msky130_fd_pr__nfet_01v8_lvt[id]
let state_b = @m.xdut.xb.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
let x_a = abs(@m.xdut.xa.xpx1.msky130_fd_pr__pfet_01v8[id])
let x_b = abs(@m.xdut.xb.xpx1.msky130_fd_pr__pfet_01v8[id])
write bq_dark.raw i(vout) state_a state_b x_a x_b

* least over the whole dark part, from the light going off; settled values over its last 110 us
meas tran a_least min state_a from=20u to=1.02m
meas tran b_least min state_b from=20u to=1.02m
meas tran xa_least min x_a from=20u to=1.02m
meas tran xb_least min x_b from=20u to=1.02m
meas tran a_dark avg state_a from=0.91m to=1.02m
meas tran b_dark avg state_b from=0.91m to=1.02m
meas tran xa_dark avg x_a from=0.91m to=1.02m
meas tran xb_dark avg x_b from=0.91m to=1.02m
meas tran iout_dark avg i(vout) from=0.91m to=1.02m
meas tran iout_end avg i(vout) from=1.05m to=1.06m

let least_a_ua = a_least*1e6
let least_b_ua = b_least*1e6
let dark_a_ua = a_dark*1e6
let dark_b_ua = b_dark*1e6
print least_a_ua least_b_ua dark_a_ua dark_b_ua
let least_x_a_ua = xa_least*1e6
let least_x_b_ua = xb_least*1e6
let dark_x_a_ua = xa_dark*1e6
let dark_x_b_ua = xb_dark*1e6
print least_x_a_ua least_x_b_ua dark_x_a_ua dark_x_b_ua
let dark_na = iout_dark*1e9
let final_ua = iout_end*1e6
print dark_na final_ua
.endc
.end
