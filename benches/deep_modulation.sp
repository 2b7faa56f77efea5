* tavsqrtfilter deep modulation, fast range: 4 +- 3.6 uA at 100 kHz, and light pulses 0 to 4 uA
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

* sine down to 0.4 uA
xi0s i0s vb tuning_source
iins iins 0 sin(4u 3.6u 100k 10u)
xpds iins 0 photodiode
xsine iins iouts i0s rng pd vdd 0 tavsqrtfilter
vouts as iouts 0
xlds as vb output_load

* light pulses from dark
xi0p i0p vb tuning_source
iinp iinp 0 pwl(0 0 5u 0 5.01u 4u 10u 4u 10.01u 0 15u 0 15.01u 4u 20u 4u 20.01u 0)
xpdp iinp 0 photodiode
xpulse iinp ioutp i0p rng pd vdd 0 tavsqrtfilter
voutp ap ioutp 0
xldp ap vb output_load

.save i(vouts) i(voutp) @iins[current] @iinp[current]
.control
set filetype=binary
tran 5n 110u 0 5n
write deep_modulation.raw i(vouts) i(voutp)

* Both peaks feed a figure, so a measure that fails voids the run rather than leaving a stale value.
meas tran sine_in_peak max @iins[current] from=70u to=110u
meas tran sine_out_peak max i(vouts) from=70u to=110u
meas tran pulse_in_peak max @iinp[current] from=0 to=110u
meas tran pulse_out_peak max i(voutp) from=0 to=110u
let excursion_ua = (sine_out_peak - sine_in_peak)*1e6
let pulse_excursion_ua = (pulse_out_peak - pulse_in_peak)*1e6
print excursion_ua pulse_excursion_ua
* the budget's figure: the larger excursion above the input's peak, none when both stay below
let sine_larger = excursion_ua gt pulse_excursion_ua
let above_ua = sine_larger*excursion_ua + (1 - sine_larger)*pulse_excursion_ua
let excursion_above_ua = above_ua*(above_ua gt 0)
print excursion_above_ua
.endc
.end
