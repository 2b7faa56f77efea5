* tavsqrtbiquad supply-pin current, active (fast range, 4 uA DC input) and in power-down
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtbiquad.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* The active section's supply starts at 0 V, so the operating point holds one section unpowered and one
* powered down, both easy for Newton; the active one then wakes from its ramp and settles.

vb vb 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* active
vdda vdda 0 pwl(0 0 100n {vdd})
rpda lo pda 1k
rrnga lo rnga 1k
xi0a i0a vb tuning_source
iina iina 0 dc 4u
xpda iina 0 photodiode
xon iina iouta i0a rnga pda vdda 0 tavsqrtbiquad
vouta aa iouta 0
xlda aa vb output_load

* power-down, inputs present
vddp vddp 0 {vdd}
rpdp hi pdp 1k
rrngp lo rngp 1k
xi0p i0p vb tuning_source
iinp iinp 0 dc 4u
xpdp iinp 0 photodiode
xoff iinp ioutp i0p rngp pdp vddp 0 tavsqrtbiquad
voutp ap ioutp 0
xldp ap vb output_load

.save i(vdda) i(vddp) i(vouta)
.control
set num_threads=1
* no transient operating point: one that the solver cannot reach fails the run
optran 1 1 1 0 10u 0
tran 10n 20u
meas tran idd avg i(vdda) from=15u to=20u
meas tran ipd avg i(vddp) from=15u to=20u
meas tran iout_on avg i(vouta) from=15u to=20u
let idd_ua = -idd*1e6
let ipd_na = -ipd*1e9
let final_ua = iout_on*1e6
print idd_ua ipd_na final_ua
.endc
.end
