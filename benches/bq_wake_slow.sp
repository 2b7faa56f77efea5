* tavsqrtbiquad wake-up, slow range: from a zero state and from power-down release, 4 uA DC input
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtbiquad.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* No .nodeset on the wake flags here: under uic ngspice starts every nodeset node at its value, and a
* flag that starts set closes the output switch while the supply is still at 0 V.

vb vb 0 {vdd}
vhi hi 0 {vdd}

* zero state: every node at 0 V, supply ramps in 100 ns from t = 0
vddz vddz 0 pwl(0 0 100n {vdd})
vpdz pdz 0 0
rrngz hi rngz 1k
xi0z i0z vb tuning_source
iinz iinz 0 dc 4u
xpdz iinz 0 photodiode
xzero iinz ioutz i0z rngz pdz vddz 0 tavsqrtbiquad
voutz az ioutz 0
* the next stage sits on the same rail, so its node starts at 0 V with the section's
xldz az vddz output_load

* power-down release at 2 us; held off until then, both states start at 0 V
vddp vddp 0 {vdd}
vpdp pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpdp pdsrc pdp 1k
rrngp hi rngp 1k
xi0p i0p vb tuning_source
iinp iinp 0 dc 4u
xpdp iinp 0 photodiode
xrel iinp ioutp i0p rngp pdp vddp 0 tavsqrtbiquad
voutp ap ioutp 0
xldp ap vb output_load

.save i(voutz) i(voutp)
.control
set num_threads=1
set filetype=binary
tran 2n 45u 0 10n uic
write bq_wake_slow.raw i(voutz) i(voutp)
meas tran iz_end avg i(voutz) from=40u to=45u
meas tran ip_end avg i(voutp) from=40u to=45u

* bounds from the start of the ramp and from release, to the end of the record
meas tran iz_max max i(voutz) from=0 to=45u
meas tran iz_min min i(voutz) from=0 to=45u
meas tran ip_max max i(voutp) from=2u to=45u
meas tran ip_min min i(voutp) from=2u to=45u

* Every figure is made from its measures, so a measure that fails voids the run.
let final_zero_ua = iz_end*1e6
let peak_zero_ua = iz_max*1e6
let least_zero_ua = iz_min*1e6
let final_pd_ua = ip_end*1e6
let peak_pd_ua = ip_max*1e6
let least_pd_ua = ip_min*1e6
print final_zero_ua peak_zero_ua least_zero_ua final_pd_ua peak_pd_ua least_pd_ua
* peak against the final value
let peak_ratio_zero = iz_max/iz_end
let peak_ratio_pd = ip_max/ip_end
print peak_ratio_zero peak_ratio_pd
.endc
.end
