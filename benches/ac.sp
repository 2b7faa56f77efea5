* tavsqrtfilter ac response, fast and slow range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* The wake flag is a latch. The operating point starts it in its awake state, as in normal operation,
* so that a hard convergence cannot leave it half set.
.nodeset v(xfast.waking)=0 v(xfast.xint.xflag.wcmp)={vdd} v(xfast.xint.awake)={vdd}
+ v(xslow.waking)=0 v(xslow.xint.xflag.wcmp)={vdd} v(xslow.xint.awake)={vdd}

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vhi hi 0 {vdd}
vlo lo 0 0
rfast lo rngf 1k
rslow hi rngs 1k

* fast range
xi0f i0f vb tuning_source
iinf iinf 0 dc 4u ac 1
xpdf iinf 0 photodiode
xfast iinf ioutf i0f rngf pd vdd 0 tavsqrtfilter
voutf af ioutf 0
xldf af vb output_load

* slow range
xi0s i0s vb tuning_source
iins iins 0 dc 4u ac 1
xpds iins 0 photodiode
xslow iins iouts i0s rngs pd vdd 0 tavsqrtfilter
vouts as iouts 0
xlds as vb output_load

.control
set num_threads=1
set filetype=binary

* ngspice drops a nodeset on a node that does not exist with a warning only; a print of a missing node
* is an error, which voids the run.
op
print v(xfast.waking) v(xfast.xint.xflag.wcmp) v(xfast.xint.awake) v(xslow.waking) v(xslow.xint.xflag.wcmp) v(xslow.xint.awake)

ac dec 40 1k 100meg
write ac.raw i(voutf) i(vouts)
let gain_fast = abs(i(voutf))
let gain_slow = abs(i(vouts))
meas ac g0_fast find gain_fast at=1k
meas ac g0_slow find gain_slow at=1k
let third_fast = 0.70711*g0_fast
let third_slow = 0.70711*g0_slow
meas ac fc_fast when gain_fast=third_fast
meas ac fc_slow when gain_slow=third_slow
let tenth_fast = fc_fast/10
let tenth_slow = fc_slow/10
meas ac gain_tenth_fast find gain_fast at=tenth_fast
meas ac gain_tenth_slow find gain_slow at=tenth_slow
let fc_fast_khz = fc_fast/1000
let fc_slow_khz = fc_slow/1000
print fc_fast_khz fc_slow_khz

* group delay of the output, -d(phase)/d(omega), at fc/10 and at fc
let delay_fast = -deriv(cph(i(voutf)))/(2*pi)
let delay_slow = -deriv(cph(i(vouts)))/(2*pi)
meas ac delay_tenth_fast find delay_fast at=tenth_fast
meas ac delay_fc_fast find delay_fast at=fc_fast
meas ac delay_tenth_slow find delay_slow at=tenth_slow
meas ac delay_fc_slow find delay_slow at=fc_slow
let delay_tenth_fast_ns = delay_tenth_fast*1e9
let delay_fc_fast_ns = delay_fc_fast*1e9
let delay_tenth_slow_ns = delay_tenth_slow*1e9
let delay_fc_slow_ns = delay_fc_slow*1e9
print delay_tenth_fast_ns delay_fc_fast_ns delay_tenth_slow_ns delay_fc_slow_ns
.endc
.end
